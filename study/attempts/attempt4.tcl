# Attempt 4: N of 5 and a folded row
# Five stages at Wn 2 and 1.5 um, with Nsource chosen to bracket 1 GHz,
# against the three-stage base of attempt 3 at M 4. The folded row keeps
# the base but takes the return wire over one cell instead of three.
title {N of 5, and a folded row, on extracted stages}
load cells
defaults {kit ihp-sg13g2 N 3 Wn 3.0e-6 L 0.13e-6 a 1.5 Nswitch 3 Nsource 0.8 Lsource 0.5e-6 ap 3.0 M 4 diode 1}
candidates {
    m4_fold {return_cells 1}
    n5_w2_s13 {N 5 Wn 2.0e-6 Nsource 1.3}
    n5_w2_s16 {N 5 Wn 2.0e-6 Nsource 1.6}
    n5_w15_s16 {N 5 Wn 1.5e-6 Nsource 1.6}
    n5_w15_s20 {N 5 Wn 1.5e-6 Nsource 2.0}
}
