hamix conversion gain at 1 mV
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 rf_amplitude=1.6m ifa_en=0
.option klu
.include mixer_setup.sp

* calibration idle, code held at mid-scale
vclock clock_source 0 {vdd}
vcal_en cal_en 0 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(ifp) v(ifn) v(rfp) v(rfn) v(vrfcm) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 40p 1.5u 0 40p
meas tran vrfcm_pp pp v(vrfcm) from=0.5u to=1.5u
let vrfcm_ripple_mv = 1e3 * vrfcm_pp
echo "vrfcm_ripple_mv = $&vrfcm_ripple_mv"
let if = v(ifp) - v(ifn)
let gate = v(rfp) - v(rfn)
wrdata gain.dat if gate

* code and dc level that the record ran at
let code = 32*(v(trim5) gt 0.9) + 16*(v(trim4) gt 0.9) + 8*(v(trim3) gt 0.9) + 4*(v(trim2) gt 0.9) + 2*(v(trim1) gt 0.9) + (v(trim0) gt 0.9)
let if_common = (v(ifp) + v(ifn)) / 2
meas tran trim_code find code at=1.0u
meas tran code_low min code from=0.5u to=1.5u
meas tran code_high max code from=0.5u to=1.5u
meas tran if_dc avg if from=0.5u to=1.5u
meas tran if_common_dc avg if_common from=0.5u to=1.5u
let trim_code_changes = code_high - code_low
let if_dc_mv = 1e3 * if_dc
echo "trim_code = $&trim_code"
echo "trim_code_changes = $&trim_code_changes"
echo "if_dc_mv = $&if_dc_mv"
echo "if_common_v = $&if_common_dc"
.endc
.end
