transfer bench of harmonic_mean3
{% set vout_v = 1.5 %}
{% set steps = 24 %}
{% set offset_v = 0.35 %}
.param x1=30n x23=30n
Vdd vdd 0 {vdd}
Ibias 0 ibias {{ ibias_na }}n
Vout out 0 {{ vout_v }}
Xdut x1 x2 x3 ibias out vdd 0 harmonic_mean3
{{ tub_diodes }}

* INPUT FEEDS
* Each x pin gives its current to a cascoded NMOS mirror, as a user's sink would, so a pin cannot be pulled
* below vss. The x pins sit no lower than 0.52 V over the dc bench's corners (ff_hot), so the cascode gates are
* held {{ offset_v }} V above the diode's gate. That gives the mirror devices about 0.25 V and still leaves the
* output cascode 0.27 V at that lowest pin. Each output device then has the drain voltage of its reference.
* The ammeters Vf1 to Vf3 read the current that leaves the pin.
{% for pin, value in (("1", "{x1}"), ("2", "{x23}"), ("3", "{x23}")) %}
Iref{{ pin }} 0 na{{ pin }} {{ value }}
Bcas{{ pin }} nb{{ pin }} 0 V=v(na{{ pin }})+{{ offset_v }}
XMN{{ pin }}R nr{{ pin }} na{{ pin }} 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
XMN{{ pin }}C na{{ pin }} nb{{ pin }} nr{{ pin }} 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
XMN{{ pin }}O no{{ pin }} na{{ pin }} 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
XMN{{ pin }}K f{{ pin }} nb{{ pin }} no{{ pin }} 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
Vf{{ pin }} x{{ pin }} f{{ pin }} 0
{% endfor %}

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
let lowest_pin = v(x1)
if v(x2) < lowest_pin
  let lowest_pin = v(x2)
end
if v(x3) < lowest_pin
  let lowest_pin = v(x3)
end
let feed_worst = abs(i(Vf1)/{{ x1 }}e-9 - 1)
if abs(i(Vf2)/{{ x23 }}e-9 - 1) > feed_worst
  let feed_worst = abs(i(Vf2)/{{ x23 }}e-9 - 1)
end
if abs(i(Vf3)/{{ x23 }}e-9 - 1) > feed_worst
  let feed_worst = abs(i(Vf3)/{{ x23 }}e-9 - 1)
end
let feed_worst = 100*feed_worst
echo "x1_na = {{ x1 }}"
echo "x23_na = {{ x23 }}"
echo "h_na = $&h_na"
echo "vpin_min_v = $&lowest_pin"
echo "feed_error_pct = $&feed_worst"
{# a failed op leaves no new plot, so the next read fails instead of reusing this one #}
destroy all
{% endfor %}
{% endfor %}
.endc
.end
