.include ../spice/top.sp
vsupply supply 0 {vdd}
