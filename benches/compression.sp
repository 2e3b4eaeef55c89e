hamix input compression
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
save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.xcore.quadp) v(xdut.xcore.quadn) v(xdut.xcore.tailp) v(xdut.xcore.tailn)
set levels = ( 1 30 60 100 150 220 )
echo $levels > compression_levels.txt
foreach level $levels
  let source_amplitude = 1.6e-3 * $level
  alter @vrf[sin] = [ 0 $&source_amplitude 433.92e6 ]
  tran 40p 1.5u 0 40p
  let if = v(ifp) - v(ifn)
  let gate = v(rfp) - v(rfn)
  wrdata compression_{$level}.dat if gate
  if $level = 30
    let if_low = (v(ifp) + v(ifn) - abs(v(ifp) - v(ifn))) / 2
    let quad_high = (v(xdut.xcore.quadp) + v(xdut.xcore.quadn) + abs(v(xdut.xcore.quadp) - v(xdut.xcore.quadn))) / 2
    let quad_vds = if_low - quad_high
    let pair_vds_p = v(xdut.xcore.quadp) - v(xdut.xcore.tailp)
    let pair_vds_n = v(xdut.xcore.quadn) - v(xdut.xcore.tailn)
    meas tran quad_least min quad_vds from=0.5u to=1.5u
    meas tran pair_p_least min pair_vds_p from=0.5u to=1.5u
    meas tran pair_n_least min pair_vds_n from=0.5u to=1.5u
    let quad_vds_min_mv = 1e3 * quad_least
    let pair_vds_min_mv = 1e3 * (pair_p_least + pair_n_least - abs(pair_p_least - pair_n_least)) / 2
    echo "quad_vds_min_mv = $&quad_vds_min_mv"
    echo "pair_vds_min_mv = $&pair_vds_min_mv"
  end
  destroy all
end
.endc
.end
