# Smallest sizes the search may choose, for layout and sign-off of ring_stage
# Sizes only, with no predictions. The range of a is not fixed yet, and 1 is used.
kit     ihp-sg13g2
N       3
Wn      0.3e-6
L       0.13e-6
a       1.0
Nswitch 1
Nsource 0.5
Lsource 0.13e-6
ap      1.0
M       1
