.subckt hamix_lonet LOP LON LOGP LOGN VLOCM VSS

* coupling
xccp LOP LOGP sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, several times the quad gate load so the LO loses little
xccn LON LOGN sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ as xccp

* gate bias
xrbp VLOCM LOGP VSS sky130_fd_pr__res_high_po w=0.35 l=99.3 $ 100 kOhm, 100 ns with the coupling capacitor, far slower than the LO
xrbn VLOCM LOGN VSS sky130_fd_pr__res_high_po w=0.35 l=99.3 $ as xrbp

* decoupling
xcdec VLOCM VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF holds VLOCM against the twice-LO gate current
cw_vlocm VLOCM VSS 5f $ short local net
.ends hamix_lonet
