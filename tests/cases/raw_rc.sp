raw file reader case, divider and rc step
.subckt divider top tap bottom
r1 top tap 1k
r2 tap inner 2k
r3 inner bottom 1k
.ends

v1 in 0 dc 1 ac 1
xdiv in mid 0 divider
r4 in out 1k
c1 out 0 1n
.ic v(out)=0

.control
set num_threads=1
set appendwrite
save all v(xdiv.inner)
op
write rc_binary.raw
set filetype=ascii
write rc_ascii.raw
tran 10n 5u 0 10n uic
write rc_ascii.raw
set filetype=binary
write rc_binary.raw
ac dec 5 1k 10meg
write rc_binary.raw
set filetype=ascii
write rc_ascii.raw
.endc
.end
