transfer bench of translinear_divider
{% set vout_v = 1.5 %}
.param i1=30n i2=30n
Vdd vdd 0 {vdd}
Iin1 0 in1 {i1}
Iin2 in2 0 {i2}
Iin3 in3 0 {{ i3_na }}n
Ibias 0 ibias {{ ibias_na }}n
Vout out 0 {{ vout_v }}
Xdut in1 in2 in3 ibias out vdd 0 translinear_divider
{{ tub_diodes }}

.control
{% set levels = points | map(attribute=1) | unique | sort | list %}
{% set low = levels | first %}
{% set high = levels | last %}
{% set steps = 24 %}
echo "i3_na = {{ i3_na }}"
echo "vout_v = {{ vout_v }}"
{% for i2 in levels %}
{% for k in range(steps + 1) %}
{% set i1 = '%.6g' | format(low * (high / low) ** (k / steps)) %}
* POINT {{ i1 }} {{ i2 }}
alterparam i1={{ i1 }}n
alterparam i2={{ i2 }}n
reset
op
let iout_na = -1e9*i(Vout)
echo "i1_na = {{ i1 }}"
echo "i2_na = {{ i2 }}"
echo "iout_na = $&iout_na"
{# a failed op leaves no new plot, so the next read fails instead of reusing this one #}
destroy all
{% endfor %}
{% endfor %}
.endc
.end
