* velin_ref: top level
.subckt velin_ref VDD VSS EN RSEL VREF
XCORE VDD VSS GP GC A B Y Y ISNK IBIAS VREF RSEL velin_core
XMIR GP GC CAS DB A B Y SNS IBIAS ISNK VREF VDD VSS mirror
XSRV DB VREF CAS FREE IBIAS VDD VSS servo
XSU EN GP GC CAS FREE Y SNS ISNK VDD VSS startup
XWIRE VDD VSS GP GC CAS A B Y ISNK IBIAS SNS FREE VREF velin_wires
.ends velin_ref

* WIRE LOAD ESTIMATES
* Nets of the blocks not drawn yet. They sit at this level so that the drawn
* core's LVS never sees them. The nets of velin_core (GP, GC, A, B, Y, ISNK,
* IBIAS, VREF) lost their estimates when the core was drawn: its extraction
* carries their capacitance, and their gate loads (pF on GP) dwarf the
* 15 to 40 fF that the estimates gave. The subcircuit keeps every net as a
* port, so the benches that place the blocks one by one load the same nets.
.subckt velin_wires VDD VSS GP GC CAS A B Y ISNK IBIAS SNS FREE VREF
XCCAS CAS VSS cparasitic c=20f
XCSNS SNS VSS cparasitic c=10f
XCFREE FREE VSS cparasitic c=10f
.ends velin_wires
