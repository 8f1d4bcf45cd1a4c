mc bench of harmonic_mean3
* Behind the supply low-pass the op of a mismatch sample is not found reliably: at -40 C after extraction source
* stepping failed on most samples and the transient from zero stopped on a time step too small, and on the
* schematic an op could land on a state with no output. The bench therefore powers the block up as the startup
* bench does, vdd, ibias and the inputs ramped together, and steps the inputs through the points in one
* transient. Each point is the mean output over the window that ends its hold. The tub diodes stay out, as in
* the other transient benches: with them the transient stops on a time step too small while the ramp pulls the
* x pins below ground, and in a dc op at tt they move the ratios by 0.016 % at most.
Vdd vdd 0 pwl(0 0 {{ startup_ramp_us }}u {vdd})
Ix1 x1 0 pwl({{ mc_pwl["x1"] }})
Ix2 x2 0 pwl({{ mc_pwl["x2"] }})
Ix3 x3 0 pwl({{ mc_pwl["x3"] }})
Ibias 0 ibias pwl(0 0 {{ startup_ramp_us }}u {{ ibias_na }}n)
Vout out 0 1.5
Xdut x1 x2 x3 ibias out vdd 0 harmonic_mean3

.control
tran 100n {{ mc_ends_us[-1] }}u 0 {{ mc_max_step_ns }}n
{# a transient that stops early divides by zero below, an ngspice error that voids the sample #}
let reached = time[length(time)-1] ge {{ mc_ends_us[-1] }}e-6
{% for name, (x1, x2, x3) in mc_points %}
{% set end = mc_ends_us[loop.index0] %}
* POINT {{ x1 }} {{ x2 }} {{ x3 }}
meas tran iout_{{ name }} avg i(Vout) from={{ end - mc_window_us }}u to={{ end }}u
let point_ratio = -iout_{{ name }}/(3/(1/{{ x1 }}e-9+1/{{ x2 }}e-9+1/{{ x3 }}e-9))/reached
echo "{{ name }} = $&point_ratio"
{% endfor %}
.endc
.end
