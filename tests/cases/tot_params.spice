* Bench parameters that stand in for build/sizing/ring_timebase.spice in the tot.sp tests
.param vctrl=0.610
