compliance bench of translinear_divider
{% set compliance_points = [(30, 30), (100, 100), (5, 5)] %}
{% set sweep_start_v = 0.5 %}
{% set sweep_step_v = 0.01 %}
{% set reference_below_vdd_v = 0.3 %}
{% set band = 0.01 %}
.param i1=30n i2=30n
Vdd vdd 0 {vdd}
Iin1 0 in1 {i1}
Iin2 in2 0 {i2}
Iin3 in3 0 {{ i3_na }}n
Ibias 0 ibias {{ ibias_na }}n
Vout out 0 {vdd}
Xdut in1 in2 in3 ibias out vdd 0 translinear_divider
{{ tub_diodes }}

.control
let worst = 0
let voids = 0
{% for i1, i2 in compliance_points %}
* POINT {{ i1 }} {{ i2 }}
alterparam i1={{ i1 }}n
alterparam i2={{ i2 }}n
reset
op
let supply = v(vdd)
set sweep_stop = $&supply
destroy all
dc Vout {{ sweep_start_v }} $sweep_stop {{ sweep_step_v }}
let vout = v(out)
let iout = -i(Vout)
let count = length(vout)

* reference point
let reference = -1
let index = 0
while index < count
  if vout[index] < $sweep_stop - {{ reference_below_vdd_v }} + {{ sweep_step_v / 2 }}
    let reference = index
  end
  let index = index + 1
end
let iref = 0
if reference > 0
  let iref = iout[reference]
end

* walk down while inside the band
let lowest = reference
let index = reference - 1
while index >= 0
  if abs(iout[index] - iref) > {{ band }}*abs(iref)
    break
  end
  let lowest = index
  let index = index - 1
end

{# a sweep that leaves the band right below its reference, or a dead output, prints no figure #}
if iref < 0.5*{{ i1 }}e-9*{{ i2 }}e-9/{{ i3_na }}e-9
  let lowest = reference
end
if lowest >= reference
  let const.voids = const.voids + 1
  echo "compliance void at {{ i1 }}/{{ i2 }} nA: no point below vdd - {{ reference_below_vdd_v }} V within the band, or under half the ideal current there"
else
  let point_min = vout[lowest]
  echo "compliance at {{ i1 }}/{{ i2 }} nA: $&point_min V, reference $&iref A"
  if point_min > const.worst
    let const.worst = point_min
  end
end
destroy all
{% endfor %}
if voids = 0
  echo "vout_min_v = $&worst"
end
.endc
.end
