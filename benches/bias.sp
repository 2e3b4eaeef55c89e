hamix bias operating point with its loads
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/hamix.sp
.include board.sp
.param vdd=1.8

* supplies, the core and the dac apart so that the bench can read their currents
vdd vdd 0 {vdd}
vcore core_vdd 0 {vdd}
vdac dac_vdd 0 {vdd}
vss vss 0 0
iref vdd iref 2u

* rf and lo quiet, through their source impedances
vrf rf_source 0 0
rrf rf_source rf_in 50
xbalun rf_in rfp rfn vrfcm board_balun
vlop lop_source 0 0
vlon lon_source 0 0
rlop lop_source lop 50
rlon lon_source lon 50

* dac outputs through current probes, mid-scale code
vsense_p dac_p ifp 0
vsense_n dac_n ifn 0

* baseband loads
cifp ifp 0 0.5p
cifn ifn 0 0.5p

xbias vdd vss iref vbn vbp vbpc vrfcm vlocm hamix_bias
xcore core_vdd vss rfp rfn logp logn ifp ifn vbn hamix_core
xlonet lop lon logp logn vlocm vss hamix_lonet
xtrimdac dac_vdd vss vbp vbpc dac_p dac_n vss vss vss vss vss dac_vdd hamix_trimdac

.control
set num_threads=1
op
* every unit of the dac flows to one output or the other, and every tail is fed by the loads and the dac
let tail_ua = 1e6 * (-i(vcore) + i(vsense_p) + i(vsense_n)) / 2
let dac_unit_na = 1e9 * (i(vsense_p) + i(vsense_n)) / 63
let bias_ua = -1e6 * i(vdd)
let vbn_v = v(vbn)
let vrfcm_v = v(vrfcm)
let vlocm_v = v(vlocm)
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
let if_cm_v = (v(ifp) + v(ifn)) / 2
echo "tail_ua = $&tail_ua"
echo "dac_unit_na = $&dac_unit_na"
echo "bias_ua = $&bias_ua"
echo "vbn_v = $&vbn_v"
echo "vrfcm_v = $&vrfcm_v"
echo "vlocm_v = $&vlocm_v"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "if_cm_v = $&if_cm_v"
.endc
.end
