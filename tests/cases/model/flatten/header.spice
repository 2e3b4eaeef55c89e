* tt ifa_en=1.0
.param MC_MM_SWITCH=0
.temp 27
.param vdd=1.8
.param ifa_en=1.0
