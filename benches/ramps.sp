* velin-ref start-up from a supply ramp of any length, both ranges
.include cells/velin_core.spice
.include cells/velin_ref.spice

* SUPPLY AND PINS
* The ramp lasts {ramp}; EN and RSEL high follow the supply through 1 kOhm.
VSUP sup 0 pwl(0 0 {ramp} {vdd})
RSUP_LOW sup vdd_low 10
RSUP_HIGH sup vdd_high 10
REN_LOW sup en_low 1k
REN_HIGH sup en_high 1k
VRSEL_LOW rsel_low_drive 0 0
RRSEL_LOW rsel_low_drive rsel_low 1k
RRSEL_HIGH sup rsel_high 1k

* ONE COPY PER RANGE
XDUT_LOW vdd_low 0 en_low rsel_low vref_low velin_ref
XDUT_HIGH vdd_high 0 en_high rsel_high vref_high velin_ref

* LOAD
CLOAD_LOW vref_low 0 10p
RLOAD_LOW vref_low 0 1meg
CLOAD_HIGH vref_high 0 10p
RLOAD_HIGH vref_high 0 1meg

* 300 us after the ramp, steps of at most 1 us
.options method=gear reltol=1e-4
.tran 200n {ramp + 300u} 0 1u
.control
set num_threads=1
save v(vref_low) v(xdut_low.b) v(xdut_low.xcore.xptat.c) v(xdut_low.xcore.xptat_c) v(vref_high) v(xdut_high.b) v(xdut_high.xcore.xptat.c) v(xdut_high.xcore.xptat_c)
run
write ramps.raw
.endc
.end
