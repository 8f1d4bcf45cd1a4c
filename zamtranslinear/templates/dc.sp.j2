dc bench of translinear_divider
.param i1=30n i2=30n
Vdd vdd 0 {vdd}
Iin1 0 in1 {i1}
Iin2 in2 0 {i2}
Iin3 in3 0 {{ i3_na }}n
Ibias 0 ibias {{ ibias_na }}n
Vout out 0 1.5
Xdut in1 in2 in3 ibias out vdd 0 translinear_divider
{{ tub_diodes }}

.control
let lowest_in2 = 100
let lowest_in3 = 100
let lowest_tub = 100
{% for i1, i2 in points %}
* POINT {{ i1 }} {{ i2 }}
alterparam i1={{ i1 }}n
alterparam i2={{ i2 }}n
reset
op
let point_error = 100*(-i(Vout)/({{ i1 }}e-9*{{ i2 }}e-9/{{ i3_na }}e-9) - 1)
echo "error_pct = $&point_error"
if v(in2) < const.lowest_in2
  let const.lowest_in2 = v(in2)
end
if v(in3) < const.lowest_in3
  let const.lowest_in3 = v(in3)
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
echo "vin2_min_v = $&lowest_in2"
echo "vin3_min_v = $&lowest_in3"
echo "tub_min_v = $&lowest_tub"
.endc
.end
