* Bench parameters that stand in for build/sizing/ring_timebase.spice in the supply.sp tests
.param vctrl=0.610
