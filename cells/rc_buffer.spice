* rc_buffer: full-swing output buffer on n1, equal dummy inputs on n2 to n5

.subckt rc_buffer n1 n2 n3 n4 n5 clk_out vdd vss

* first stage, the size of a ring inverter, so n1 carries the same load as n2 to n5
xp1 a n1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn1 a n1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* taper of three into 50 fF and the logic's clock pin; 9/4.5 um gives 10-90 % edges under 90 ps at ss_cold (calibrate bench)
xp2 b a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xn2 b a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp3 clk_out b vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 ad=1.53p as=2.75p pd=9.68u ps=19.36u
xn3 clk_out b vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2 ad=0.77p as=1.38p pd=5.18u ps=10.36u

* dummy first stages, outputs unloaded
xp2d d2 n2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2d d2 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp3d d3 n3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn3d d3 n3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp4d d4 n4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn4d d4 n4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp5d d5 n5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn5d d5 n5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends rc_buffer
