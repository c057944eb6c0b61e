* velin-ref restarts: GP held at VSS, EN low to high, supply dip to 0.9 V, CAS held high
.include cells/velin_core.spice
.include cells/velin_ref.spice

* SUPPLY AND PINS
VSUP sup 0 pwl(0 0 10u {vdd} 320u {vdd} 321u 0.9 331u 0.9 332u {vdd})
RSUP sup vdd 10
VEN en_drive 0 pwl(0 0 10u {vdd} 160u {vdd} 160.1u 0 180u 0 180.1u {vdd})
REN en_drive en 1k

* TOP LEVEL
* Placed block by block, so that GP is a net of the bench.
XCORE vdd 0 gp gc a b y y isnk ibias vref 0 velin_core
XMIR gp gc cas db a b y sns ibias isnk vref vdd 0 mirror
XSRV db vref cas free ibias vdd 0 servo
XSU en gp gc cas free y sns isnk vdd 0 startup
XWIRE vdd 0 gp gc cas a b y isnk ibias sns free vref velin_wires

* GP HOLD
* A kit device holds GP at VSS through the ramp and lets go at 30 us.
VHOLD hold_drive 0 pwl(0 0 1u 1.5 29.9u 1.5 30u 0)
RHOLD hold_drive hold 1k
XHOLD gp hold 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* CAS HOLD
* Another holds the cascode gate at VDD from 440 to 460 us, which cuts the
* core, I1 and sense units off.
VHOLDC holdc_drive 0 pwl(0 0 10u {vdd} 440u {vdd} 440.1u 0 460u 0 460.1u {vdd})
RHOLDC holdc_drive holdc 1k
XHOLDC cas holdc vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1

* LOAD
CLOAD vref 0 10p
RLOAD vref 0 1meg

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vref) v(b) v(xcore.xptat.c) v(xcore.xptat_c)
tran 200n 580u
write restart.raw
.endc
.end
