psr bench of harmonic_mean3
Vdd vdd 0 sin({vdd} {{ psr_amplitude_v }} {{ psr_frequency_mhz }}meg)
Ix1 x1 0 {{ input_na }}n
Ix2 x2 0 {{ input_na }}n
Ix3 x3 0 {{ input_na }}n
Ibias 0 ibias {{ ibias_na }}n
Vout out 0 1.5
Xdut x1 x2 x3 ibias out vdd 0 harmonic_mean3

.control
set wr_vecnames
set wr_singlescale
{# One transient for each point of the input range, each from its own operating point. ngspice's meas returns 0
   for a window past the data, so zamtranslinear.measure reads the waveforms instead. #}
{% for label, levels in psr_points %}
alter @Ix1[dc] = {{ levels.x1 }}n
alter @Ix2[dc] = {{ levels.x2 }}n
alter @Ix3[dc] = {{ levels.x3 }}n
tran {{ psr_step_ns }}n {{ psr_stop_us }}u 0 {{ psr_step_ns }}n
let iout = -i(Vout)
let vq = v(xdut.vq)
let cb = v(ibias)
wrdata psr_{{ label }}.txt iout vq cb
{% endfor %}
.endc
.end
