* velin-ref VREF of both ranges after the supply ramp
.include cells/velin_core.spice
.include cells/velin_ref.spice

* SUPPLY AND PINS
VSUP sup 0 pwl(0 0 10u {vdd})
RSUP sup vdd 10
VEN en_drive 0 pwl(0 0 10u {vdd})
REN_LOW en_drive en_low 1k
REN_HIGH en_drive en_high 1k
VRSEL_LOW rsel_low_drive 0 0
RRSEL_LOW rsel_low_drive rsel_low 1k
RRSEL_HIGH en_drive rsel_high 1k

* ONE COPY PER RANGE
XDUT_LOW vdd 0 en_low rsel_low vref_low velin_ref
XDUT_HIGH vdd 0 en_high rsel_high vref_high velin_ref

* LOAD
CLOAD_LOW vref_low 0 10p
RLOAD_LOW vref_low 0 1meg
CLOAD_HIGH vref_high 0 10p
RLOAD_HIGH vref_high 0 1meg

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vref_low) v(xdut_low.b) v(xdut_low.xcore.xptat.c) v(xdut_low.xcore.xptat_c) v(vref_high) v(xdut_high.b) v(xdut_high.xcore.xptat.c) v(xdut_high.xcore.xptat_c)
tran 200n 180u
write vref.raw
.endc
.end
