* startup: GP injector released by the PTAT share of the sense current
.subckt startup EN GP GC CAS FREE Y SNS ISNK VDD VSS

* EN INVERTER
XIP ENB EN VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1

* POWER-DOWN
XPUGP GP EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XPUGC GC EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XPDY Y ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
* CAS goes up with GP, so the servo's second stage, whose gate floats
* without bias, cannot hold a current against the switch.
XPUC CAS EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1

* SENSE
* A copy of the CTAT sink takes I_C out of a full GP unit, so only I_P
* reaches the diode. A state where the units carry I_C alone and the core
* diodes are off then leaves the injector on.
XSS SNS ISNK VSS VSS sg13_lv_nmos w=2u l=64u ng=1
XSD SNS SNS VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* COMPARATOR
* XSM copies the sense diode, so KICK falls as soon as the core carries
* about a quarter of I_P, the stacked pull-up's current. With the
* capacitor the injector fades out over a few microseconds, so the
* amplifier takes GP over without overshooting into cut-off.
XSM KICK SNS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XKU_1 KU_1 ENB VDD VDD sg13_lv_pmos w=0.3u l=30u ng=1
XKU_2 KU_2 ENB KU_1 VDD sg13_lv_pmos w=0.3u l=30u ng=1
XKU_3 KICK ENB KU_2 VDD sg13_lv_pmos w=0.3u l=30u ng=1
XKD KICK ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XCK KICK VSS cap_cmim w=52u l=52u

* INJECTOR
* Strong enough to pull GP against the OTA's second stage when the input
* pair has lost its bias.
XINJ GP KICK VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1

* CASCODE GATE
* Held low while the injector is on, because the servo has no bias before
* I_C flows and CAS high would cut the core units off.
XKC CAS KICK VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1

* RAILED GP
* An eighth of a GP unit against a sink copy of I_C. Its drain only rises
* once GP would give every unit 2.4 times its current at fast_hot and 4.3
* times at slow_cold, which the loop never asks for. There CAS is pulled to
* VSS, because with GP railed and the units in triode the servo copies a
* railed VREF onto DB, and a few millivolts of its offset then hold the
* core below its PTAT point.
XRG RG GP VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XRS RG ISNK VSS VSS sg13_lv_nmos w=2u l=64u ng=1
XRD RG ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
* Weak, to pull CAS down without switching it hard. At 1/0.5 um the
* restart and skew benches stopped with a timestep too small in an
* extracted npn13G2 while CAS was held at VDD.
XRC CAS RG VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1

* SERVO HOLD
* FREE goes low while the injector or the railed-GP watch pulls CAS down,
* so the servo stops fighting the pull-down and keeps no charge from it.
* The pull-up is weak, so a KICK near the injector's threshold wins. XFK is
* stacked and XFR long, because at ff and 85 C their leakage through the
* weak pull-up took FREE 0.19 V under VDD. The pull-up is off with EN low,
* where the same leakage added 40 nA to the power-down current; FREE then
* sinks and holds the servo off, which it is anyway.
XFU_1 FU_1 ENB VDD VDD sg13_lv_pmos w=0.3u l=30u ng=1
XFU_2 FREE ENB FU_1 VDD sg13_lv_pmos w=0.3u l=30u ng=1
XFK_1 FREE KICK FK VSS sg13_lv_nmos w=2u l=0.5u ng=1
XFK_2 FK KICK VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XFR FREE RG VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1

.ends startup
