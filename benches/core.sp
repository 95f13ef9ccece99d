LatchTrim RingClock core alone, fed from a bench current sink at the ends of the macro's isum range

.include ../cells/rc_mirror.spice
.include ../cells/rc_ring.spice
.include ../cells/rc_core.spice
.include ../cells/rc_buffer.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsup33 vdd33 0 {vdd33}
vsup vdd 0 {vdd}
* the ring's rail from a bench supply at the level that rc_vring regulates to
.param ring_rail=1.1
vring vring 0 {ring_rail}

* bench current sink, a thick-oxide NMOS mirror like the V-to-I and DAC that the core sees in the macro
* l 4 um, because at 1 um its output sat 1 V above its diode and gave 5 % more than the reference
* least and most isum at 1.5 V control, code 0 with ff devices at 1.08 V and 125 C and code 63 at ss_cold
iref vdd33 ref 12u
xref ref ref 0 0 sg13_hv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xsink isum ref 0 0 sg13_hv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
cwsum isum 0 10f

* core, loaded as in the macro
xcore isum tap n1 n2 n3 n4 n5 vring vdd33 0 rc_core
cwtap tap 0 3f
xbuffer tap clk_out vdd 0 rc_buffer
cload clk_out 0 50f
xclockpin ring_pin clk_out vdd 0 sg13g2_buf_1

.ic v(n1)=0
.option method=gear
.save v(clk_out)
.control
tran 25p 120n
write core_low.raw v(clk_out)
alter iref dc=26u
tran 25p 120n
write core_high.raw v(clk_out)
.endc

.end
