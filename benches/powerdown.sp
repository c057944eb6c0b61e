* velin-ref power-down current, EN low at full supply, both ranges
.include cells/velin_core.spice
.include cells/velin_ref.spice

* SUPPLY AND PINS
* The cell starts from the ramp and settles, then EN falls with a 100 ns
* edge at 100 us and stays low. Each copy has its own supply, so each
* range's current is read on its own.
VSUP_LOW sup_low 0 pwl(0 0 10u {vdd})
RSUP_LOW sup_low vdd_low 10
VSUP_HIGH sup_high 0 pwl(0 0 10u {vdd})
RSUP_HIGH sup_high vdd_high 10
VEN en_drive 0 pwl(0 0 10u {vdd} 100u {vdd} 100.1u 0)
REN_LOW en_drive en_low 1k
REN_HIGH en_drive en_high 1k
VRSEL rsel_drive 0 pwl(0 0 10u {vdd})
RRSEL_LOW 0 rsel_low 1k
RRSEL_HIGH rsel_drive rsel_high 1k

* ONE COPY PER RANGE
XDUT_LOW vdd_low 0 en_low rsel_low vref_low velin_ref
XDUT_HIGH vdd_high 0 en_high rsel_high vref_high velin_ref

* LOAD
CLOAD_LOW vref_low 0 10p
RLOAD_LOW vref_low 0 1meg
CLOAD_HIGH vref_high 0 10p
RLOAD_HIGH vref_high 0 1meg

* TIME STEP
* VPACE only places breakpoints. Its edges every 100 ns hold the time step
* through the start-up and the EN edge, as the 200 ns limit of the other
* benches does, and the tail after 150 us takes steps of up to 20 us. With
* 20 us from the start, the start-up at ss and 85 C stopped at 36 us with
* "timestep too small" in an npn13G2.
VPACE pace 0 pulse(0 1 0 100n 100n 0 200n 750)
RPACE pace 0 1k

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vref_low) i(vsup_low) v(xdut_low.b) v(xdut_low.xcore.xptat.c) v(xdut_low.xcore.xptat_c) v(vref_high) i(vsup_high) v(xdut_high.b) v(xdut_high.xcore.xptat.c) v(xdut_high.xcore.xptat_c)
* In the 0.75 V range the supply current falls to about 1 uA when EN falls
* and then decays to the leakage over about 10 ms at tt and 300 ms at
* slow_cold, so the record runs 400 ms.
tran 200n 400m 0 20u
write powerdown.raw
.endc
.end
