mc bench of harmonic_mean3
.param x=30n
Vdd vdd 0 {vdd}
Ix1 x1 0 {x}
Ix2 x2 0 {x}
Ix3 x3 0 {x}
Ibias 0 ibias {{ ibias_na }}n
Vout out 0 1.5
Xdut x1 x2 x3 ibias out vdd 0 harmonic_mean3
{{ tub_diodes }}

.control
{% for name, x in mc_points %}
* POINT {{ x }}
alterparam x={{ x }}n
reset
op
let point_ratio = -i(Vout)/{{ x }}e-9
echo "{{ name }} = $&point_ratio"
{# a failed op leaves no new plot, so the next read fails instead of reusing this one #}
destroy all
{% endfor %}
.endc
.end
