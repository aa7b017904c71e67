# Attempt 5: M 4 near 1 GHz with the wider inverters
# Attempts 2 and 3 put Wn 3.5 um ahead at equal frequency, M 4 halved the
# bias current for about one point of supply change, and a 0.4 um source
# gave a flatter supply response than 0.5 um at the same frequency. This
# attempt brings those together at M 4 and moves Nsource to 1 GHz.
title {M 4 near 1 GHz with Wn 3 to 4 um and Lsource 0.4 or 0.5 um, on extracted stages}
load cells
defaults {kit ihp-sg13g2 N 3 Wn 3.5e-6 L 0.13e-6 a 1.5 Nswitch 3 Nsource 0.75 Lsource 0.5e-6 ap 3.0 M 4 diode 1}
candidates {
    w35_s075 {}
    w35_s073 {Nsource 0.73}
    w35_ls04_s066 {Lsource 0.4e-6 Nsource 0.66}
    w3_s078 {Wn 3.0e-6 Nsource 0.78}
    w4_a12_s068 {Wn 4.0e-6 a 1.2 Nsource 0.68}
}
