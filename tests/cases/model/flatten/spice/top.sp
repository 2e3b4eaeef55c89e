.include hamix_core.sp
.include hamix_bias.sp
.model logic d_cosim simulation="$ROOT/build/cosim/logic.so"
.subckt top VDD VSS
xcore VDD VSS hamix_core
.ends top
