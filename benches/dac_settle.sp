LatchTrim RingClock DAC steps between codes 31 and 32 with the ring running at 1.5 V control, the top bit skewed against the low bits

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

* four steps, 400 ns apart: 31 to 32 and back through code 63, then both ways through code 0
* skew is the lag of the later register output, ahead of the drivers
.param first=700n
.param gap=400n
.param skew=100p
.param t1={first}
.param t2={first + gap}
.param t3={first + 2 * gap}
.param t4={first + 3 * gap}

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
vctrl csrc 0 1.5
rctrl csrc vctrl 1k

* register outputs, code 31 from the core ramp
vlow low 0 pwl(0 0 100n 0 200n {vdd}
+ {t1 + skew} {vdd} {t1 + skew + 0.1n} 0
+ {t2} 0 {t2 + 0.1n} {vdd}
+ {t3} {vdd} {t3 + 0.1n} 0
+ {t4 + skew} 0 {t4 + skew + 0.1n} {vdd})
vhigh high 0 pwl(0 0
+ {t1} 0 {t1 + 0.1n} {vdd}
+ {t2 + skew} {vdd} {t2 + skew + 0.1n} 0
+ {t3 + skew} 0 {t3 + skew + 0.1n} {vdd}
+ {t4} {vdd} {t4 + 0.1n} 0)

* trim drivers, standing for the logic's output cells
* They are sized in step with the switches that they drive, so the skew at the DAC stays near the register's.
* The flow does not size its trim outputs this way. Its SDC loads each with 40 fF, and the design notes give
* the same steps with buf_1 on every bit, which differ by under 2 points of period.
xtrim0 trim0 low vpins 0 sg13g2_buf_1
xtrim1 trim1 low vpins 0 sg13g2_buf_1
xtrim2 trim2 low vpins 0 sg13g2_buf_2
xtrim3 trim3 low vpins 0 sg13g2_buf_4
xtrim4 trim4 low vpins 0 sg13g2_buf_8
xtrim5 trim5 high vpins 0 sg13g2_buf_16

* macro, output load and the logic's clock pin
xtop vdd vdd33 0 vctrl ibias trim0 trim1 trim2 trim3 trim4 trim5 clk_out ringclock
cload clk_out 0 50f
xclockpin ring_pin clk_out vpins 0 sg13g2_buf_1

.ic v(xtop.n1)=0

.option method=gear
* the bits' switch nodes show how long an off bit keeps drawing from isum
.save v(clk_out) v(ibias) v(xtop.isum) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(xtop.xdac.s0) v(xtop.xdac.s4) v(xtop.xdac.s5)
.tran 25p 2.3u
.control
run
write dac_settle.raw v(clk_out) v(ibias) v(xtop.isum) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(xtop.xdac.s0) v(xtop.xdac.s4) v(xtop.xdac.s5)
.endc

.end
