* model equation at two temperatures, both ranges
.model velin_model velin_ref tnom=27
+ ip0=5e-7 ip1=1.6e-9 ip2=1e-13 ic0=4.8e-7 ic1=-1.7e-9 ic2=-1.4e-12
+ k075_0=3 k075_1=0 k075_2=0 k045_0=3.008 k045_1=-1.1e-4 k045_2=4.6e-7
+ r075_0=3.38e5 r075_1=52.9 r075_2=0.0914 r045_0=1.77e5 r045_1=32.1 r045_2=0.0757

VDD vdd 0 1.2
VRSEL_HIGH rsel_high 0 1.2
NLOW vdd 0 vdd 0 vref_low velin_model
NHIGH vdd 0 vdd rsel_high vref_high velin_model
NOFF vdd 0 0 0 vref_off velin_model
RLOAD_LOW vref_low 0 1meg
RLOAD_HIGH vref_high 0 1meg
RLOAD_OFF vref_off 0 1meg

.control
set num_threads=1
pre_osdi velin_ref.osdi
option temp=27
op
write model_27.raw all
option temp=85
op
write model_85.raw all
.endc
.end
