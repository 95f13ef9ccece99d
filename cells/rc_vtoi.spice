* rc_vtoi: source-degenerated thick-oxide V-to-I, the tuning share of the ring current

.subckt rc_vtoi isum vctrl vss
xin isum vctrl src vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdeg src vss vss rppd w=0.5u l=118u b=0
.ends rc_vtoi
