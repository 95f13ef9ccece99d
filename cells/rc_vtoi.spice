* rc_vtoi: source-degenerated thick-oxide V-to-I, the tuning share of the ring current

.subckt rc_vtoi isum vctrl vss
* 4/2 um keeps the W/L of the 2/1 um first choice, which runs near 4.5 uA/um at 1.5 V just above the zero-TC density
* (device tables, l 1 um), so its current falls slightly when hot. The fourfold area takes the threshold spread
* from 4.9 to 2.5 mV (kit 7.0 mV um), 0.5 % of the current at the trim floor, where the V-to-I carries it all
xin isum vctrl src vss sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 46 kohm: 40 kohm left code 0 at 254 MHz with ff devices at 1.08 V and 125 C (extracted core). The slope
* from 1.5 to 2.0 V is 13.4 uA/V at ss_cold and 16.7 uA/V at ff_cold, 0.39 of the calibrated isum a
* half-volt at ss_cold (exploration sweep of the whole macro at code 0, extracted core)
xdeg src vss vss rppd w=0.5u l=90.5u b=0
.ends rc_vtoi
