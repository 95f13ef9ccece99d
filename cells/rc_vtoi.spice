* rc_vtoi: source-degenerated thick-oxide V-to-I, the tuning share of the ring current

.subckt rc_vtoi isum vctrl vss
* 4/2 um, the W/L of the 2/1 um first choice with four times its area, takes the threshold spread from 4.9 to
* 2.5 mV (kit 7.0 mV um), 0.5 % of the current at the trim floor, where the V-to-I carries it all. At l 2 um its
* current rises by 0.02 %/C at tt where the 2/1 um device fell by 0.009 %/C (model bench terms), and with the
* ring's own term near zero the code held from 27 C drifts 1.75 % (drift bench, tt, extracted core)
xin isum vctrl src vss sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 46 kohm: 40 kohm left code 0 at 254 MHz with ff devices at 1.08 V and 125 C (extracted core). The slope
* from 1.6 to 2.0 V is 13.1 uA/V at ss_cold and 16.3 uA/V at ff_cold (model bench, V-to-I alone into a copy of
* the mirror's diode)
xdeg src vss vss rppd w=0.5u l=90.5u b=0
.ends rc_vtoi
