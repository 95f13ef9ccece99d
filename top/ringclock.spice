* ringclock: the macro's blocks wired together

* wire on each ring node in fF beyond the extracted core, raised by the margin run
.param ring_wire_ff=0

.subckt ringclock vdd vdd33 vss vctrl ibias trim0 trim1 trim2 trim3 trim4 trim5 clk_out
xvtoi isum vctrl vss rc_vtoi
xdac ibias isum trim0 trim1 trim2 trim3 trim4 trim5 vdd_low vdd vss rc_dac
xbgr vg vref pbias vdd33 vss rc_bgr
xrail vg vref pbias vring vdd_low vdd vdd33 vss rc_vring
xcore isum tap n1 n2 n3 n4 n5 vring vdd33 vss rc_core
xbuffer tap clk_out vdd vss rc_buffer

* margin load on the ring nodes, zero unless the margin run raises it
cw1 n1 vss {ring_wire_ff * 1f}
cw2 n2 vss {ring_wire_ff * 1f}
cw3 n3 vss {ring_wire_ff * 1f}
cw4 n4 vss {ring_wire_ff * 1f}
cw5 n5 vss {ring_wire_ff * 1f}

* estimated wire outside the drawn core, the tap's route to the taper and isum from the DAC and V-to-I
cwtap tap vss 3f
cwsum isum vss 10f

* estimated wire of the reference and rail cells, which are not drawn yet: vring's route to the core and the
* reference's lines to the follower
cwring vring vss 10f
cwvg vg vss 5f
cwref vref vss 5f
cwbias pbias vss 5f
.ends ringclock
