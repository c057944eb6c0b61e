* settled bench fixture: 1 nA of gate current, 3 nA of former limiter, 0.5 uA of sink,
* KICK at 20 mV, FREE 5 mV under VDD and DB 0.8 mV over VREF
VVREF vref 0 0.75
VB xdut.b 0 0.6538
VC xdut.xcore.xptat.c 0 0.6
VDD vdd 0 1.2
VKICK xdut.xsu.kick 0 0.02
VFREE xdut.free 0 1.195
VDB xdut.db 0 0.7508
EGATE gate 0 vref 0 1
RGATE gate 0 750meg
ELIMITER limiter 0 vref 0 1
RLIMITER limiter 0 250meg
EDRAIN_D drain_d 0 vref 0 1
RDRAIN_D drain_d 0 1.5meg
.control
set num_threads=1
tran 1u 150u
write settled.raw v(vref) v(xdut.b) v(xdut.xcore.xptat.c) i(egate) i(elimiter) i(edrain_d) v(vdd) v(xdut.xsu.kick) v(xdut.free) v(xdut.db)
write settled_short.raw v(vref) v(xdut.b) v(xdut.xcore.xptat.c) i(egate)
.endc
.end
