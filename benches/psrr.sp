* velin-ref supply rejection in both ranges, supply behind 10 ohm
.include cells/velin_core.spice
.include cells/velin_ref.spice

* TOP LEVEL WITH GP BROUGHT OUT
.subckt ref_gp VDD VSS EN RSEL VREF GP
XCORE VDD VSS GP GC A B Y Y ISNK IBIAS VREF RSEL velin_core
XMIR GP GC CAS DB A B Y SNS IBIAS ISNK VREF VDD VSS mirror
XSRV DB VREF CAS FREE IBIAS VDD VSS servo
XSU EN GP GC CAS FREE Y SNS ISNK VDD VSS startup
XWIRE VDD VSS GP GC CAS A B Y ISNK IBIAS SNS FREE VREF velin_wires
.ends ref_gp

* ONE COPY PER RANGE
* Each copy has its own supply, so the two responses do not mix.
* EN and RSEL come from sources with no AC, so the figures hold with both
* pins quiet.
VSUP_LOW sup_low 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
RSUP_LOW sup_low vdd_low 10
VEN_LOW en_low_drive 0 dc {vdd} pwl(0 0 10u {vdd})
REN_LOW en_low_drive en_low 1k
VRSEL_LOW rsel_low_drive 0 0
RRSEL_LOW rsel_low_drive rsel_low 1k
XLOW vdd_low 0 en_low rsel_low vref_low gp_low ref_gp
CLOAD_LOW vref_low 0 10p
RLOAD_LOW vref_low 0 1meg

VSUP_HIGH sup_high 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
RSUP_HIGH sup_high vdd_high 10
VEN_HIGH en_high_drive 0 dc {vdd} pwl(0 0 10u {vdd})
REN_HIGH en_high_drive en_high 1k
RRSEL_HIGH en_high_drive rsel_high 1k
XHIGH vdd_high 0 en_high rsel_high vref_high gp_high ref_gp
CLOAD_HIGH vref_high 0 10p
RLOAD_HIGH vref_high 0 1meg

* Newton starts from the hints. Where it fails, source stepping follows at
* once, because gmin stepping spent minutes and failed at fast_hot.
.options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 gminsteps=0
.control
set num_threads=1
op
write psrr_op.raw all
* The AC analysis solves its own operating point. After a first one that
* needed source stepping, ngspice's second try from the carried-over state
* failed at fast_hot, so the circuit is reset and solved as the first time.
reset
ac dec 20 10 10meg
write psrr.raw v(vref_low) v(vdd_low) v(vref_high) v(vdd_high)
.endc
.end
