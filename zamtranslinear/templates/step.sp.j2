step bench of translinear_divider
Vdd vdd 0 {vdd}
Iin1 0 in1 pwl({{ step_i1_pwl }})
Iin2 in2 0 pwl({{ step_i2_pwl }})
Iin3 in3 0 {{ i3_na }}n
Ibias 0 ibias {{ ibias_na }}n
Vout out 0 1.5
Xdut in1 in2 in3 ibias out vdd 0 translinear_divider

.control
tran {{ step_max_step_ns }}n {{ step_stop_us }}u 0 {{ step_max_step_ns }}n
let iout = -i(Vout)
set wr_vecnames
set wr_singlescale
wrdata step.txt iout
.endc
.end
