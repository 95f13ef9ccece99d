* rc_vtoi: source-degenerated thick-oxide V-to-I, the tuning share of the ring current

.subckt rc_vtoi isum vctrl vss
* 1/1 um runs near 8 uA/um at 1.5 V, just above the zero-TC density of 4 uA/um (device tables,
* sg13_hv_nmos l 1 um: vgs 0.93, 0.96, 0.98 V at -40, 27, 125 C), so its current falls slightly when hot
xin isum vctrl src vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 60 kohm sets the slope near 12 uA/V by hand from the device tables, more than a quarter of isum
* per half-volt at ss_cold, where the tune bench meets tune_high with the least margin after ss_hot
xdeg src vss vss rppd w=0.5u l=118u b=0
.ends rc_vtoi
