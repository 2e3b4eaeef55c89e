hamix input compression
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 rf_amplitude=1.6m second_amplitude=0 ifa_en=0
.option klu
.include mixer_setup.sp

* calibration idle, code held at mid-scale
vclock clock_source 0 {vdd}
vcal_en cal_en 0 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(ifa_en) v(vdd) v(ifp) v(ifn) v(ifap) v(ifan) v(rfp) v(rfn) v(xdut.xcore.quadp) v(xdut.xcore.quadn) v(xdut.xcore.tailp) v(xdut.xcore.tailn)

* the amplifier mode adds levels where the cascade compresses
op
let amplifier_mode = v(ifa_en) gt 0.5 * v(vdd)
set amplifier = "$&amplifier_mode"
destroy all
if $amplifier = 1
  set levels = ( 1 10 20 30 60 100 150 220 )
  echo amplifier > compression_mode.txt
else
  set levels = ( 1 30 60 100 150 220 )
  echo default > compression_mode.txt
end
echo $levels > compression_levels.txt
echo level code_low code_high > compression_codes.txt
foreach level $levels
  * A second tran in one session finds the co-simulated logic at code 0; a reset starts it afresh, and it resets to 32.
  * The reset also undoes an alter, so the level is set after it.
  reset
  let source_amplitude = 1.6e-3 * $level
  alter @vrf[sin] = [ 0 $&source_amplitude 433.92e6 ]
  tran 60p 1.5u 0 60p
  let code = 32*(v(trim5) gt 0.9) + 16*(v(trim4) gt 0.9) + 8*(v(trim3) gt 0.9) + 4*(v(trim2) gt 0.9) + 2*(v(trim1) gt 0.9) + (v(trim0) gt 0.9)
  meas tran code_low min code from=0.5u to=1.5u
  meas tran code_high max code from=0.5u to=1.5u
  echo $level $&code_low $&code_high >> compression_codes.txt
  let if = v(ifp) - v(ifn)
  let gate = v(rfp) - v(rfn)
  wrdata compression_{$level}.dat if gate
  if $amplifier = 1
    let if = v(ifap) - v(ifan)
    wrdata cascade_{$level}.dat if gate
  end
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
