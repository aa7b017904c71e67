* Bench parameters that stand in for build/sizing/ring_timebase.spice in the tempco.sp tests
.param vctrl=0.610
