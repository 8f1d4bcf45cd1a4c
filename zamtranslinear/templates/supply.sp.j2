supply bench of translinear_divider
{% set count = supply_levels | length %}
{% set hold = stair_hold_us %}
* From the op at the corner's vdd, vdd falls to the first level by hold/10 and climbs a staircase in a transient,
* level k from k*hold + hold/10 and read at (k + 1)*hold, so that the output follows the powered state. A dc sweep
* of vdd jumped after its first point on the schematic at tt to a state with no output.
Vdd vdd 0 PWL(0 {vdd} {{ hold / 10 }}u {{ supply_start_v }}{{ staircase(supply_levels) }})
Iin1 0 in1 {{ i3_na }}n
Iin2 in2 0 {{ i3_na }}n
Iin3 in3 0 {{ i3_na }}n
Ibias 0 ibias {{ ibias_na }}n
Vout out 0 1.5
Xdut in1 in2 in3 ibias out vdd 0 translinear_divider
{{ tub_diodes }}

.control
tran {{ hold }}u {{ count * hold }}u 0 2u
linearize
let iout = -i(Vout)
let vdd_v = v(vdd)
set wr_vecnames
set wr_singlescale
wrdata supply.txt vdd_v iout
.endc
.end
