* velin-ref supply current and VREF against VDD, both ranges
.include cells/velin_core.spice
.include cells/velin_ref.spice

* SUPPLY AND PINS
* The levels are the bench's own, whatever the corner supply. Each copy
* has its own supply, so each range's current is read on its own.
.param vsweep=1.2
VSUP_LOW sup_low 0 pwl(0 0 10u {vsweep})
RSUP_LOW sup_low vdd_low 10
VSUP_HIGH sup_high 0 pwl(0 0 10u {vsweep})
RSUP_HIGH sup_high vdd_high 10
VEN en_drive 0 pwl(0 0 10u {vsweep})
REN_LOW en_drive en_low 1k
REN_HIGH en_drive en_high 1k
RRSEL_LOW 0 rsel_low 1k
RRSEL_HIGH en_drive rsel_high 1k

* ONE COPY PER RANGE
XDUT_LOW vdd_low 0 en_low rsel_low vref_low velin_ref
XDUT_HIGH vdd_high 0 en_high rsel_high vref_high velin_ref

* LOAD
CLOAD_LOW vref_low 0 10p
RLOAD_LOW vref_low 0 1meg
CLOAD_HIGH vref_high 0 10p
RLOAD_HIGH vref_high 0 1meg

.options method=gear reltol=1e-4
.control
set num_threads=1
* Each supply level is a start-up from its own ramp.
save v(vref_low) i(vsup_low) v(xdut_low.b) v(xdut_low.xcore.xptat.c) v(xdut_low.xcore.xptat_c) v(vref_high) i(vsup_high) v(xdut_high.b) v(xdut_high.xcore.xptat.c) v(xdut_high.xcore.xptat_c)
foreach level 1.0 1.04 1.08 1.12 1.16 1.2 1.24 1.28 1.32 1.36 1.4
  alterparam vsweep=$level
  reset
  tran 200n 200u
  set curplottitle = "vdd $level"
  write idd_vdd.raw
  set appendwrite
end
.endc
.end
