headroom bench of harmonic_mean3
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
{# MC4 of each reciprocal core is a stack from node c4 down to its d4, and M4 below it runs from d4 to the core's lift #}
let lowest_mc4 = 100
let lowest_m4 = 100
let reads = 0
{% for x1, x2, x3 in points %}
* POINT {{ x1 }} {{ x2 }} {{ x3 }}
alterparam x1={{ x1 }}n
alterparam x2={{ x2 }}n
alterparam x3={{ x3 }}n
reset
op
{% for core in cores %}
let mc4_now = v(xdut.c4) - v(xdut.{{ core }}.d4)
let m4_now = v(xdut.{{ core }}.d4) - v(xdut.{{ core }}.vl)
if mc4_now < const.lowest_mc4
  let const.lowest_mc4 = mc4_now
end
if m4_now < const.lowest_m4
  let const.lowest_m4 = m4_now
end
{# a node that is not in the netlist leaves the differences unset, so this count falls short #}
if mc4_now > -100 and m4_now > -100
  let const.reads = const.reads + 1
end
unlet mc4_now m4_now
{% endfor %}
{# a failed op leaves no new plot, so the next read fails instead of reusing this one #}
destroy all
{% endfor %}
{# every point and core must have been read, or the figures are -1 V and fail their rows #}
if reads < {{ points | length * cores | length }}
  let lowest_mc4 = -1
  let lowest_m4 = -1
end
echo "headroom_reads = $&reads"
echo "mc4_vds_min_v = $&lowest_mc4"
echo "m4_vds_min_v = $&lowest_m4"
.endc
.end
