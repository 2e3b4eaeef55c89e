hamix conversion gain at 1 mV
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 rf_amplitude=1.6m
.option klu
.include mixer_setup.sp

* calibration idle, code held at mid-scale
vclock clock_source 0 {vdd}
vreset rst_n 0 pwl(0 0 200n 0 210n {vdd})
vcal_en cal_en 0 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(ifp) v(ifn) v(rfp) v(rfn) v(vrfcm)
tran 40p 1.5u 0 40p
meas tran vrfcm_pp pp v(vrfcm) from=0.5u to=1.5u
let vrfcm_ripple_mv = 1e3 * vrfcm_pp
echo "vrfcm_ripple_mv = $&vrfcm_ripple_mv"
let if = v(ifp) - v(ifn)
let gate = v(rfp) - v(rfn)
wrdata gain.dat if gate
.endc
.end
