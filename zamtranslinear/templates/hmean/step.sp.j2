step bench of harmonic_mean3
Vdd vdd 0 {vdd}
Ix1 x1 0 pwl({{ step_x1_pwl }})
Ix2 x2 0 pwl({{ step_x2_pwl }})
Ix3 x3 0 pwl({{ step_x3_pwl }})
Ibias 0 ibias {{ ibias_na }}n
Vout out 0 1.5
Xdut x1 x2 x3 ibias out vdd 0 harmonic_mean3

.control
tran {{ step_max_step_ns }}n {{ step_stop_us }}u 0 {{ step_max_step_ns }}n
let iout = -i(Vout)
set wr_vecnames
set wr_singlescale
wrdata step.txt iout
.endc
.end
