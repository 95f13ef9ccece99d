* rc_buffer: taper from the n1 tap into 50 fF and the logic's clock pin

.subckt rc_buffer tap clk_out vdd vss
* first stage small, with wp 1.5 wn. The tap's slow edges set the duty at its trip point, and most of the spread
* under mismatch is the core's tap inverter, whose load this gate is. 1.5/2 um gave 51.9 % with sigma 1.18 at
* ss_cold and 50.0 % with 1.01 at tt (nominal code held), 0.6/0.4 um gives 50.6 % with 1.02 and 49.1 % with 0.90
* (duty bench, 16 samples each, extracted core). Its own threshold spread alone gives a sigma of 0.25 points
xp2 b tap vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xn2 b tap vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
* last stage near a fanout of 4 into 50 fF and the clock pin. 9/4.5 um drew 3.8 uA more at tt, most of it
* crowbar while the first stage slews its gate, which the power row with track high could not spare
xp3 clk_out b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=1.84p pd=6.68u ps=13.36u
xn3 clk_out b vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=0.92p pd=3.68u ps=7.36u
.ends rc_buffer
