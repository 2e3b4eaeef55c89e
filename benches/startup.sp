hamix bias start-up from a supply and reference ramp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/hamix.sp
.include board.sp
.param vdd=1.8 ifa_en=0
.option klu

* supply and reference ramped together over 1 us
* The core, the dac and the amplifier have their own supplies so that the bench can read their currents.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vcore core_vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vdac dac_vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vamp amp_vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 0
iref vdd iref dc 2u pwl(0 0 1u 2u)

* rf and lo quiet, through their source impedances
vrf rf_source 0 0
rrf rf_source rf_in 50
xbalun rf_in rfp rfn vrfcm board_balun
vlop lop_source 0 0
vlon lon_source 0 0
rlop lop_source lop 50
rlon lon_source lon 50

* mid-scale code from the dac's own supply
vsense_p dac_p ifp 0
vsense_n dac_n ifn 0

* mode with the supply, and the baseband's 0.5 pF on the outputs that it selects
vifa_en ifa_en 0 dc {ifa_en*vdd} pwl(0 0 1u {ifa_en*vdd})
cifp ifp 0 {0.5p*(1-ifa_en)}
cifn ifn 0 {0.5p*(1-ifa_en)}
cifap ifap 0 {0.5p*ifa_en}
cifan ifan 0 {0.5p*ifa_en}

xbias vdd vss iref vbn vbp vbpc vrfcm vlocm hamix_bias
xcore core_vdd vss rfp rfn logp logn ifp ifn vbn hamix_core
xlonet lop lon logp logn vlocm vss hamix_lonet
xtrimdac dac_vdd vss vbp vbpc dac_p dac_n vss vss vss vss vss dac_vdd hamix_trimdac
xifamp amp_vdd vss ifp ifn ifap ifan vbn ifa_en hamix_ifamp

.control
set num_threads=1

* final values at full supply
op
let tail_final = -i(vcore) + i(vsense_p) + i(vsense_n)
let unit_final = (i(vsense_p) + i(vsense_n)) / 63
let tail_ua = 1e6 * tail_final / 2
let dac_unit_na = 1e9 * unit_final
let amplifier_final = -i(vamp)
let amplifier_mode = v(ifa_en) gt 0.5 * v(vdd)
let amplifier_ua = 1e6 * amplifier_final
echo "tail_ua = $&tail_ua"
echo "dac_unit_na = $&dac_unit_na"
echo "amplifier_ua = $&amplifier_ua"

* ramp
save i(vcore) i(vsense_p) i(vsense_n) i(vamp)
tran 20n 40u 0 20n
let tail = -i(vcore) + i(vsense_p) + i(vsense_n)
let unit = (i(vsense_p) + i(vsense_n)) / 63
let tail_error = abs(tail / op1.tail_final - 1)
let unit_error = abs(unit / op1.unit_final - 1)
let error = (tail_error + unit_error + abs(tail_error - unit_error)) / 2
* the amplifier's tails track VBN in the amplifier mode
if op1.amplifier_mode
  let amplifier_error = abs(-i(vamp) / op1.amplifier_final - 1)
  let error = (error + amplifier_error + abs(error - amplifier_error)) / 2
end
* A record still outside the band at its end gives its whole length, above the limit.
let outside = error gt 0.01
let last_outside = vecmax(time * outside)
let settle_us = 1e6 * (last_outside - 1u)
* An operating point without bias current would hold no band to settle into.
if op1.tail_final < 1u or op1.unit_final < 1n
  let settle_us = 1e3
end
if op1.amplifier_mode and op1.amplifier_final < 1u
  let settle_us = 1e3
end
let end_error_pct = 100 * error[length(error) - 1]
echo "end_error_pct = $&end_error_pct"
echo "settle_us = $&settle_us"
.endc
.end
