* ramp bench fixture: the fast 0.45 V copy comes back from the 200 us EN low 2 % high
VSL vref_slow_low 0 pwl(0 0 0.9m 0.81 1m 0.75 1.3m 0.75 2m 0.5 2.5m 0.5 2.52m 0.75 2.8m 0.75)
VSH vref_slow_high 0 pwl(0 0 0.95m 0.5 1.05m 0.45 2.8m 0.45)
VFL vref_fast_low 0 pwl(0 0 20u 0.9 40u 0.75 2.8m 0.75)
VFH vref_fast_high 0 pwl(0 0 20u 0.63 40u 0.45 900u 0.45 920u 0.459 1.3m 0.459 1.32m 0.45 2.8m 0.45)
VBSL xslow_low.b 0 0.6538
VCSL xslow_low.xcore.xptat.c 0 0.6
VBSH xslow_high.b 0 0.6538
VCSH xslow_high.xcore.xptat.c 0 0.6
VBFL xfast_low.b 0 0.6538
VCFL xfast_low.xcore.xptat.c 0 0.6
VBFH xfast_high.b 0 0.6538
VCFH xfast_high.xcore.xptat.c 0 0.6
R1 vref_slow_low 0 1k
.control
set num_threads=1
tran 1u 2.8m
write ramp_restart_off.raw
.endc
.end
