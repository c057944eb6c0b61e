* load bench fixture: ten VREF copies of a Norton source with known R_o
* I_N is 5 uA in both ranges, R_o is 180 kOhm in the 0.75 V range and
* 100 kOhm in the 0.45 V range. load_railed.raw holds the unloaded 0.75 V
* copy near VDD.
.param vcap=0.9
VSUP sup 0 pwl(0 0 10u 1.2)
VCL vref_cap_low 0 pwl(0 0 50u {vcap})
VCH vref_cap_high 0 pwl(0 0 50u 0.5)
V5L vref_500k_low 0 pwl(0 0 50u 0.6617647)
V5H vref_500k_high 0 pwl(0 0 50u 0.4166667)
V9L vref_900k_low 0 pwl(0 0 50u 0.75)
V9H vref_900k_high 0 pwl(0 0 50u 0.45)
V10L vref_1000k_low 0 pwl(0 0 50u 0.7627119)
V10H vref_1000k_high 0 pwl(0 0 50u 0.4545455)
V11L vref_1100k_low 0 pwl(0 0 50u 0.7734375)
V11H vref_1100k_high 0 pwl(0 0 50u 0.4583333)

* R1 DROPS
* 53.8 mV, nominal at 27 C
VBCL xcap_low.b 0 0.6538
VCCL xcap_low.xcore.xptat.c 0 0.6
VBCH xcap_high.b 0 0.6538
VCCH xcap_high.xcore.xptat.c 0 0.6
VB5L x500k_low.b 0 0.6538
VC5L x500k_low.xcore.xptat.c 0 0.6
VB5H x500k_high.b 0 0.6538
VC5H x500k_high.xcore.xptat.c 0 0.6
VB9L x900k_low.b 0 0.6538
VC9L x900k_low.xcore.xptat.c 0 0.6
VB9H x900k_high.b 0 0.6538
VC9H x900k_high.xcore.xptat.c 0 0.6
VB10L x1000k_low.b 0 0.6538
VC10L x1000k_low.xcore.xptat_c 0 0.6
VB10H x1000k_high.b 0 0.6538
VC10H x1000k_high.xcore.xptat_c 0 0.6
VB11L x1100k_low.b 0 0.6538
VC11L x1100k_low.xcore.xptat.c 0 0.6
VB11H x1100k_high.b 0 0.6538
VC11H x1100k_high.xcore.xptat.c 0 0.6
R1 sup 0 1k

.control
set num_threads=1
tran 1u 300u
write load.raw
alterparam vcap=1.19
reset
tran 1u 300u
write load_railed.raw
.endc
.end
