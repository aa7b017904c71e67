# Attempt 1: the plan's scratch trials again
# Every row of the trial table in the plan's section "Stage topology against
# the supply row", on the study deck with 2 fF on every node as the trials
# had. The plan's figures are given so that the run also measures at the
# plan's null voltage, where frequency, supply change and current compare
# like for like.
title {The plan's scratch trials with the project's driver}
load fixed
c_node 2e-15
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
plan {
    w3_s055 {vctrl 0.631 f_ghz 0.70 supply_pct +4.1 current_ua 104 reach_80 1.45}
    w3_s07 {vctrl 0.644 f_ghz 0.97 supply_pct +10.4 current_ua 139 reach_80 1.25}
    w3_s08 {vctrl 0.650 f_ghz 1.14 supply_pct +14.9 current_ua 162 reach_80 1.16}
    w35_s075 {vctrl 0.636 f_ghz 1.05 supply_pct +11.6 current_ua 166 reach_80 1.25}
    w4_s06 {vctrl 0.627 f_ghz 0.91 supply_pct +6.9 current_ua 148 reach_80 1.34}
    w4_s07 {vctrl 0.636 f_ghz 1.11 supply_pct +12.9 current_ua 178 reach_80 1.22}
    w2_s09 {vctrl 0.600 f_ghz 0.95 supply_pct +11.2 current_ua 101 reach_80 1.36}
}
