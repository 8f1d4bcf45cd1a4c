compliance bench of translinear_divider
{% set compliance_points = [(30, 30), (100, 100), (5, 5)] %}
{% set sweep_start_v = 0.5 %}
{% set ramp_ms = 1000 %}
{% set ramp_points = 1000 %}
{% set reference_below_vdd_v = 0.3 %}
{% set band = 0.01 %}
.param i1=30n i2=30n
Vdd vdd 0 {vdd}
Iin1 0 in1 {i1}
Iin2 in2 0 {i2}
Iin3 in3 0 {{ i3_na }}n
Ibias 0 ibias {{ ibias_na }}n
* The output ramps slowly in a transient instead of a dc sweep. With the lift's feed node ib at a very high
* impedance, Newton fails between dc sweep points and its gmin fallback can land on a solution with in1 at
* kilovolts. The ramp takes 1 s because slow inner nodes draw a displacement current that a fast ramp adds
* to Iout: at tt the 5/5 nA point reads 0.652, 0.722, 0.742 and 0.744 V with ramps of 20, 80, 320 and 1000 ms,
* against 0.75 V from a dc sweep in 10 mV steps where that sweep converges.
Vout out 0 pwl(0 {{ sweep_start_v }} {{ ramp_ms }}m {vdd})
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
tran {{ ramp_ms * 1000 / ramp_points }}u {{ ramp_ms }}m 0 {{ ramp_ms * 1000 / ramp_points }}u
let resolution = ($sweep_stop - {{ sweep_start_v }})/{{ ramp_points }}
let vout = v(out)
let iout = -i(Vout)
let count = length(vout)

* reference point
let reference = -1
let index = 0
while index < count
  if vout[index] < $sweep_stop - {{ reference_below_vdd_v }} + resolution/2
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
