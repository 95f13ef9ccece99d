LatchTrim RingClock track mode from reset release, whole circuit with the logic acting at a 40-cycle track interval

.include ../cells/rc_vtoi.spice
.include ../cells/rc_dac.spice
.include ../cells/rc_bgr.spice
.include ../cells/rc_vring.spice
.include ../cells/rc_mirror.spice
.include ../cells/rc_ring.spice
.include ../cells/rc_core.spice
.include ../cells/rc_buffer.spice
.include ../top/ringclock.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* the control steps after done and before the first track window, which opens 42 reference cycles after done
.param release=0.3u
.param ctrl_time=3.5u
.param ctrl_step=-30m

* supplies, control domain and bias first
vsup33 vdd33 0 pwl(0 0 100n {vdd33})
* the bench bias is a thick-oxide PMOS mirror, so it cannot drive ibias above vdd33
* its reference branch has a supply of its own, to keep it out of the power figure
vbench vbench 0 pwl(0 0 100n {vdd33})
ibench bref 0 pwl(0 0 100n 10u)
xbref bref bref vbench vbench sg13_hv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xbout ibias bref vdd33 vdd33 sg13_hv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
vsup vdd 0 pwl(0 0 100n 0 200n {vdd})
vpins vpins 0 pwl(0 0 100n 0 200n {vdd})

* control through its source impedance, 1.5 V through calibration and stepped after done
vctrl csrc 0 pwl(0 1.5 {ctrl_time} 1.5 {ctrl_time + 1n} {1.5 + ctrl_step})
rctrl csrc vctrl 1k

* macro, output load and the logic's clock pin
xtop vdd vdd33 0 vctrl ibias trim0 trim1 trim2 trim3 trim4 trim5 clk_out ringclock
cload clk_out 0 50f
xclockpin ring_pin clk_out vpins 0 sg13g2_buf_1

* reference clock and reset through 50 ohm and kit input cells
vref refsrc 0 pulse(0 {vdd} 13n 0.5n 0.5n 24.5n 50n)
rref refsrc refwire 50
xrefpin ref_pin refwire vpins 0 sg13g2_buf_1
vrst rstsrc 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
rrst rstsrc rstwire 50
xrstpin rst_pin rstwire vpins 0 sg13g2_buf_1
* track mode on, its pin tied high through a kit input cell
xtrackpin track_pin vpins vpins 0 sg13g2_buf_1

* calibration logic in d_cosim, built with TRACK_INTERVAL = 40, the least that a 32-cycle track window allows
* bridge delays are set, since XSPICE defaults to 1 ns
ain [track_pin rst_pin ring_pin ref_pin] [track_d rst_d ring_d ref_d] bridge_in
.model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=20p fall_delay=20p
acal [track_d rst_d ring_d ref_d] [done_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] logic
.model logic d_cosim simulation="$ROOT/build/cosim_track40/rc_cal_cosim.so" delay=20p
aout [done_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] [done_o trim5_o trim4_o trim3_o trim2_o trim1_o trim0_o] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

* logic outputs through kit drivers
xdonepin done done_o vpins 0 sg13g2_buf_1
xtrim0 trim0 trim0_o vpins 0 sg13g2_buf_1
xtrim1 trim1 trim1_o vpins 0 sg13g2_buf_1
xtrim2 trim2 trim2_o vpins 0 sg13g2_buf_1
xtrim3 trim3 trim3_o vpins 0 sg13g2_buf_1
xtrim4 trim4 trim4_o vpins 0 sg13g2_buf_1
xtrim5 trim5 trim5_o vpins 0 sg13g2_buf_1
cdone done 0 5f

* a ring node held at start, so the ring never sits at its metastable point
.ic v(xtop.n1)=0

.option method=gear
.save v(clk_out) v(done) v(rstwire) v(csrc) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vsup) i(vsup33)
.tran 25p 15.6u
.control
run
write track_cosim.raw v(clk_out) v(done) v(rstwire) v(csrc) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vsup) i(vsup33)
.endc

.end
