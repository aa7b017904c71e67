# Attempt 5: margin on the reach ratio near 1 GHz
# Attempt 3's M 4 point meets every budget with 1.4 % of margin on the
# reach ratio, and attempt 4 showed that a wider inverter buys reach and
# supply flatness for current. This attempt brings Wn 3.25 to 4 um to
# 1 GHz at M 4 and repeats the M 4 point of attempt 3.
title {Wider inverters at M 4 near 1 GHz, extracted node load}
load extracted
defaults {kit ihp-sg13g2 N 3 Wn 3.0e-6 L 0.13e-6 a 1.5 Nswitch 3 Nsource 1.0 Lsource 0.5e-6 ap 3.0 M 4 diode 1}
candidates {
    m4_again {}
    w325_s096 {Wn 3.25e-6 Nsource 0.96}
    w35_s092 {Wn 3.5e-6 Nsource 0.92}
    w35_s094 {Wn 3.5e-6 Nsource 0.94}
    w35_d12_s097 {Wn 3.5e-6 diode 1.2 Nsource 0.97}
    w4_a12_s085 {Wn 4.0e-6 a 1.2 Nsource 0.85}
}
