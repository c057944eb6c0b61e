* velin-ref start-up from the supply ramp
.include cells/velin_core.spice
.include cells/velin_ref.spice

* SUPPLY AND PINS
VSUP sup 0 pwl(0 0 10u {vdd})
RSUP sup vdd 10
VEN en_drive 0 pwl(0 0 10u {vdd})
REN en_drive en 1k
VRSEL rsel_drive 0 0
RRSEL rsel_drive rsel 1k

XDUT vdd 0 en rsel vref velin_ref

* LOAD
CLOAD vref 0 10p
RLOAD vref 0 1meg

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vref) i(vsup) v(xdut.b) v(xdut.xcore.xptat.c) v(xdut.xcore.xptat_c)
tran 200n 120u
write startup.raw
.endc
.end
