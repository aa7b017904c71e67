* Bench parameters that stand in for build/sizing/ring_timebase.spice in the freq.sp tests
.param vctrl=0.610
