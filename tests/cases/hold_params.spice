* Bench parameters that stand in for build/sizing/ring_timebase.spice in the hold.sp tests
.param vctrl=0.610
