bias bench of translinear_divider
Vdd vdd 0 {vdd}
Iin1 0 in1 {{ i3_na }}n
Iin2 in2 0 {{ i3_na }}n
Iin3 in3 0 {{ i3_na }}n
Ibias 0 nbias {{ ibias_na }}n
Vbias nbias ibias 0
Vout out 0 1.5
Xdut in1 in2 in3 ibias out vdd 0 translinear_divider
{{ tub_diodes }}

.control
op
let idd = 1e6*(-i(Vdd) + i(Vbias))
echo "idd_ua = $&idd"
.endc
.end
