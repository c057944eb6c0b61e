* velin_core emitter and resistor ratios
.include cells/velin_core.spice

* SUPPLY AND PINS
* The OTA, the sinks and the CTAT branch are held off to keep each forced current in
* its own diode, R1 or the string. With RSEL low the whole string is in.
VSUP vdd 0 {vdd}
IA 0 a 0.5u
IB 0 b 0.5u
IREF 0 vref 2u
XDUT vdd 0 vdd vdd a b 0 0 0 0 vref 0 velin_core

* THERMAL VOLTAGE
BVT vt 0 V=1.380649e-23*(temper+273.15)/1.602176634e-19

.options method=gear reltol=1e-4
.control
set num_threads=1
op
let r1 = (v(b) - v(xdut.xptat.c)) / 0.5e-6
let r_string = v(vref) / 2e-6
let dvbe_ratio = (v(a) - v(xdut.xptat.c)) / v(vt)
let r1_string_ratio = r1 / r_string
echo "dvbe_ratio = $&dvbe_ratio"
echo "r1_string_ratio = $&r1_string_ratio"
.endc
.end
