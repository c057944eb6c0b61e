* Extracted nets in the form that the sign-off writes them: F1 and F2 carry
* only coupling capacitors and a 1e15 Ohm tie, N1 carries a device as well
* as a tie, N2 only a device and a capacitor, and big a 10 MOhm resistor.
.subckt core N1 N2 VSS
X0 N1 N2 VSS VSS sg13_lv_nmos w=1u l=1u
C0 F1 N1 1e-16
C1 F2 F1 2e-17
C2 N2 VSS 1e-15
R0 big N2 1e7
.ends core
Rfloat0 F1 0 1e15
Rfloat1 F2 0 1e15
Rfloat2 N1 0 1e15
