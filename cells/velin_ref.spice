* velin_ref: top level
.subckt velin_ref VDD VSS EN RSEL VREF
XCORE VDD VSS GP GC A B Y Y ISNK IBIAS VREF RSEL velin_core
XMIR GP GC CAS DB A B Y SNS IBIAS ISNK VREF VDD VSS mirror
XSRV DB VREF CAS IBIAS VDD VSS servo
XSU EN GP GC CAS Y SNS ISNK VDD VSS startup
XWIRE VDD VSS GP GC CAS A B Y ISNK IBIAS SNS VREF velin_wires
.ends velin_ref

* WIRE LOAD ESTIMATES
* Nets between blocks, before layout. They sit at this level so that the
* drawn core's LVS never sees them. GP is loaded towards VDD.
.subckt velin_wires VDD VSS GP GC CAS A B Y ISNK IBIAS SNS VREF
XCGP GP VDD cparasitic c=40f
XCGC GC VDD cparasitic c=20f
XCCAS CAS VSS cparasitic c=20f
XCA A VSS cparasitic c=20f
XCB B VSS cparasitic c=20f
XCY Y VSS cparasitic c=15f
XCISNK ISNK VSS cparasitic c=15f
XCIBIAS IBIAS VSS cparasitic c=15f
XCSNS SNS VSS cparasitic c=10f
XCVREF VREF VSS cparasitic c=30f
.ends velin_wires
