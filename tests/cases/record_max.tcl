# Largest sizes the search may choose, for layout and sign-off of ring_stage
# Sizes only, with no predictions. The range of a is not fixed yet, and 4 is used.
kit     ihp-sg13g2
N       9
Wn      2.0e-6
L       0.13e-6
a       4.0
Nswitch 4
Nsource 4
Lsource 2.0e-6
ap      4.0
M       8
