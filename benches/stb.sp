* velin-ref loop gain of the amplifier loop and the ctat loop
.include cells/velin_core.spice
.include cells/velin_ref.spice

* SUPPLY AND PINS
* The ramps serve the start-up that hints the operating point.
VSUP sup 0 dc {vdd} pwl(0 0 10u {vdd})
RSUP sup vdd 10
VEN en_drive 0 dc {vdd} pwl(0 0 10u {vdd})
REN en_drive en 1k

* TOP LEVEL WITH THE LOOPS CUT
* velin_ref is placed here block by block, so that GP, CAS and the Y to YG
* join can be opened by the probes.
XCORE vdd 0 gpo gc a b yo yg isnk ibias vref 0 velin_core
XMIR gp gc cas db a b yo sns ibias isnk vref vdd 0 mirror
XSRV db vref caso free ibias vdd 0 servo
XSU en gp gc cas free yo sns isnk vdd 0 startup
XWIRE vdd 0 gp gc cas a b yo isnk ibias sns free vref velin_wires

* PROBES
Vprobe_gp gpo gp dc 0 ac 1
Iprobe_gp 0 gpo dc 0 ac 0
Vprobe_y yo yg dc 0 ac 0
Iprobe_y 0 yo dc 0 ac 0
Vprobe_cas caso cas dc 0 ac 0
Iprobe_cas 0 caso dc 0 ac 0

* LOAD
CLOAD vref 0 10p
RLOAD vref 0 1meg

* Newton starts from the hints. Where it fails, source stepping follows at
* once, because gmin stepping spent minutes and failed at fast_hot.
.options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 gminsteps=0
.control
set num_threads=1
op
write stb_op.raw all
* Every AC analysis solves its own operating point. After a first one that
* needed source stepping, ngspice's second try from the carried-over state
* failed at fast_hot, so the circuit is reset before each run and every
* probe set again.

reset
alter vprobe_gp acmag=1
alter iprobe_gp acmag=0
alter vprobe_y acmag=0
alter iprobe_y acmag=0
alter vprobe_cas acmag=0
alter iprobe_cas acmag=0
ac dec 20 10 1g
write stb.raw v(gpo) i(vprobe_gp)
set appendwrite

reset
alter vprobe_gp acmag=0
alter iprobe_gp acmag=1
alter vprobe_y acmag=0
alter iprobe_y acmag=0
alter vprobe_cas acmag=0
alter iprobe_cas acmag=0
ac dec 20 10 1g
write stb.raw v(gpo) i(vprobe_gp)

reset
alter vprobe_gp acmag=0
alter iprobe_gp acmag=0
alter vprobe_y acmag=1
alter iprobe_y acmag=0
alter vprobe_cas acmag=0
alter iprobe_cas acmag=0
ac dec 20 10 1g
write stb.raw v(yo) i(vprobe_y)

reset
alter vprobe_gp acmag=0
alter iprobe_gp acmag=0
alter vprobe_y acmag=0
alter iprobe_y acmag=1
alter vprobe_cas acmag=0
alter iprobe_cas acmag=0
ac dec 20 10 1g
write stb.raw v(yo) i(vprobe_y)

reset
alter vprobe_gp acmag=0
alter iprobe_gp acmag=0
alter vprobe_y acmag=0
alter iprobe_y acmag=0
alter vprobe_cas acmag=1
alter iprobe_cas acmag=0
ac dec 20 10 1g
write stb.raw v(caso) i(vprobe_cas)

reset
alter vprobe_gp acmag=0
alter iprobe_gp acmag=0
alter vprobe_y acmag=0
alter iprobe_y acmag=0
alter vprobe_cas acmag=0
alter iprobe_cas acmag=1
ac dec 20 10 1g
write stb.raw v(caso) i(vprobe_cas)
.endc
.end
