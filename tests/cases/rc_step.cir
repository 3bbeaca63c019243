rc step written as a binary rawfile
v1 in 0 pwl 0 0 1n 0 1.001n 1
r1 in out 1k
c1 out 0 1p
.control
set filetype=binary
tran 10p 6n
write rc_step.raw v(out) i(v1)
.endc
.end
