* velin-ref low-voltage operation, VREF at 1.08 V against 1.2 V
.include cells/velin_core.spice
.include cells/velin_ref.spice

* SUPPLY AND PINS
* The levels are the row's own, whatever the corner supply.
VSUP sup 0 pwl(0 0 10u 1.08 150u 1.08 160u 1.2)
RSUP sup vdd 10
VEN en_drive 0 pwl(0 0 10u 1.08 150u 1.08 160u 1.2)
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
save v(vref) v(xdut.b) v(xdut.xcore.xptat.c) v(xdut.xcore.xptat_c)
tran 200n 250u
write line.raw
.endc
.end
