compliance bench of harmonic_mean3
{% set sweep_start_v = 0.5 %}
{% set ramp_ms = 1000 %}
{% set ramp_points = 1000 %}
{% set reference_below_vdd_v = 0.3 %}
{% set band = 0.01 %}
.param x=30n
Vdd vdd 0 {vdd}
Ix1 x1 0 {x}
Ix2 x2 0 {x}
Ix3 x3 0 {x}
Ibias 0 ibias {{ ibias_na }}n
* The output ramps slowly in a transient instead of a dc sweep, as in the divider's compliance bench. A dc sweep
* of out can fail between points at the lifts' high-impedance feed nodes and fall back on a false solution, and a
* fast ramp adds the displacement current of slow inner nodes to Iout.
Vout out 0 pwl(0 {{ sweep_start_v }} {{ ramp_ms }}m {vdd})
Xdut x1 x2 x3 ibias out vdd 0 harmonic_mean3
{{ tub_diodes }}

.control
let worst = 0
let voids = 0
{% for x in compliance_points %}
* POINT {{ x }}
alterparam x={{ x }}n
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
if iref < 0.5*{{ x }}e-9
  let lowest = reference
end
if lowest >= reference
  let const.voids = const.voids + 1
  echo "compliance void at {{ x }} nA: no point below vdd - {{ reference_below_vdd_v }} V within the band, or under half the ideal current there"
else
  let point_min = vout[lowest]
  echo "compliance at {{ x }} nA: $&point_min V, reference $&iref A"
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
