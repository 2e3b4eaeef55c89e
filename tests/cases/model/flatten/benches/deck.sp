a deck to flatten
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 level=2m ifa_en=0
.param vdd=1.8
.include setup.sp
.control
echo "$ROOT"
.endc
.end
