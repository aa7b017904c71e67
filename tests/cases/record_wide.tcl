# Wide stage sizes for layout and sign-off of ring_stage with fingers
# Sizes only, with no predictions. The stage study's starting point, not the output of a sizing run.
kit     ihp-sg13g2
N       3
Wn      3.0e-6
L       0.13e-6
a       1.5
Nswitch 3
Nsource 0.7
Lsource 0.5e-6
ap      3.0
M       2
