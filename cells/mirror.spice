* mirror: PMOS units on GP and GC
.subckt mirror GP GC CAS DB A B Y SNS IBIAS ISNK VREF VDD VSS

* GP UNITS
* One size and one L for every full unit. The servo holds the drains of the
* core, I1 and sense units at VREF, so every unit works at the output units'
* V_SD and the OTA's correction of the core current holds for the output.
* 16/8 um keeps the units in weak inversion, where a millivolt of V_SD error
* costs little supply rejection.
XPA DA GP VDD VDD sg13_lv_pmos w=16u l=8u ng=1
XPB DB GP VDD VDD sg13_lv_pmos w=16u l=8u ng=1
* five output units feed the 180 kOhm string
XPO_1 VREF GP VDD VDD sg13_lv_pmos w=16u l=8u ng=1
XPO_2 VREF GP VDD VDD sg13_lv_pmos w=16u l=8u ng=1
XPO_3 VREF GP VDD VDD sg13_lv_pmos w=16u l=8u ng=1
XPO_4 VREF GP VDD VDD sg13_lv_pmos w=16u l=8u ng=1
XPO_5 VREF GP VDD VDD sg13_lv_pmos w=16u l=8u ng=1
XPS DS GP VDD VDD sg13_lv_pmos w=16u l=8u ng=1
* I1 takes a fifth of a unit
XPY DY GP VDD VDD sg13_lv_pmos w=3.2u l=8u ng=1

* CASCODES
* They drop VREF - V(A), which is 0.1 to 0.2 V, and may leave saturation
* at slow_cold; the servo holds the drains all the same.
XCA A CAS DA VDD sg13_lv_pmos w=4u l=1u ng=1
XCB B CAS DB VDD sg13_lv_pmos w=4u l=1u ng=1
XCS SNS CAS DS VDD sg13_lv_pmos w=4u l=1u ng=1
XCY Y CAS DY VDD sg13_lv_pmos w=0.8u l=1u ng=1

* GC UNITS
* The GC diode and the sink feed are the same cascoded pair, so the two
* lower devices sit at the same V_SD and the feed copies I_C exactly. The
* cascode gates take their own bias, which leaves the lower devices about
* 0.18 V at slow_cold where a self-cascode left them 0.10 V and let the feed
* follow VDD.
XPC1 KC GC VDD VDD sg13_lv_pmos w=4u l=8u ng=1
XPC2 GC VCK KC VDD sg13_lv_pmos w=4u l=2u ng=1
XPK1 K GC VDD VDD sg13_lv_pmos w=4u l=8u ng=1
XPK2 ISNK VCK K VDD sg13_lv_pmos w=4u l=2u ng=1

* CASCODE BIAS
XPVB VCK VCK VDD VDD sg13_lv_pmos w=0.5u l=20u ng=1
XNVB VCK IBIAS VSS VSS sg13_lv_nmos w=1u l=8u ng=1

* OTA bias
XPI IBIAS GC VDD VDD sg13_lv_pmos w=1.5u l=8u ng=1

* LOW-SUPPLY CLAMP
* The OTA's first stage needs VDD - A above the V_SG of its load less the
* V_GS of its pair. Below that (about 0.2 V) GP drifts and every unit can
* carry a third more than its share. XHF copies the pair's V_GS at its
* current density, XHS sees VDD - AS at four times the load's density, and
* once XHS loses to its sink XHV holds VREF low. Both sides move alike with
* process and temperature, so the clamp lets go near VDD - A = 0.25 V at
* slow_cold and at fast_hot alike.
XHF VDD A AS VSS sg13_lv_nmos w=2u l=2u ng=1
XHG AS IBIAS VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XHS HS AS VDD VDD sg13_lv_pmos w=1u l=8u ng=1
XHT HS IBIAS VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XHI HC HS VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XHJ HC IBIAS VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XHV VREF HC VSS VSS sg13_lv_nmos w=1u l=2u ng=1

.ends mirror
