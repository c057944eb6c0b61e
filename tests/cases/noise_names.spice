* noise device names: two levels of our subcircuits above the kit's devices
.subckt inner A B VDD VSS
XM1 A B VSS VSS sg13_lv_nmos w=2u l=8u ng=1
XM2 A B VSS VSS sg13_lv_nmos w=2u l=8u ng=1
XR1 A VDD VSS rppd w=1u
+ l=38.4u b=0
Rtie B 0 1e15
.ends inner

.subckt outer VDD VSS
XCORE N1 N2 VDD VSS inner
.ends outer

XLOW vdd_low 0 outer
RLOAD_LOW vdd_low 0 1meg
