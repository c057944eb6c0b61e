* velin-ref range change, RSEL up and down
.include cells/velin_core.spice
.include cells/velin_ref.spice

* SUPPLY AND PINS
VSUP sup 0 pwl(0 0 10u {vdd})
RSUP sup vdd 10
VEN en_drive 0 pwl(0 0 10u {vdd})
REN en_drive en 1k
VRSEL rsel_drive 0 pwl(0 0 60u 0 60.1u {vdd} 100u {vdd} 100.1u 0)
RRSEL rsel_drive rsel 1k

XDUT vdd 0 en rsel vref velin_ref

* LOAD
CLOAD vref 0 10p
RLOAD vref 0 1meg

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vref) v(xdut.b) v(xdut.xcore.xptat.c) v(xdut.xcore.xptat_c)
tran 200n 140u
write rsel.raw
.endc
.end
