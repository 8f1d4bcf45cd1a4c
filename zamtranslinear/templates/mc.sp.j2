mc bench of translinear_divider
* Gmin stepping can drive the trial voltage across an xhigh_po body until its voltage term overflows, and
* ngspice logs an error that voids the sample. An op that Newton alone does not reach goes to source
* stepping instead, which converged on every sample tried.
.option gminsteps=0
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
{% for name, i1, i2 in mc_points %}
* POINT {{ i1 }} {{ i2 }}
alterparam i1={{ i1 }}n
alterparam i2={{ i2 }}n
reset
op
let point_ratio = -i(Vout)/({{ i1 }}e-9*{{ i2 }}e-9/{{ i3_na }}e-9)
echo "{{ name }} = $&point_ratio"
{# a failed op leaves no new plot, so the next read fails instead of reusing this one #}
destroy all
{% endfor %}
.endc
.end
