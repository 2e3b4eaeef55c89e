a deck whose include is missing
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include nowhere.sp
.end
