psr bench of translinear_divider
Vdd vdd 0 sin({vdd} {{ psr_amplitude_v }} {{ psr_frequency_mhz }}meg)
Iin1 0 in1 {{ i3_na }}n
Iin2 in2 0 {{ i3_na }}n
Iin3 in3 0 {{ i3_na }}n
Ibias 0 ibias {{ ibias_na }}n
Vout out 0 1.5
Xdut in1 in2 in3 ibias out vdd 0 translinear_divider

.control
tran {{ psr_step_ns }}n {{ psr_stop_us }}u 0 {{ psr_step_ns }}n
let iout = -i(Vout)
set wr_vecnames
set wr_singlescale
{# ngspice's meas returns 0 for a window past the data, so zamtranslinear.measure reads the waveform instead #}
wrdata psr.txt iout
.endc
.end
