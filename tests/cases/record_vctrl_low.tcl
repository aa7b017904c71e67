# Draft record with Vctrl 5 mV below the VCTRL range, which the reader must refuse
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
Vctrl   0.295
