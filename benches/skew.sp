* velin-ref start-up and restarts with the A and B sinks skewed both ways
.include cells/velin_core.spice
.include cells/velin_ref.spice

* SKEWED COPIES
* A 0.5/320 um device beside one sink adds 5.5 % of I_C there, about
* ten sigma of the sink mismatch.
.subckt ref_skew_a VDD VSS EN RSEL VREF HOLD HOLDC
XCORE VDD VSS GP GC A B Y Y ISNK IBIAS VREF RSEL velin_core
XMIR GP GC CAS DB A B Y SNS IBIAS ISNK VREF VDD VSS mirror
XSRV DB VREF CAS FREE IBIAS VDD VSS servo
XSU EN GP GC CAS FREE Y SNS ISNK VDD VSS startup
XWIRE VDD VSS GP GC CAS A B Y ISNK IBIAS SNS FREE VREF velin_wires
XSKEW A ISNK VSS VSS sg13_lv_nmos w=0.5u l=320u ng=1
XHOLD GP HOLD VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XHOLDC CAS HOLDC VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
.ends ref_skew_a

.subckt ref_skew_b VDD VSS EN RSEL VREF HOLD HOLDC
XCORE VDD VSS GP GC A B Y Y ISNK IBIAS VREF RSEL velin_core
XMIR GP GC CAS DB A B Y SNS IBIAS ISNK VREF VDD VSS mirror
XSRV DB VREF CAS FREE IBIAS VDD VSS servo
XSU EN GP GC CAS FREE Y SNS ISNK VDD VSS startup
XWIRE VDD VSS GP GC CAS A B Y ISNK IBIAS SNS FREE VREF velin_wires
XSKEW B ISNK VSS VSS sg13_lv_nmos w=0.5u l=320u ng=1
XHOLD GP HOLD VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XHOLDC CAS HOLDC VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
.ends ref_skew_b

* SUPPLY AND PINS
* Start-up from the ramp, then GP held at VSS from 120 to 140 us, EN low
* from 230 to 250 us, a supply dip to 0.9 V at 340 us, and CAS held at VDD
* from 450 to 470 us.
VSUP sup 0 pwl(0 0 10u {vdd} 340u {vdd} 341u 0.9 351u 0.9 352u {vdd})
RSUP sup vdd 10
VEN en_drive 0 pwl(0 0 10u {vdd} 230u {vdd} 230.1u 0 250u 0 250.1u {vdd})
VHOLD hold_drive 0 pwl(0 0 120u 0 120.1u 1.5 140u 1.5 140.1u 0)
RHOLD_A hold_drive hold_a 1k
RHOLD_B hold_drive hold_b 1k
VHOLDC holdc_drive 0 pwl(0 0 10u {vdd} 450u {vdd} 450.1u 0 470u 0 470.1u {vdd})
RHOLDC_A holdc_drive holdc_a 1k
RHOLDC_B holdc_drive holdc_b 1k
REN_A en_drive en_a 1k
REN_B en_drive en_b 1k
VRSEL rsel_drive 0 0
RRSEL_A rsel_drive rsel_a 1k
RRSEL_B rsel_drive rsel_b 1k

XDUT_A vdd 0 en_a rsel_a vref_a hold_a holdc_a ref_skew_a
XDUT_B vdd 0 en_b rsel_b vref_b hold_b holdc_b ref_skew_b

* LOAD
CLOAD_A vref_a 0 10p
RLOAD_A vref_a 0 1meg
CLOAD_B vref_b 0 10p
RLOAD_B vref_b 0 1meg

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vref_a) v(xdut_a.b) v(xdut_a.xcore.xptat.c) v(xdut_a.xcore.xptat_c) v(vref_b) v(xdut_b.b) v(xdut_b.xcore.xptat.c) v(xdut_b.xcore.xptat_c)
tran 200n 570u
write skew.raw
.endc
.end
