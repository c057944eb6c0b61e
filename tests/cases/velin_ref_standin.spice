* stand-in for velin_ref with a known supply current, VREF and R1 drop
* On: VREF is 0.75 V, or 0.45 V with RSEL high, with 10 mV/V of line and
* 0.3 V below 1.02 V; the supply current is VDD over 150 kOhm, or over
* 200 kOhm with RSEL high. Off: 12 nA, or 3 nA with RSEL high, plus drift
* per second. The steps are smooth, so that the time step stays large.
.subckt velin_ref VDD VSS EN RSEL VREF drift=0
BON ON VSS V = 0.5 * (1 + tanh((v(EN) - 0.6) / 0.05))
BSEL SEL VSS V = 0.5 * (1 + tanh((v(RSEL) - 0.6) / 0.05))
BUP UP VSS V = 0.5 * (1 + tanh((v(VDD) - 1.02) / 0.002))
BREF VREF VSS V = v(ON) * (v(UP) * (0.75 - 0.3 * v(SEL) + 0.01 * (v(VDD) - 1.2)) + (1 - v(UP)) * 0.3)
BIDD VDD VSS I = v(ON) * v(VDD) / (150k + 50k * v(SEL)) + (1 - v(ON)) * (12n - 9n * v(SEL) + drift * time)
VB B VSS dc 0.35375
XCORE VSS standin_core
.ends velin_ref

.subckt standin_core VSS
XPTAT VSS standin_ptat
.ends standin_core

.subckt standin_ptat VSS
VC C VSS dc 0.3
.ends standin_ptat
