* noise fixture, divider of two 10 kOhm resistors at 27 C
V1 in 0 dc 0 ac 1
R1 in out 10k
R2 out 0 10k

.control
set num_threads=1
op
noise v(out) v1 dec 10 1 1meg 1
setplot previous
write noise_spectrum.raw all
noise v(out) v1 lin 300 0.5 150
echo "band = $&onoise_total"
.endc
.end
