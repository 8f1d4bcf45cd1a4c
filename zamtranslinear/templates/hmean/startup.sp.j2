startup bench of harmonic_mean3
Vdd vdd 0 pwl(0 0 {{ startup_ramp_us }}u {vdd})
Ix1 x1 0 {{ input_na }}n
Ix2 x2 0 {{ input_na }}n
Ix3 x3 0 {{ input_na }}n
* The bias current comes up with the supply, as a user's source on the same vdd would. A fixed source would
* charge the ibias pin in the operating point at t = 0 and hide the slowest part of the start-up.
Ibias 0 ibias pwl(0 0 {{ startup_ramp_us }}u {{ ibias_na }}n)
Vout out 0 1.5
Xdut x1 x2 x3 ibias out vdd 0 harmonic_mean3

.control
tran {{ startup_max_step_ns }}n {{ startup_stop_us }}u 0 {{ startup_max_step_ns }}n
let iout = -i(Vout)
let vq = v(xdut.vq)
set wr_vecnames
set wr_singlescale
wrdata startup.txt iout vq
.endc
.end
