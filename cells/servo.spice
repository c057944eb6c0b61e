* servo: holds the core units' drains at VREF through the cascode gate CAS
.subckt servo SENSE REF CAS FREE IBIAS VDD VSS

* BIAS
XMT TAIL IBIAS VSS VSS sg13_lv_nmos w=1u l=8u ng=1

* INPUT PAIR
* SENSE on the diode side, so that SENSE above REF pulls CAS down. 64 um2
* keeps the offset near 1 mV, which costs under 1 mV/V of supply rejection.
* Long and narrow, so the pair's V_GS exceeds the load's V_SG and it keeps
* its gain with both inputs at VDD, where a railed GP leaves DB and VREF.
* An 8/8 um pair on 2/8 um loads went into triode there.
XM1 N1 SENSE TAIL VSS sg13_lv_nmos w=2u l=32u ng=1
XM2 OUT1 REF TAIL VSS sg13_lv_nmos w=2u l=32u ng=1

* LOAD
* Wide and short, in weak inversion, for a low V_SG at the same area.
XM3 N1 N1 VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XM4 OUT1 N1 VDD VDD sg13_lv_pmos w=8u l=2u ng=1

* SECOND STAGE
* CAS must swing from under 0.3 V, where the cascodes hold the drains at
* VREF, down to VSS in the 0.45 V range, which a single stage with an NMOS
* pair cannot reach.
XM6_1 CAS OUT1 VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XM6_2 CAS OUT1 VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XM7 CAS IBIAS VSS VSS sg13_lv_nmos w=1u l=8u ng=1

* HOLD
* While the start-up forces CAS (FREE low), OUT1 is held at VDD. Unheld,
* OUT1 follows CAS down through the compensation capacitor, and on release
* the second stage throws CAS up and starves the core units. Long, so that
* it leaks little into OUT1 at ff and 85 C.
XMH OUT1 FREE VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1

* COMPENSATION
XCC CAS CZ cap_cmim w=36u l=36u
XRZ_1 CZ RZ_1 VSS rppd w=1u l=150u b=0
XRZ_2 RZ_1 RZ_2 VSS rppd w=1u l=150u b=0
XRZ_3 RZ_2 RZ_3 VSS rppd w=1u l=150u b=0
XRZ_4 RZ_3 RZ_4 VSS rppd w=1u l=150u b=0
XRZ_5 RZ_4 RZ_5 VSS rppd w=1u l=150u b=0
XRZ_6 RZ_5 RZ_6 VSS rppd w=1u l=150u b=0
XRZ_7 RZ_6 RZ_7 VSS rppd w=1u l=150u b=0
XRZ_8 RZ_7 OUT1 VSS rppd w=1u l=150u b=0

.ends servo
