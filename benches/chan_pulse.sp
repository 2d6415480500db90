chan_pulse: chan3 pulse response of one UI through 50 ohm ends, for tools/pulse_check
* One 62.5 ps UI (50 % width), 15 ps edges (0-100 %), 0 to vddq behind 50 ohm, so
* 0 to vddq/2 into the matched line; neighbours quiet and terminated. The ends are the
* same 50 ohm references as benches/chan_ac.sp, so v(rx2) = S21 * v(src)/2.
* Writes chan_pulse_t.txt (wrdata: t, v(src), t, v(rx2)) on a 0.1 ps grid.

Vs   src 0 pulse(0 {vddq} 100p 15p 15p 47.5p 10n)
Rs   src tx2 50
Rt1  tx1 0 50
Rt3  tx3 0 50
Xs   tx1 tx2 tx3 rx1 rx2 rx3 0 chan3
Rr1  rx1 0 50
Rr2  rx2 0 50
Rr3  rx3 0 50

.tran 0.1p 1.2n 0 0.1p
.meas tran vpk max v(rx2)
.meas tran pulse_peak_sim_mv param='vpk*1e3'

.control
run
linearize v(src) v(rx2)
wrdata chan_pulse_t.txt v(src) v(rx2)
rusage time
quit
.endc
.end
