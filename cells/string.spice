* string: rppd output string with the 0.45 V tap
.subckt string VREF RSEL VSS

* upper segment, VREF to TAP
* About 180 kOhm in all, so the 1 MOhm load takes under 16 % of the output
* current and a 10 % rppd sheet shift moves VREF by 1.5 % where 340 kOhm
* gave 2.5 %. The short units place VREF and the tap.
XRT_1 VREF RT_1 VSS rppd w=1u l=38.4u b=0
XRT_2 RT_1 RT_2 VSS rppd w=1u l=38.4u b=0
XRT_3 RT_2 RT_3 VSS rppd w=1u l=38.4u b=0
XRT_4 RT_3 RT_4 VSS rppd w=1u l=38.4u b=0
XRT_5 RT_4 RT_5 VSS rppd w=1u l=38.4u b=0
XRT_6 RT_5 RT_6 VSS rppd w=1u l=38.4u b=0
XRT_7 RT_6 RT_7 VSS rppd w=1u l=38.4u b=0
XRT_8 RT_7 RT_8 VSS rppd w=1u l=38.4u b=0
XRT_9 RT_8 RT_9 VSS rppd w=1u l=38.4u b=0
XRT_10 RT_9 TAP VSS rppd w=1u l=36.67u b=0

* lower segment, TAP to VSS
XRB_1 TAP RB_1 VSS rppd w=1u l=38.4u b=0
XRB_2 RB_1 RB_2 VSS rppd w=1u l=38.4u b=0
XRB_3 RB_2 RB_3 VSS rppd w=1u l=38.4u b=0
XRB_4 RB_3 RB_4 VSS rppd w=1u l=38.4u b=0
XRB_5 RB_4 RB_5 VSS rppd w=1u l=38.4u b=0
XRB_6 RB_5 RB_6 VSS rppd w=1u l=38.4u b=0
XRB_7 RB_6 RB_7 VSS rppd w=1u l=38.4u b=0
XRB_8 RB_7 VSS VSS rppd w=1u l=40.86u b=0

* RSEL switch
* Short and narrow, so its on-resistance stays under 1 % of the upper
* segment while it leaks little at ff and 85 C.
XMSW TAP RSEL VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1

.ends string
