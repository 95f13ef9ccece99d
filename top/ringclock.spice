* ringclock: the macro's blocks wired together

.subckt ringclock vdd vdd33 vss vctrl ibias trim0 trim1 trim2 trim3 trim4 trim5 clk_out
xvtoi isum vctrl vss rc_vtoi
xdac ibias isum trim0 trim1 trim2 trim3 trim4 trim5 vdd vdd33 vss rc_dac
xcore isum n1 n2 n3 n4 n5 vdd vdd33 vss rc_core
xbuffer n1 n2 n3 n4 n5 clk_out vdd vss rc_buffer

* estimated wire loads of the ring nodes, removed once rc_core is extracted
cw1 n1 vss 2f
cw2 n2 vss 2f
cw3 n3 vss 2f
cw4 n4 vss 2f
cw5 n5 vss 2f
cwsum isum vss 10f
.ends ringclock
