# Draft stage sizes for layout and sign-off of ring_stage
# Sizes only, with no predictions, picked as a mid-range point of the search ranges. Not the output of a sizing run.
kit     ihp-sg13g2
N       5
Wn      1.0e-6
L       0.13e-6
a       2.0
Nswitch 2
Nsource 1.5
Lsource 0.5e-6
ap      3.0
M       4
