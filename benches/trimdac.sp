hamix trim DAC step, span and step error over all codes
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.option klu reltol=1e-6
.include ../spice/hamix_bias.sp
.include ../spice/hamix_trimdac.sp

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 2u

* if nodes as the core loads them: its loads and current, and the baseband load
xrlp vdd ifp vss sky130_fd_pr__res_high_po w=2 l=244.8
xrln vdd ifn vss sky130_fd_pr__res_high_po w=2 l=244.8
isinkp ifp 0 15u
isinkn ifn 0 15u
cifp ifp 0 0.5p
cifn ifn 0 0.5p

* code bits at logic levels from one swept code
* The quarter step keeps each floor away from an integer.
vcode code 0 0
bd0 d0 0 v = {vdd} * (floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2))
bd1 d1 0 v = {vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bd2 d2 0 v = {vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bd3 d3 0 v = {vdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
bd4 d4 0 v = {vdd} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
bd5 d5 0 v = {vdd} * (floor((v(code) + 0.25) / 32) - 2 * floor((v(code) + 0.25) / 64))

xbias vdd vss iref vbn vbp vbpc vrfcm vlocm hamix_bias
xtrimdac vdd vss vbp vbpc ifp ifn d0 d1 d2 d3 d4 d5 hamix_trimdac

.control
set num_threads=1
save v(ifp) v(ifn) v(code) v(d0) v(d5)
dc vcode 0 63 1
let shift = v(ifp) - v(ifn)
let codes = v(code)
let lsb = (shift[63] - shift[0]) / 63
let steps = shift[1,63] - shift[0,62]
let step_error = abs(steps / lsb - 1)
let linearity_error = abs((shift - shift[0]) / lsb - codes)
let step_mv = 1e3 * lsb
let span_mv = 1e3 * (shift[63] - shift[0]) / 2
let step_error_lsb = vecmax(step_error)
let inl_lsb = vecmax(linearity_error)
echo "step_mv = $&step_mv"
echo "span_mv = $&span_mv"
echo "step_error_lsb = $&step_error_lsb"
echo "inl_lsb = $&inl_lsb"
.endc
.end
