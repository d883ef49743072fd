* rc step for the raw file reader
vin in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
.tran 10p 6n
.control
set filetype=@MODE@
run
write rc_step.raw v(in) v(out)
.endc
.end
