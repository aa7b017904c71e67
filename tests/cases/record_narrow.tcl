# Smallest record with an NMOS source of 0.135 um, under the kit minimum width, which the reader must refuse
kit     ihp-sg13g2
N       3
Wn      0.3e-6
L       0.13e-6
a       1.0
Nswitch 1
Nsource 0.45
Lsource 0.13e-6
ap      1.0
M       1
