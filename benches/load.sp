* velin-ref VREF against the load, both ranges
.include cells/velin_core.spice
.include cells/velin_ref.spice

* SUPPLY AND PINS
* Each copy has its own 10 Ohm feed, EN resistor and RSEL resistor.
VSUP sup 0 pwl(0 0 10u {vdd})
VEN en_drive 0 pwl(0 0 10u {vdd})
RSUP_CAP_LOW sup vdd_cap_low 10
RSUP_CAP_HIGH sup vdd_cap_high 10
RSUP_500K_LOW sup vdd_500k_low 10
RSUP_500K_HIGH sup vdd_500k_high 10
RSUP_900K_LOW sup vdd_900k_low 10
RSUP_900K_HIGH sup vdd_900k_high 10
RSUP_1000K_LOW sup vdd_1000k_low 10
RSUP_1000K_HIGH sup vdd_1000k_high 10
RSUP_1100K_LOW sup vdd_1100k_low 10
RSUP_1100K_HIGH sup vdd_1100k_high 10
REN_CAP_LOW en_drive en_cap_low 1k
REN_CAP_HIGH en_drive en_cap_high 1k
REN_500K_LOW en_drive en_500k_low 1k
REN_500K_HIGH en_drive en_500k_high 1k
REN_900K_LOW en_drive en_900k_low 1k
REN_900K_HIGH en_drive en_900k_high 1k
REN_1000K_LOW en_drive en_1000k_low 1k
REN_1000K_HIGH en_drive en_1000k_high 1k
REN_1100K_LOW en_drive en_1100k_low 1k
REN_1100K_HIGH en_drive en_1100k_high 1k
RRSEL_CAP_LOW 0 rsel_cap_low 1k
RRSEL_CAP_HIGH en_drive rsel_cap_high 1k
RRSEL_500K_LOW 0 rsel_500k_low 1k
RRSEL_500K_HIGH en_drive rsel_500k_high 1k
RRSEL_900K_LOW 0 rsel_900k_low 1k
RRSEL_900K_HIGH en_drive rsel_900k_high 1k
RRSEL_1000K_LOW 0 rsel_1000k_low 1k
RRSEL_1000K_HIGH en_drive rsel_1000k_high 1k
RRSEL_1100K_LOW 0 rsel_1100k_low 1k
RRSEL_1100K_HIGH en_drive rsel_1100k_high 1k

* ONE COPY PER LOAD AND RANGE
XCAP_LOW vdd_cap_low 0 en_cap_low rsel_cap_low vref_cap_low velin_ref
XCAP_HIGH vdd_cap_high 0 en_cap_high rsel_cap_high vref_cap_high velin_ref
X500K_LOW vdd_500k_low 0 en_500k_low rsel_500k_low vref_500k_low velin_ref
X500K_HIGH vdd_500k_high 0 en_500k_high rsel_500k_high vref_500k_high velin_ref
X900K_LOW vdd_900k_low 0 en_900k_low rsel_900k_low vref_900k_low velin_ref
X900K_HIGH vdd_900k_high 0 en_900k_high rsel_900k_high vref_900k_high velin_ref
X1000K_LOW vdd_1000k_low 0 en_1000k_low rsel_1000k_low vref_1000k_low velin_ref
X1000K_HIGH vdd_1000k_high 0 en_1000k_high rsel_1000k_high vref_1000k_high velin_ref
X1100K_LOW vdd_1100k_low 0 en_1100k_low rsel_1100k_low vref_1100k_low velin_ref
X1100K_HIGH vdd_1100k_high 0 en_1100k_high rsel_1100k_high vref_1100k_high velin_ref

* LOADS
CLOAD_CAP_LOW vref_cap_low 0 10p
CLOAD_CAP_HIGH vref_cap_high 0 10p
CLOAD_500K_LOW vref_500k_low 0 10p
RLOAD_500K_LOW vref_500k_low 0 500k
CLOAD_500K_HIGH vref_500k_high 0 10p
RLOAD_500K_HIGH vref_500k_high 0 500k
CLOAD_900K_LOW vref_900k_low 0 10p
RLOAD_900K_LOW vref_900k_low 0 900k
CLOAD_900K_HIGH vref_900k_high 0 10p
RLOAD_900K_HIGH vref_900k_high 0 900k
CLOAD_1000K_LOW vref_1000k_low 0 10p
RLOAD_1000K_LOW vref_1000k_low 0 1meg
CLOAD_1000K_HIGH vref_1000k_high 0 10p
RLOAD_1000K_HIGH vref_1000k_high 0 1meg
CLOAD_1100K_LOW vref_1100k_low 0 10p
RLOAD_1100K_LOW vref_1100k_low 0 1.1meg
CLOAD_1100K_HIGH vref_1100k_high 0 10p
RLOAD_1100K_HIGH vref_1100k_high 0 1.1meg

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(sup)
save v(vref_cap_low) v(xcap_low.b) v(xcap_low.xcore.xptat.c) v(xcap_low.xcore.xptat_c) v(vref_cap_high) v(xcap_high.b) v(xcap_high.xcore.xptat.c) v(xcap_high.xcore.xptat_c)
save v(vref_500k_low) v(x500k_low.b) v(x500k_low.xcore.xptat.c) v(x500k_low.xcore.xptat_c) v(vref_500k_high) v(x500k_high.b) v(x500k_high.xcore.xptat.c) v(x500k_high.xcore.xptat_c)
save v(vref_900k_low) v(x900k_low.b) v(x900k_low.xcore.xptat.c) v(x900k_low.xcore.xptat_c) v(vref_900k_high) v(x900k_high.b) v(x900k_high.xcore.xptat.c) v(x900k_high.xcore.xptat_c)
save v(vref_1000k_low) v(x1000k_low.b) v(x1000k_low.xcore.xptat.c) v(x1000k_low.xcore.xptat_c) v(vref_1000k_high) v(x1000k_high.b) v(x1000k_high.xcore.xptat.c) v(x1000k_high.xcore.xptat_c)
save v(vref_1100k_low) v(x1100k_low.b) v(x1100k_low.xcore.xptat.c) v(x1100k_low.xcore.xptat_c) v(vref_1100k_high) v(x1100k_high.b) v(x1100k_high.xcore.xptat.c) v(x1100k_high.xcore.xptat_c)
tran 200n 300u
write load.raw
.endc
.end
