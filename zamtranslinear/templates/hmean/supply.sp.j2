supply bench of harmonic_mean3
Vdd vdd 0 {vdd}
Ix1 x1 0 {{ input_na }}n
Ix2 x2 0 {{ input_na }}n
Ix3 x3 0 {{ input_na }}n
Ibias 0 ibias {{ ibias_na }}n
Vout out 0 1.5
Xdut x1 x2 x3 ibias out vdd 0 harmonic_mean3
{{ tub_diodes }}

.control
dc Vdd {{ supply_start_v }} {{ supply_stop_v }} {{ supply_step_v }}
let iout = -i(Vout)
set wr_vecnames
set wr_singlescale
wrdata supply.txt iout
.endc
.end
