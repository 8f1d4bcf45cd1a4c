mc bench of harmonic_mean3
* Gmin stepping can drive the trial voltage across an xhigh_po body until its voltage term overflows, and
* ngspice logs an error that voids the sample. An op that Newton alone does not reach goes to source
* stepping instead, which converged on every sample tried.
.option gminsteps=0
.param x1=30n x2=30n x3=30n
Vdd vdd 0 {vdd}
Ix1 x1 0 {x1}
Ix2 x2 0 {x2}
Ix3 x3 0 {x3}
Ibias 0 ibias {{ ibias_na }}n
Vout out 0 1.5
Xdut x1 x2 x3 ibias out vdd 0 harmonic_mean3
{{ tub_diodes }}
* From its default guess the op can also land on a state with the quiet rail vq near 1.2 V and the x pins below
* ground, which a ramp of vdd does not reach: fresh seed 1161 at 5 nA read a ratio of -0.52 there, and 1.034
* both from a vdd ramp and with this nodeset. Newton starts from the powered rail instead; the startup bench
* checks that power-up reaches it.
.nodeset v(xdut.vq)=2.2

.control
* Where source stepping fails too, ngspice falls back to a transient from zero, by default 10 us long, which at
* -40 C left samples on states with the output reversed or doubled. A 1 ms transient, about five times the
* start-up time that the startup bench measures, reaches the powered state.
optran 1 0 1 1u 1m 0
{% for name, (x1, x2, x3) in mc_points %}
* POINT {{ x1 }} {{ x2 }} {{ x3 }}
alterparam x1={{ x1 }}n
alterparam x2={{ x2 }}n
alterparam x3={{ x3 }}n
reset
op
let point_ratio = -i(Vout)/(3/(1/{{ x1 }}e-9+1/{{ x2 }}e-9+1/{{ x3 }}e-9))
echo "{{ name }} = $&point_ratio"
{# a failed op leaves no new plot, so the next read fails instead of reusing this one #}
destroy all
{% endfor %}
.endc
.end
