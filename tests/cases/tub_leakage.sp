one deep n-well tub at 85 C and 0.3 V reverse, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 85
Vtub tub 0 0.3
Xtub1 0 tub sky130_fd_pr__model__parasitic__diode_ps2dn area=441.8 perim=85.6

.control
op
let leakage = -i(Vtub)
echo "leakage_a = $&leakage"
.endc
.end
