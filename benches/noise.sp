hamix input-referred noise with the quad held static
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/hamix.sp
.include board.sp
.param vdd=1.8 ifa_en=0
.option sparse

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 2u

* rf source through the balun, which shorts the gates differentially at the if
vrf rf_source 0 0 ac 1
rrf rf_source rf_in 50
xbalun rf_in rfp rfn vrfcm board_balun

* quad held at the lo peak, through resistors equal to the lo bias resistors
vhold_p hold_p_offset 0 0.2
vhold_n hold_n_offset 0 -0.2
ehold_p hold_p hold_p_offset vlocm 0 1
ehold_n hold_n hold_n_offset vlocm 0 1
xhold_p hold_p logp vss sky130_fd_pr__res_high_po w=0.35 l=99.3
xhold_n hold_n logn vss sky130_fd_pr__res_high_po w=0.35 l=99.3

* calibration idle at mid-scale
vcode_high code_high 0 {vdd}
vcode_low code_low 0 0
vcompare_clock compare_clock 0 0
vswap swap 0 0
vreset rst_n 0 0

* mode, and the baseband's 0.5 pF on the outputs that it selects
vifa_en ifa_en 0 {ifa_en*vdd}
cifp ifp 0 {0.5p*(1-ifa_en)}
cifn ifn 0 {0.5p*(1-ifa_en)}
cifap ifap 0 {0.5p*ifa_en}
cifan ifan 0 {0.5p*ifa_en}

xbias vdd vss iref vbn vbp vbpc vrfcm vlocm hamix_bias
xcore vdd vss rfp rfn logp logn ifp ifn vbn hamix_core
xtrimdac vdd vss vbp vbpc ifp ifn code_low code_low code_low code_low code_low code_high hamix_trimdac
xcomp vdd vss ifp ifn ifap ifan compare_clock swap ifa_en rst_n compare hamix_comp
xifamp vdd vss ifp ifn ifap ifan vbn ifa_en hamix_ifamp

.control
set num_threads=1
op
let amplifier_mode = v(ifa_en) gt 0.5 * v(vdd)
ac lin 1 2e6 2e6
* the output that the baseband takes in this mode
* The amplifier's own noise is not folded by the lo; the dsb factor below refers it as if it were.
if op1.amplifier_mode
  let static_gain = abs((v(ifap) - v(ifan)) / (v(rfp) - v(rfn)))
  noise v(ifap, ifan) vrf lin 1 2e6 2e6
else
  let static_gain = abs((v(ifp) - v(ifn)) / (v(rfp) - v(rfn)))
  noise v(ifp, ifn) vrf lin 1 2e6 2e6
end
setplot noise1
let static_gain_db = db(ac1.static_gain)
* the dsb factor pi / (2 sqrt 2) refers output noise folded from every lo harmonic to a signal in both sidebands
let vn_dsb_nv = 1e9 * onoise_spectrum / ac1.static_gain * pi / (2 * sqrt(2))
echo "static_gain_db = $&static_gain_db"
echo "vn_dsb_nv = $&vn_dsb_nv"
.endc
.end
