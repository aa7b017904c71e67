# Attempt 2: the plan's trials on extracted stages
# The rows of attempt 1 again, each stage drawn parked low and parked high,
# extracted, and placed in the ring in place of its schematic. The return
# wire of the row is a capacitor on the last node, estimated from the row's
# length and the extracted tracks' capacitance per um.
title {The plan's trials on their extracted stages with the return wire}
load cells
defaults {kit ihp-sg13g2 N 3 L 0.13e-6 Lsource 0.5e-6 ap 3.0 M 2 Nswitch 3}
candidates {
    w3_s055 {Wn 3.0e-6 a 1.5 Nsource 0.55}
    w3_s07 {Wn 3.0e-6 a 1.5 Nsource 0.7}
    w3_s08 {Wn 3.0e-6 a 1.5 Nsource 0.8}
    w35_s075 {Wn 3.5e-6 a 1.5 Nsource 0.75}
    w4_s06 {Wn 4.0e-6 a 1.2 Nsource 0.6}
    w4_s07 {Wn 4.0e-6 a 1.2 Nsource 0.7}
    w2_s09 {Wn 2.0e-6 a 1.5 Nsource 0.9}
}
