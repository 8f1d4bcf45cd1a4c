psr bench of translinear_divider
Vdd vdd 0 sin({vdd} {{ psr_amplitude_v }} {{ psr_frequency_mhz }}meg)
Iin1 0 in1 {{ i3_na }}n
Iin2 in2 0 {{ i3_na }}n
Iin3 in3 0 {{ i3_na }}n
Ibias 0 ibias {{ ibias_na }}n
Vout out 0 1.5
Xdut in1 in2 in3 ibias out vdd 0 translinear_divider

.control
set wr_vecnames
set wr_singlescale
{# One transient for each point of the input range, each from its own operating point. ngspice's meas returns 0
   for a window past the data, so zamtranslinear.measure reads the waveforms instead. #}
{% for label, levels in psr_points %}
alter @Iin1[dc] = {{ levels.i1 }}n
alter @Iin2[dc] = {{ levels.i2 }}n
tran {{ psr_step_ns }}n {{ psr_stop_us }}u 0 {{ psr_step_ns }}n
let iout = -i(Vout)
wrdata psr_{{ label }}.txt iout
{% endfor %}
.endc
.end
