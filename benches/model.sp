* velin-ref against its model over temperature, both ranges
.include cells/velin_core.spice
.include cells/velin_ref.spice

* TOP LEVEL WITH AMMETERS
* velin_ref with 0 V ammeters on the feeds of the PTAT core (A, B, ISNK), of
* the ctat (GC), of the output units and of the string. The model's fits are
* taken from these currents, so each block is measured at its real bias. A
* test holds this copy to cells/velin_ref.spice.
.subckt velin_ref_probed VDD VSS EN RSEL VREF
XCORE VDD VSS GP GC_CTAT A_CORE B_CORE Y Y ISNK_CORE IBIAS VSTRING RSEL velin_core
XMIR GP GC CAS DB A B Y SNS IBIAS ISNK VUNITS VDD VSS mirror
XSRV DB VREF CAS FREE IBIAS VDD VSS servo
XSU EN GP GC CAS FREE Y SNS ISNK VDD VSS startup
XWIRE VDD VSS GP GC CAS A B Y ISNK IBIAS SNS FREE VREF velin_wires
VFEED_A A A_CORE 0
VFEED_B B B_CORE 0
VFEED_ISNK ISNK ISNK_CORE 0
VFEED_GC GC GC_CTAT 0
VFEED_OUT VUNITS VREF 0
VFEED_STRING VREF VSTRING 0
.ends velin_ref_probed

* SUPPLY AND PINS
* As in the tc bench. The ramps serve the start-up that hints the operating
* point, the DC values the Newton point and the temperature sweeps.
VSUP sup 0 dc {vdd} pwl(0 0 10u {vdd})
RSUP sup vdd 10
VEN en_drive 0 dc {vdd} pwl(0 0 10u {vdd})
REN_LOW en_drive en_low 1k
REN_HIGH en_drive en_high 1k
VRSEL_LOW rsel_low_drive 0 0
RRSEL_LOW rsel_low_drive rsel_low 1k
RRSEL_HIGH en_drive rsel_high 1k

* ONE COPY PER RANGE
* velin.model puts the model in their place for the model's run.
XDUT_LOW vdd 0 en_low rsel_low vref_low velin_ref_probed
XDUT_HIGH vdd 0 en_high rsel_high vref_high velin_ref_probed

* LOAD
CLOAD_LOW vref_low 0 10p
RLOAD_LOW vref_low 0 1meg
CLOAD_HIGH vref_high 0 10p
RLOAD_HIGH vref_high 0 1meg

* Newton starts from the hints. Where it fails, source stepping follows at
* once, because gmin stepping spent minutes and failed at fast_hot.
.options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 gminsteps=0
.control
* The analyses are added by velin.model.
set num_threads=1
.endc
.end
