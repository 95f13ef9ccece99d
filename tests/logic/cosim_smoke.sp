RingClock calibration logic in d_cosim, smoke run

* run from the repository root after make cosim

* clocks and reset
* The ring source is shifted by 0.37 ns so that no ring edge meets a reference edge.
vref ref_clk 0 pulse(0 1.2 10n 50p 50p 24.95n 50n)
vring ring_clk 0 pulse(0 1.2 0.37n 50p 50p 1.95n 4n)
vrst rst_n 0 pwl(0 0 50n 0 50.1n 1.2)
vtrack track 0 0

* into the logic
ain [track rst_n ring_clk ref_clk] [track_d rst_n_d ring_clk_d ref_clk_d] bridge_in
.model bridge_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=20p fall_delay=20p

acal [track_d rst_n_d ring_clk_d ref_clk_d] [done_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] cal
.model cal d_cosim simulation="build/cosim/rc_cal_cosim.so" delay=20p

* out of the logic
aout [done_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] [done trim5 trim4 trim3 trim2 trim1 trim0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.2 t_rise=20p t_fall=20p

rdone done 0 1meg
rtrim5 trim5 0 1meg
rtrim4 trim4 0 1meg
rtrim3 trim3 0 1meg
rtrim2 trim2 0 1meg
rtrim1 trim1 0 1meg
rtrim0 trim0 0 1meg

.control
set num_threads=1
save done trim5 trim4 trim3 trim2 trim1 trim0
tran 100p 5u

* code in reset, and after the search
meas tran reset5 find v(trim5) at=45n
meas tran reset4 find v(trim4) at=45n
meas tran reset3 find v(trim3) at=45n
meas tran reset2 find v(trim2) at=45n
meas tran reset1 find v(trim1) at=45n
meas tran reset0 find v(trim0) at=45n
meas tran final5 find v(trim5) at=4.9u
meas tran final4 find v(trim4) at=4.9u
meas tran final3 find v(trim3) at=4.9u
meas tran final2 find v(trim2) at=4.9u
meas tran final1 find v(trim1) at=4.9u
meas tran final0 find v(trim0) at=4.9u
meas tran done_rise when v(done)=0.6 rise=1
meas tran trim0_rise when v(trim0)=0.6 rise=1

let code_reset = 32*(reset5 gt 0.6) + 16*(reset4 gt 0.6) + 8*(reset3 gt 0.6) + 4*(reset2 gt 0.6) + 2*(reset1 gt 0.6) + (reset0 gt 0.6)
let code_final = 32*(final5 gt 0.6) + 16*(final4 gt 0.6) + 8*(final3 gt 0.6) + 4*(final2 gt 0.6) + 2*(final1 gt 0.6) + (final0 gt 0.6)
let done_after_release = done_rise - 50.05n
let trim0_after_release = trim0_rise - 50.05n
print code_reset code_final trim0_after_release done_after_release

* A fixed 250 MHz ring counts exactly 100 in every window, so every bit is kept.
* The ring runs from release, so the first window is the top-bit trial and done
* rises on the 62nd reference edge, 3.06 us after release.
* trim0 is set 500 ns before done, which tells done apart from trim0.
if (code_reset eq 32) and (code_final eq 63) and (done_after_release gt 3u) and (done_after_release lt 3.2u) and (done_rise - trim0_rise gt 450n)
  echo cosim smoke: pass
else
  echo cosim smoke: FAIL
end
.endc

.end
