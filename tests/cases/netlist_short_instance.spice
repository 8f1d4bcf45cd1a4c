* an instance with no model

.subckt cell in out vss
XM1_1 w=17.5 l=2
.ends cell
