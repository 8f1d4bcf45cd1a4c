supply bench of translinear_divider
Vdd vdd 0 {vdd}
Iin1 0 in1 {{ i3_na }}n
Iin2 in2 0 {{ i3_na }}n
Iin3 in3 0 {{ i3_na }}n
Ibias 0 ibias {{ ibias_na }}n
Vout out 0 1.5
Xdut in1 in2 in3 ibias out vdd 0 translinear_divider
{{ tub_diodes }}

.control
dc Vdd {{ supply_start_v }} {{ supply_stop_v }} {{ supply_step_v }}
let iout = -i(Vout)
set wr_vecnames
set wr_singlescale
wrdata supply.txt iout
.endc
.end
