transfer bench of harmonic_mean3
{% set vout_v = 1.5 %}
{% set steps = 24 %}
.param x1=30n x23=30n
Vdd vdd 0 {vdd}
Ix1 x1 0 {x1}
Ix2 x2 0 {x23}
Ix3 x3 0 {x23}
Ibias 0 ibias {{ ibias_na }}n
Vout out 0 {{ vout_v }}
Xdut x1 x2 x3 ibias out vdd 0 harmonic_mean3
{{ tub_diodes }}

.control
{% set levels = points | map(attribute=1) | unique | sort | list %}
{% set low = levels | first %}
{% set high = levels | last %}
echo "ibias_na = {{ ibias_na }}"
echo "vout_v = {{ vout_v }}"
{# the levels join the log grid, so that the curves pass through the dc bench's points #}
{% set sweep = [] %}
{% for k in range(steps + 1) %}
{% set _ = sweep.append(low * (high / low) ** (k / steps)) %}
{% endfor %}
{% for level in levels if level not in sweep %}
{% set _ = sweep.append(level) %}
{% endfor %}
{% for x23 in levels %}
{% for value in sweep | sort %}
{% set x1 = '%.6g' | format(value) %}
* POINT {{ x1 }} {{ x23 }} {{ x23 }}
alterparam x1={{ x1 }}n
alterparam x23={{ x23 }}n
reset
op
let h_na = -1e9*i(Vout)
echo "x1_na = {{ x1 }}"
echo "x23_na = {{ x23 }}"
echo "h_na = $&h_na"
{# a failed op leaves no new plot, so the next read fails instead of reusing this one #}
destroy all
{% endfor %}
{% endfor %}
.endc
.end
