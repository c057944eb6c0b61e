* velin-ref settled start-up: gate current on ISNK and the start-up's idle nodes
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

* REPLICAS
* Copies of the NMOS gates on ISNK with each device's own drain voltage, so
* the gate-drain tunnelling has its sign. The sources measure the current
* without loading the cell: the sinks at A and B and their diode, the sense
* copy and the railed-GP watch. The diode's drain source gives the sink
* current, for scale.
EGATE gate 0 xdut.isnk 0 1
EDRAIN_D drain_d 0 xdut.isnk 0 1
EDRAIN_A drain_a 0 xdut.a 0 1
EDRAIN_B drain_b 0 xdut.b 0 1
EDRAIN_SNS drain_sns 0 xdut.sns 0 1
EDRAIN_RG drain_rg 0 xdut.xsu.rg 0 1
XGD drain_d gate 0 0 sg13_lv_nmos w=2u l=64u ng=1
XGA drain_a gate 0 0 sg13_lv_nmos w=2u l=64u ng=1
XGB drain_b gate 0 0 sg13_lv_nmos w=2u l=64u ng=1
XGS drain_sns gate 0 0 sg13_lv_nmos w=2u l=64u ng=1
XGR drain_rg gate 0 0 sg13_lv_nmos w=2u l=64u ng=1

* The comparator's former limiter, 8/64 um with its drain near VSS
ELIMITER limiter 0 xdut.isnk 0 1
XGL 0 limiter 0 0 sg13_lv_nmos w=8u l=64u ng=1

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vref) v(xdut.b) v(xdut.xcore.xptat.c) v(xdut.xcore.xptat_c) i(egate) i(elimiter) i(edrain_d) v(vdd) v(xdut.xsu.kick) v(xdut.free) v(xdut.db)
tran 200n 300u 0 1u
write settled.raw
.endc
.end
