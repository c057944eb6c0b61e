* ota: two-stage Miller OTA, NMOS input pair, biased from the GC line
.subckt ota INP INN OUT IBIAS VDD VSS

* BIAS
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=8u ng=1
XMT TAIL IBIAS VSS VSS sg13_lv_nmos w=2u l=8u ng=1

* INPUT PAIR
* 256 um2 each, because VREF moves by about 1.5 % per mV of offset.
XM1 N1 INN TAIL VSS sg13_lv_nmos w=16u l=16u ng=1
XM2 OUT1 INP TAIL VSS sg13_lv_nmos w=16u l=16u ng=1

* LOAD
* Kept at 4/8 um, because a larger load puts the mirror pole inside the loop
* bandwidth at this current.
XM3 N1 N1 VDD VDD sg13_lv_pmos w=4u l=8u ng=1
XM4 OUT1 N1 VDD VDD sg13_lv_pmos w=4u l=8u ng=1

* SECOND STAGE
* Eight copies of the load device and four of the bias device, so the
* stage runs at the load's current density and leaves no systematic offset.
* The current is twice the first cut's, because the 16/8 um GP units put
* about 9 pF on OUT and the second pole had fallen near the crossover.
XM6_1 OUT OUT1 VDD VDD sg13_lv_pmos w=4u l=8u ng=1
XM6_2 OUT OUT1 VDD VDD sg13_lv_pmos w=4u l=8u ng=1
XM6_3 OUT OUT1 VDD VDD sg13_lv_pmos w=4u l=8u ng=1
XM6_4 OUT OUT1 VDD VDD sg13_lv_pmos w=4u l=8u ng=1
XM6_5 OUT OUT1 VDD VDD sg13_lv_pmos w=4u l=8u ng=1
XM6_6 OUT OUT1 VDD VDD sg13_lv_pmos w=4u l=8u ng=1
XM6_7 OUT OUT1 VDD VDD sg13_lv_pmos w=4u l=8u ng=1
XM6_8 OUT OUT1 VDD VDD sg13_lv_pmos w=4u l=8u ng=1
XM7_1 OUT IBIAS VSS VSS sg13_lv_nmos w=2u l=8u ng=1
XM7_2 OUT IBIAS VSS VSS sg13_lv_nmos w=2u l=8u ng=1
XM7_3 OUT IBIAS VSS VSS sg13_lv_nmos w=2u l=8u ng=1
XM7_4 OUT IBIAS VSS VSS sg13_lv_nmos w=2u l=8u ng=1

* COMPENSATION
* Rz of 78 kOhm puts the zero near the GP pole. With the first cut's
* 156 kOhm and this Cc, the zero fell to 150 kHz at slow_cold and the loop
* gain flattened out past its crossover.
XCC OUT CZ cap_cmim w=70u l=70u
XRZ_1 CZ RZ_1 VSS rppd w=1u l=150u b=0
XRZ_2 RZ_1 OUT1 VSS rppd w=1u l=150u b=0

.ends ota
