LatchTrim RingClock start-up from rest, core supply ramped with the control domain already up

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

* control domain and bias long up, with the reference settled, then the core ramp
vsup33 vdd33 0 {vdd33}
* bench bias through a thick-oxide PMOS mirror, which cannot lift ibias above vdd33
vbench vbench 0 {vdd33}
ibench bref 0 10u
xbref bref bref vbench vbench sg13_hv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xbout ibias bref vdd33 vdd33 sg13_hv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
vsup vdd 0 pwl(0 0 100n 0 200n {vdd})
vpins vpins 0 pwl(0 0 100n 0 200n {vdd})

* control through its source impedance
vctrl csrc 0 1.0
rctrl csrc vctrl 1k

* code 0 through kit drivers
xtrim0 trim0 0 vpins 0 sg13g2_buf_1
xtrim1 trim1 0 vpins 0 sg13g2_buf_1
xtrim2 trim2 0 vpins 0 sg13g2_buf_1
xtrim3 trim3 0 vpins 0 sg13g2_buf_1
xtrim4 trim4 0 vpins 0 sg13g2_buf_1
xtrim5 trim5 0 vpins 0 sg13g2_buf_1

* macro, output load and the logic's clock pin
xtop vdd vdd33 0 vctrl ibias trim0 trim1 trim2 trim3 trim4 trim5 clk_out ringclock
cload clk_out 0 50f
xclockpin ring_pin clk_out vpins 0 sg13g2_buf_1

* no initial condition on the ring, which must leave rest by itself
.option method=gear
.save v(clk_out) v(vdd) v(ibias)
* 300 ns after the ramp, past the 200 ns that the start may take
.tran 25p 500n
.control
run
write startup.raw v(clk_out) v(vdd) v(ibias)
.endc

.end
