# Block record with five stages, for the block schematic writer
# Sizes of sizing/ring_timebase.tcl with N 5. Not the output of a sizing run.
kit      ihp-sg13g2
N        5
Wn       3.5e-6
L        0.13e-6
a        1.5
Nswitch  3
Nsource  0.75
Lsource  0.5e-6
ap       3.0
M        4
Vctrl    0.610
