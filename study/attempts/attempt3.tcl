# Attempt 3: one knob at a time around Wn 3 um near 1 GHz
# The base is attempt 2's Wn 3 um row at Nsource 0.8, which ran near
# 1 GHz on its extracted stages. Each candidate changes one knob, with
# Nsource moved where the knob would take the ring far from 1 GHz. A
# larger ap widens the diode and the PMOS sources together, which is the
# wide low-overdrive diode at an unchanged PMOS current. The diode factor
# alone makes the PMOS sources carry M/diode times the replica's current.
title {One knob at a time around Wn 3 um near 1 GHz, on extracted stages}
load cells
defaults {kit ihp-sg13g2 N 3 Wn 3.0e-6 L 0.13e-6 a 1.5 Nswitch 3 Nsource 0.8 Lsource 0.5e-6 ap 3.0 M 2 diode 1}
candidates {
    base {}
    m4 {M 4}
    m8 {M 8}
    a12 {a 1.2}
    a10 {a 1.0}
    ap25 {ap 2.5}
    ap4 {ap 4.0}
    ap6 {ap 6.0}
    sw2 {Nswitch 2}
    d15 {diode 1.5}
    d075 {diode 0.75}
    ls04_s07 {Lsource 0.4e-6 Nsource 0.7}
    ls06_s095 {Lsource 0.6e-6 Nsource 0.95}
    w25_s095 {Wn 2.5e-6 Nsource 0.95}
}
