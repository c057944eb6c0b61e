* ctat: NMOS threshold forced across R2 by a follower loop
.subckt ctat Y YG GC VSS

* MN1 sets V_X at I1
* 32 um2 keeps its Vth spread near 0.7 mV, 0.2 % of VREF.
XMN1 Y X VSS VSS sg13_lv_nmos w=4u l=8u ng=1

* MN2 follower, drain on the GC diode
XMN2 GC YG X VSS sg13_lv_nmos w=4u l=2u ng=1

* R2, 41.8 units of 10 kOhm
* The short unit balances the TC between the two resistor crossings.
XR2_1 X R2_1 VSS rppd w=1u l=38.4u b=0
XR2_2 R2_1 R2_2 VSS rppd w=1u l=38.4u b=0
XR2_3 R2_2 R2_3 VSS rppd w=1u l=38.4u b=0
XR2_4 R2_3 R2_4 VSS rppd w=1u l=38.4u b=0
XR2_5 R2_4 R2_5 VSS rppd w=1u l=38.4u b=0
XR2_6 R2_5 R2_6 VSS rppd w=1u l=38.4u b=0
XR2_7 R2_6 R2_7 VSS rppd w=1u l=38.4u b=0
XR2_8 R2_7 R2_8 VSS rppd w=1u l=38.4u b=0
XR2_9 R2_8 R2_9 VSS rppd w=1u l=38.4u b=0
XR2_10 R2_9 R2_10 VSS rppd w=1u l=38.4u b=0
XR2_11 R2_10 R2_11 VSS rppd w=1u l=38.4u b=0
XR2_12 R2_11 R2_12 VSS rppd w=1u l=38.4u b=0
XR2_13 R2_12 R2_13 VSS rppd w=1u l=38.4u b=0
XR2_14 R2_13 R2_14 VSS rppd w=1u l=38.4u b=0
XR2_15 R2_14 R2_15 VSS rppd w=1u l=38.4u b=0
XR2_16 R2_15 R2_16 VSS rppd w=1u l=38.4u b=0
XR2_17 R2_16 R2_17 VSS rppd w=1u l=38.4u b=0
XR2_18 R2_17 R2_18 VSS rppd w=1u l=38.4u b=0
XR2_19 R2_18 R2_19 VSS rppd w=1u l=38.4u b=0
XR2_20 R2_19 R2_20 VSS rppd w=1u l=38.4u b=0
XR2_21 R2_20 R2_21 VSS rppd w=1u l=38.4u b=0
XR2_22 R2_21 R2_22 VSS rppd w=1u l=38.4u b=0
XR2_23 R2_22 R2_23 VSS rppd w=1u l=38.4u b=0
XR2_24 R2_23 R2_24 VSS rppd w=1u l=38.4u b=0
XR2_25 R2_24 R2_25 VSS rppd w=1u l=38.4u b=0
XR2_26 R2_25 R2_26 VSS rppd w=1u l=38.4u b=0
XR2_27 R2_26 R2_27 VSS rppd w=1u l=38.4u b=0
XR2_28 R2_27 R2_28 VSS rppd w=1u l=38.4u b=0
XR2_29 R2_28 R2_29 VSS rppd w=1u l=38.4u b=0
XR2_30 R2_29 R2_30 VSS rppd w=1u l=38.4u b=0
XR2_31 R2_30 R2_31 VSS rppd w=1u l=38.4u b=0
XR2_32 R2_31 R2_32 VSS rppd w=1u l=38.4u b=0
XR2_33 R2_32 R2_33 VSS rppd w=1u l=38.4u b=0
XR2_34 R2_33 R2_34 VSS rppd w=1u l=38.4u b=0
XR2_35 R2_34 R2_35 VSS rppd w=1u l=38.4u b=0
XR2_36 R2_35 R2_36 VSS rppd w=1u l=38.4u b=0
XR2_37 R2_36 R2_37 VSS rppd w=1u l=38.4u b=0
XR2_38 R2_37 R2_38 VSS rppd w=1u l=38.4u b=0
XR2_39 R2_38 R2_39 VSS rppd w=1u l=38.4u b=0
XR2_40 R2_39 R2_40 VSS rppd w=1u l=38.4u b=0
XR2_41 R2_40 R2_41 VSS rppd w=1u l=38.4u b=0
XR2_42 R2_41 VSS VSS rppd w=1u l=30.72u b=0

* dominant pole of the loop
XCY YG VSS cap_cmim w=20u l=20u

.ends ctat
