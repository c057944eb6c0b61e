* model bench fixture, block currents and strings as quadratics in temperature
.param ip0=5.0e-7 ip1=1.6e-9 ip2=1.0e-13
.param ic0=4.8e-7 ic1=-1.7e-9 ic2=-1.4e-12

* CORE
* Only the R1 drop of a started core, V_T ln 8
.subckt core B
BB B 0 V = 0.6
BC XPTAT_C 0 V = 0.6 - 8.617333e-5 * (temper + 273.15) * 2.0794415417
RC XPTAT_C 0 1meg
.ends core

* PROBED TOP LEVEL
* The feeds of velin_ref_probed, driven by quadratics in T - 27
.subckt probed VREF r0=1 r1=0 r2=0 k0=3 k1=0 k2=0
XCORE B core
BUNIT 0 UNIT I = {ip0} + {ip1} * (temper - 27) + {ip2} * (temper - 27) * (temper - 27) + {ic0} + {ic1} * (temper - 27) + {ic2} * (temper - 27) * (temper - 27)
VFEED_B UNIT B 0
BCTAT 0 CTAT I = {ic0} + {ic1} * (temper - 27) + {ic2} * (temper - 27) * (temper - 27)
VFEED_GC CTAT 0 0
BSINK 0 SINK I = 0.99 * ({ic0} + {ic1} * (temper - 27) + {ic2} * (temper - 27) * (temper - 27))
VFEED_ISNK SINK 0 0
BOUT 0 UNITS I = ({k0} + {k1} * (temper - 27) + {k2} * (temper - 27) * (temper - 27)) * I(VFEED_B)
VFEED_OUT UNITS VREF 0
VFEED_STRING VREF VSTRING 0
BSTRING VSTRING 0 I = V(VSTRING) / ({r0} + {r1} * (temper - 27) + {r2} * (temper - 27) * (temper - 27))
.ends probed

XDUT_LOW vref_low probed r0=3.38e5 r1=52.9 r2=0.0914 k0=3.00003 k1=-2.8e-7 k2=-1.3e-8
XDUT_HIGH vref_high probed r0=1.77e5 r1=32.1 r2=0.0757 k0=3.008 k1=-1.1e-4 k2=4.6e-7
RLOAD_LOW vref_low 0 1meg
RLOAD_HIGH vref_high 0 1meg

* The sweeps of the model bench, and the upper one alone
.control
set num_threads=1
dc temp 27 85.000001 2.41666666667
write model_fixture.raw all
write model_half.raw all
set appendwrite
dc temp 27 -20.000001 -2.47368421053
write model_fixture.raw all
.endc
.end
