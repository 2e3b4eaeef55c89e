hamix power-up calibration
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 rf_amplitude=0 ifa_en=0
.option klu
.include mixer_setup.sp

* 4 MHz clock and the enable once the lo runs
vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
vcal_en cal_en_source 0 pwl(0 0 0.35u 0 0.352u {vdd})
rcal_en cal_en_source cal_en 1k

.control
set num_threads=1
save v(ifp) v(ifn) v(cal_en) v(cal_done) v(cal_sat) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd) i(vdd)
tran 60p 4.6u 0 60p
let if = v(ifp) - v(ifn)
meas tran offset_before avg if from=0.2u to=0.35u
meas tran enable_time when v(cal_en)=0.9 rise=1
meas tran done_time when v(cal_done)=0.9 rise=1
meas tran offset_after avg if from=4.2u to=4.6u
meas tran supply_current avg i(vdd) from=4.2u to=4.6u
meas tran supply_voltage avg v(vdd) from=4.2u to=4.6u
let code = 32*(v(trim5) gt 0.9) + 16*(v(trim4) gt 0.9) + 8*(v(trim3) gt 0.9) + 4*(v(trim2) gt 0.9) + 2*(v(trim1) gt 0.9) + (v(trim0) gt 0.9)
meas tran trim_code find code at=4.4u
meas tran cal_sat_level find v(cal_sat) at=4.4u
echo "trim_code = $&trim_code"
let cal_sat = cal_sat_level gt 0.9
echo "cal_sat = $&cal_sat"
let offset_before_mv = 1e3 * abs(offset_before)
let offset_after_mv = 1e3 * abs(offset_after)
let cal_time_us = 1e6 * (done_time - enable_time)
let power_uw = -1e6 * supply_voltage * supply_current
let offset_before_signed_mv = 1e3 * offset_before
let offset_after_signed_mv = 1e3 * offset_after
echo "offset_before_mv = $&offset_before_mv"
echo "offset_after_mv = $&offset_after_mv"
echo "offset_before_signed_mv = $&offset_before_signed_mv"
echo "offset_after_signed_mv = $&offset_after_signed_mv"
echo "cal_time_us = $&cal_time_us"
echo "power_uw = $&power_uw"

* trajectory for the datasheet
set wr_vecnames
set wr_singlescale
wrdata cal.dat if code v(cal_en) v(cal_done)
.endc
.end
