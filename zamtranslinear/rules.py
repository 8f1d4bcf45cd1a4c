"""Drawing rules in um, from the SkyWater SKY130 PDK documentation, periphery rules section.

Where a value is larger than the rule, it is a drawing choice and says so.
"""

# CONTACTS AND VIAS
LICON = 0.17                    # licon.1
DIFF_ENCLOSE_LICON = 0.06       # licon.5c, taken on every side
POLY_ENCLOSE_LICON = 0.08       # licon.8a, taken on every side
LICON_TO_GATE = 0.06            # licon.11 is 0.055, rounded up to the grid pitch we use
POLYCONT_TO_DIFF = 0.19         # licon.14
LI_WIDTH = 0.17                 # li.1
LI_SPACE = 0.17                 # li.3
LI_ENCLOSE_LICON = 0.08         # li.5, one direction
MCON = 0.17                     # ct.1
M1_ENCLOSE_MCON = 0.06          # m1.5, one direction (0.03 the other)
M1_WIDTH = 0.14                 # m1.1
M1_SPACE = 0.14                 # m1.2
VIA1 = 0.26                     # via.1a plus via.4a on both sides, as Magic draws a via1 area
M1_ENCLOSE_VIA1 = 0.05          # via.5a beyond the via.4a already inside the via1 area, with margin
M2_ENCLOSE_VIA1 = 0.05          # m2.5 likewise
M2_WIDTH = 0.14                 # m2.1
M2_SPACE = 0.14                 # m2.2
VIA2 = 0.28                     # via2.1a plus via2.4 on both sides, as Magic draws a via2 area
M2_ENCLOSE_VIA2 = 0.05          # via2.5 beyond the via2.4 inside the via2 area, with margin
M3_ENCLOSE_VIA2 = 0.05          # m3.4 likewise
M3_WIDTH = 0.30                 # m3.1
M3_SPACE = 0.30                 # m3.2
VIA3 = 0.32                     # via3.1 plus via3.4 on both sides, as Magic draws a via3 area
M3_ENCLOSE_VIA3 = 0.05          # via3.5 beyond the via3.4 inside the via3 area, with margin
M4_ENCLOSE_VIA3 = 0.05          # met4.3 likewise
M4_WIDTH = 0.30                 # met4.1
M4_SPACE = 0.30                 # met4.2

# POLY
POLY_SPACE = 0.21               # poly.2
GATE_EXTENSION = 0.13           # poly.8
POLY_TO_DIFF = 0.075            # poly.4

# THICK-OXIDE DIFFUSION AND TAPS
MV_DIFF_WIDTH = 0.29            # difftap.14
MV_DIFF_SPACE = 0.31            # difftap.15a, as Magic's generator draws it
MV_DIFF_TO_TAP = 0.38           # difftap.15b with margin, as Magic's generator draws it
MV_DIFF_TO_NWELL = 0.34         # difftap.23 (N+ diffusion outside n-well)
MV_PTAP_TO_NWELL = 0.13         # difftap.9 with hvi margin is checked by Magic
MV_NWELL_ENCLOSE_NTAP = 0.33    # nwell.5 / hvi
MV_LENGTH_MIN = 0.5             # poly.1b for the 5 V gate

# WELLS
NWELL_WIDTH = 0.84              # nwell.1
NWELL_SPACE = 1.27              # nwell.2a
DNW_WIDTH = 3.0                 # dnwell.2
DNW_SPACE = 6.3                 # dnwell.3
DNW_TO_NWELL = 4.5              # dnwell.5 (n-well on another net)
DNW_RING_OUTSIDE = 0.4          # nwell.5a, n-well ring beyond the deep n-well edge
DNW_RING_INSIDE = 1.03          # nwell.7, n-well ring inside the deep n-well edge
DNW_RING_WIDTH = DNW_RING_OUTSIDE + DNW_RING_INSIDE

# LATCH-UP
LU_TAP_DISTANCE = 15.0          # LU.2, n diffusion to the nearest p+ tap

# DRAWING CHOICES
STRAP_WIDTH = 0.5               # met1 and met2 straps of the signal path
PIN_SIZE = 1.0                  # met3 pin squares in the top cell

# THICK-OXIDE PFET IN ITS OWN N-WELL
MV_NWELL_ENCLOSE_PDIFF = 0.33   # difftap.17
POLYCONT_TO_PDIFF = 0.235       # licon.9 plus psdm.5a, as Magic checks it
MV_NWELL_SPACE = 2.0            # nwell.8, n-well with thick-oxide diffusion to an n-well on another net
