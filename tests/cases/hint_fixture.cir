* hint fixture, divider with a subcircuit node
.subckt half in out
R1 in out 1k
R2 out 0 1k
.ends half
V1 in 0 dc 1 pwl(0 0 1u 1)
X1 in out half
C1 out 0 1p

.control
set num_threads=1
set filetype=ascii
op
write hint_op.raw all
tran 10n 3u 2.9u
write hint_settle.raw all
.endc
.end
