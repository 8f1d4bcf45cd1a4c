dc bench of harmonic_mean3
.param x1=30n x2=30n x3=30n
Vdd vdd 0 {vdd}
Ix1 x1 0 {x1}
Ix2 x2 0 {x2}
Ix3 x3 0 {x3}
Ibias 0 ibias {{ ibias_na }}n
Vout out 0 1.5
Xdut x1 x2 x3 ibias out vdd 0 harmonic_mean3
{{ tub_diodes }}

.control
let lowest_x = 100
let highest_ibias = -100
let lowest_tub = 100
{% for x1, x2, x3 in points %}
* POINT {{ x1 }} {{ x2 }} {{ x3 }}
alterparam x1={{ x1 }}n
alterparam x2={{ x2 }}n
alterparam x3={{ x3 }}n
reset
op
let point_error = 100*(-i(Vout)*(1/{{ x1 }}e-9 + 1/{{ x2 }}e-9 + 1/{{ x3 }}e-9)/3 - 1)
echo "error_pct = $&point_error"
{% for pin in ("x1", "x2", "x3") %}
if v({{ pin }}) < const.lowest_x
  let const.lowest_x = v({{ pin }})
end
{% endfor %}
if v(ibias) > const.highest_ibias
  let const.highest_ibias = v(ibias)
end
{# a diode on a misspelt node makes a node of its own, which sits at 0 V #}
{% for node in tub_nodes %}
if v({{ node }}) < const.lowest_tub
  let const.lowest_tub = v({{ node }})
end
{% endfor %}
{# a failed op leaves no new plot, so the next read fails instead of reusing this one #}
destroy all
{% endfor %}
echo "vx_min_v = $&lowest_x"
echo "ibias_v_max = $&highest_ibias"
echo "tub_min_v = $&lowest_tub"
.endc
.end
