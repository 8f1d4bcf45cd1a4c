transfer bench of translinear_divider
{% set vout_v = 1.5 %}
.param i2=30n
Vdd vdd 0 {vdd}
Ibias 0 ibias {{ ibias_na }}n
Vout out 0 {{ vout_v }}
Xdut in1 in2 in3 ibias out vdd 0 translinear_divider
{{ tub_diodes }}

* INPUT FEEDS
* Each input comes through a cascoded mirror, as a user's source would, so a pin cannot be pulled past the rail
* that feeds it. in3 sits as low as 0.36 V, so the NMOS cascode gates are held only 0.25 V above the diode's gate,
* which leaves the mirror devices about 0.17 V. in1 leaves the PMOS side more room, and its cascode gate sits 0.4 V
* below. Each output device then has the drain voltage of its reference.
* The ammeters Vf1 to Vf3 read the current that reaches the pin.
{% set levels = points | map(attribute=1) | unique | sort | list %}
{% set count = transfer_i1_na | length %}
{% set hold = stair_hold_us %}
{#- I1 climbs a staircase: level k from k*hold + hold/10 us, read at (k + 1)*hold us, 180 us after its edge #}
Iref1 pa 0 PWL(0 {{ '%.6g' | format(transfer_i1_na | first) }}n{{ staircase(transfer_i1_na, 'n') }})
Bcas1 pb 0 V=v(pa)-0.4
XMP1R pr pa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10
XMP1C pa pb pr vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10
XMP1O po pa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10
XMP1K f1 pb po vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10
Vf1 f1 in1 0
{% for pin, value in (("2", "{i2}"), ("3", i3_na ~ "n")) %}
Iref{{ pin }} 0 na{{ pin }} {{ value }}
Bcas{{ pin }} nb{{ pin }} 0 V=v(na{{ pin }})+0.25
XMN{{ pin }}R nr{{ pin }} na{{ pin }} 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
XMN{{ pin }}C na{{ pin }} nb{{ pin }} nr{{ pin }} 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
XMN{{ pin }}O no{{ pin }} na{{ pin }} 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
XMN{{ pin }}K f{{ pin }} nb{{ pin }} no{{ pin }} 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
Vf{{ pin }} in{{ pin }} f{{ pin }} 0
{% endfor %}

.control
echo "i3_na = {{ i3_na }}"
echo "vout_v = {{ vout_v }}"
{# one staircase of I1 for each I2 in a transient, which follows the powered state from the op at the lowest
    I1. A dc sweep of I1 left it at tt: where Newton missed a step, dynamic gmin stepping landed on a state with in1,
    ib and vl a volt below ground and no output, which the netlist allows since it holds no junction of those nodes
    to the substrate (the divider's note, Results after extraction). #}
{% for i2 in levels %}
* CURVE {{ i2 }}
alterparam i2={{ i2 }}n
reset
tran {{ hold }}u {{ count * hold }}u 0 2u
linearize
let out_na = -1e9*i(Vout)
let fed1 = i(Vf1)
let fed2 = i(Vf2)
let fed3 = i(Vf3)
let pin1 = v(in1)
let pin2 = v(in2)
let pin3 = v(in3)
{% for k in range(count) %}
{% set i1 = '%.6g' | format(transfer_i1_na[k]) %}
* POINT {{ i1 }} {{ i2 }}
let point_out = out_na[{{ k + 1 }}]
let lowest_pin = pin1[{{ k + 1 }}]
if pin2[{{ k + 1 }}] < lowest_pin
  let lowest_pin = pin2[{{ k + 1 }}]
end
if pin3[{{ k + 1 }}] < lowest_pin
  let lowest_pin = pin3[{{ k + 1 }}]
end
let feed_worst = abs(fed1[{{ k + 1 }}]/{{ i1 }}e-9 - 1)
if abs(fed2[{{ k + 1 }}]/{{ i2 }}e-9 - 1) > feed_worst
  let feed_worst = abs(fed2[{{ k + 1 }}]/{{ i2 }}e-9 - 1)
end
if abs(fed3[{{ k + 1 }}]/{{ i3_na }}e-9 - 1) > feed_worst
  let feed_worst = abs(fed3[{{ k + 1 }}]/{{ i3_na }}e-9 - 1)
end
let feed_worst = 100*feed_worst
echo "i1_na = {{ i1 }}"
echo "i2_na = {{ i2 }}"
echo "iout_na = $&point_out"
echo "vpin_min_v = $&lowest_pin"
echo "feed_error_pct = $&feed_worst"
{% endfor %}
{# a failed sweep leaves no new plot, so the next read fails instead of reusing this one #}
destroy all
{% endfor %}
.endc
.end
