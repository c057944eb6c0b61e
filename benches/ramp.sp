* velin-ref slow supply ramp, slow sag, fast ramp and EN restarts, both ranges
.include cells/velin_core.spice
.include cells/velin_ref.spice

* SLOW RAMP AND SAG
* 0 to VDD over 1 ms, then down to 0.8 V over 500 us, 200 us there and back
* over 500 us. EN follows the supply through 1 kOhm.
VSUP_SLOW sup_slow 0 pwl(0 0 1m {vdd} 1.3m {vdd} 1.8m 0.8 2m 0.8 2.5m {vdd})
RSUP_SLOW_LOW sup_slow vdd_slow_low 10
RSUP_SLOW_HIGH sup_slow vdd_slow_high 10
REN_SLOW_LOW sup_slow en_slow_low 1k
REN_SLOW_HIGH sup_slow en_slow_high 1k

* FAST RAMP AND EN RESTARTS
* EN rises with the supply, then goes low for 50 us at 300 us, for 200 us
* at 700 us and for 1 ms at 1.3 ms, with 100 ns edges.
VSUP_FAST sup_fast 0 pwl(0 0 10u {vdd})
RSUP_FAST_LOW sup_fast vdd_fast_low 10
RSUP_FAST_HIGH sup_fast vdd_fast_high 10
VEN_FAST en_fast_drive 0 pwl(0 0 10u {vdd} 300u {vdd} 300.1u 0 350u 0 350.1u {vdd}
+ 700u {vdd} 700.1u 0 900u 0 900.1u {vdd} 1.3m {vdd} 1.3001m 0 2.3m 0 2.3001m {vdd})
REN_FAST_LOW en_fast_drive en_fast_low 1k
REN_FAST_HIGH en_fast_drive en_fast_high 1k

* RANGES
* RSEL high follows the supply of its copy.
VRSEL_LOW rsel_low_drive 0 0
RRSEL_SLOW_LOW rsel_low_drive rsel_slow_low 1k
RRSEL_SLOW_HIGH sup_slow rsel_slow_high 1k
RRSEL_FAST_LOW rsel_low_drive rsel_fast_low 1k
RRSEL_FAST_HIGH sup_fast rsel_fast_high 1k

XSLOW_LOW vdd_slow_low 0 en_slow_low rsel_slow_low vref_slow_low velin_ref
XSLOW_HIGH vdd_slow_high 0 en_slow_high rsel_slow_high vref_slow_high velin_ref
XFAST_LOW vdd_fast_low 0 en_fast_low rsel_fast_low vref_fast_low velin_ref
XFAST_HIGH vdd_fast_high 0 en_fast_high rsel_fast_high vref_fast_high velin_ref

* LOADS
CLOAD_SLOW_LOW vref_slow_low 0 10p
RLOAD_SLOW_LOW vref_slow_low 0 1meg
CLOAD_SLOW_HIGH vref_slow_high 0 10p
RLOAD_SLOW_HIGH vref_slow_high 0 1meg
CLOAD_FAST_LOW vref_fast_low 0 10p
RLOAD_FAST_LOW vref_fast_low 0 1meg
CLOAD_FAST_HIGH vref_fast_high 0 10p
RLOAD_FAST_HIGH vref_fast_high 0 1meg

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vref_slow_low) v(xslow_low.b) v(xslow_low.xcore.xptat.c) v(xslow_low.xcore.xptat_c)
save v(vref_slow_high) v(xslow_high.b) v(xslow_high.xcore.xptat.c) v(xslow_high.xcore.xptat_c)
save v(vref_fast_low) v(xfast_low.b) v(xfast_low.xcore.xptat.c) v(xfast_low.xcore.xptat_c)
save v(vref_fast_high) v(xfast_high.b) v(xfast_high.xcore.xptat.c) v(xfast_high.xcore.xptat_c)
tran 200n 2.8m 0 0.2u
write ramp.raw
.endc
.end
