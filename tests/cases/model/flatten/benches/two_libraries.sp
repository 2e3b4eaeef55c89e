a deck with two kit calls
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.end
