LatchTrim RingClock calibration from reset release, whole circuit with the logic acting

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

.param release=0.3u

* control domain and bias long up, so the reference has settled when the core ramps
* Its start-up takes up to 2.3 us from a vdd33 ramp (reference bench), and the datasheet asks for that time
* between vdd33 and the release of rst_n. The supply orders and ramps are the sequence and reference_ramps benches'
vsup33 vdd33 0 {vdd33}
* the bench bias is a thick-oxide PMOS mirror, so it cannot drive ibias above vdd33
* its reference branch has a supply of its own, to keep it out of the power figure
vbench vbench 0 {vdd33}
ibench bref 0 10u
xbref bref bref vbench vbench sg13_hv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xbout ibias bref vdd33 vdd33 sg13_hv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
vsup vdd 0 pwl(0 0 100n 0 200n {vdd})
vpins vpins 0 pwl(0 0 100n 0 200n {vdd})

* control through its source impedance
vctrl csrc 0 1.5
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
* track mode off, its pin tied low through a kit input cell
xtrackpin track_pin 0 vpins 0 sg13g2_buf_1

* calibration logic in d_cosim
* bridge delays are set, since XSPICE defaults to 1 ns
ain [track_pin rst_pin ring_pin ref_pin] [track_d rst_d ring_d ref_d] bridge_in
.model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=20p fall_delay=20p
acal [track_d rst_d ring_d ref_d] [done_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] logic
.model logic d_cosim simulation="$ROOT/build/cosim/rc_cal_cosim.so" delay=20p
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

* trapezoidal steps of at most 75 ps read tt and ss_hot within 0.2 % of gear at 50 ps, and closer to a 25 ps step,
* in two thirds of the time
.option method=trap
.save v(clk_out) v(done) v(rstwire) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vsup) i(vsup33)
* long enough for done at the 4 us limit, and stopped 150 ns after done
.tran 50p 4.45u 0 75p
.control
* the d_cosim instances make ngspice lower trtol to 1, so its default of 7 is set back
set xtrtol=7

* 25 periods after the post's 20 ns, with 0.7 V above half of every corner's vdd
stop when v(done) > 0.7
run
if v(done)[length(time) - 1] > 0.7
  let finish = time[length(time) - 1] + 150n
  delete all
  stop when time > $&finish
  resume
end
write calibrate.raw v(clk_out) v(done) v(rstwire) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vsup) i(vsup33)
.endc

.end
