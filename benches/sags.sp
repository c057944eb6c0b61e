* velin-ref recovery from a slow supply sag to {sag}, both ranges
.include cells/velin_core.spice
.include cells/velin_ref.spice

* SUPPLY AND PINS
* Start-up from a 10 us ramp, then from 200 us down to {sag} over 500 us,
* 200 us there and back over 500 us. EN and RSEL high follow the supply.
VSUP sup 0 pwl(0 0 10u {vdd} 200u {vdd} 700u {sag} 900u {sag} 1.4m {vdd})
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

* Steps of at most 0.2 us: with 0.5 us, seeded sags at slow_cold stopped
* on a timestep too small in a Q1 device as the core came back.
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vref_low) v(xdut_low.b) v(xdut_low.xcore.xptat.c) v(xdut_low.xcore.xptat_c) v(vref_high) v(xdut_high.b) v(xdut_high.xcore.xptat.c) v(xdut_high.xcore.xptat_c)
tran 200n 1.7m
write sags.raw
.endc
.end
