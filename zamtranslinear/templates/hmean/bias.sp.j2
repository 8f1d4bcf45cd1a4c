bias bench of harmonic_mean3
Vdd vdd 0 {vdd}
Ix1 x1 0 {{ input_na }}n
Ix2 x2 0 {{ input_na }}n
Ix3 x3 0 {{ input_na }}n
Ibias 0 nbias {{ ibias_na }}n
Vbias nbias ibias 0
Vout out 0 1.5
Xdut x1 x2 x3 ibias out vdd 0 harmonic_mean3
{{ tub_diodes }}

.control
op
let idd = 1e6*(-i(Vdd) + i(Vbias))
echo "idd_ua = $&idd"
.endc
.end
