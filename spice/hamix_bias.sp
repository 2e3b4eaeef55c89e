.subckt hamix_bias VDD VSS IREF VBN VBP VBPC VRFCM VLOCM

* reference mirror
xreference tail_ref IREF VSS VSS sky130_fd_pr__nfet_01v8 w=9.4 l=20 ad=2.726 as=2.726 pd=19.38 ps=19.38 $ 2 uA at the tail's VGS; wide like the tail because narrow devices track it only to 18% over corners
xcascode1 IREF VRFCM tail_ref VSS sky130_fd_pr__nfet_01v8 w=1.333 l=0.5 ad=0.387 as=0.387 pd=3.246 ps=3.246 $ pair replicas at the pair's density hold tail_ref at the tail's own VDS
xcascode2 IREF VRFCM tail_ref VSS sky130_fd_pr__nfet_01v8 w=1.333 l=0.5 ad=0.387 as=0.387 pd=3.246 ps=3.246
xcascode3 IREF VRFCM tail_ref VSS sky130_fd_pr__nfet_01v8 w=1.333 l=0.5 ad=0.387 as=0.387 pd=3.246 ps=3.246
xcascode4 IREF VRFCM tail_ref VSS sky130_fd_pr__nfet_01v8 w=1.333 l=0.5 ad=0.387 as=0.387 pd=3.246 ps=3.246
xclamp1 IREF IREF clamp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gives IREF a path while VRFCM is still low, off in normal operation
xclamp2 clamp clamp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xport IREF VBN VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ IREF and VBN are one node at DC, the resistor only separates the ports
cw_iref IREF VSS 10f $ run to the column sinks

* pmos mirror
xmirror_sink_top mirror_gate IREF mirror_sink_mid VSS sky130_fd_pr__nfet_01v8 w=5.25 l=20 ad=1.522 as=1.522 pd=11.08 ps=11.08 $ two in series make 0.5 uA and track the reference to 2% over corners
xmirror_sink_bottom mirror_sink_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5.25 l=20 ad=1.522 as=1.522 pd=11.08 ps=11.08
xmirror_ref mirror_gate mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ VSG of 1.1 V leaves VLOCM 0.5 V of VSD at slow_cold
xmirror_rf VRFCM mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long channel keeps the copy within 1% across 0.6 V of VSD
xmirror_lo VLOCM mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_mirror_gate mirror_gate VSS 5f

* rf common mode replica
xrf_replica VRFCM VRFCM tail_cm VSS sky130_fd_pr__nfet_01v8 w=1.333 l=0.5 ad=0.387 as=0.387 pd=3.246 ps=3.246 $ pair W=40 L=0.5 scaled from 15 uA to 0.5 uA
xtail_resistor tail_cm VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ 1 uA of both columns gives the tail VDS of 0.2 V
cw_vrfcm VRFCM VSS 5f

* rf common mode decoupling
xvrfcm_decoupling VRFCM VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, 180 ohm at twice the LO, takes the centre-tap ripple from 11 to 1.8 mV peak-to-peak; start-up is unchanged, since the mirror charges it at three times its final current while the clamp lifts IREF

* lo common mode replica
xlo_replica VLOCM VLOCM quad_cm VSS sky130_fd_pr__nfet_01v8_lvt w=0.667 l=0.6 ad=0.193 as=0.193 pd=1.914 ps=1.914 $ quad W=10 L=0.6 scaled from 7.5 uA to 0.5 uA
xmargin_resistor quad_cm tail_cm VSS sky130_fd_pr__res_high_po w=0.35 l=500 $ pair VDS at the LO crossing, 0.25 V at 0.5 uA; 2 um of length per mV
cw_vlocm VLOCM VSS 5f

* dac unit reference
xunit unit_ref VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=26 mult=26 $ 26 copies of the dac unit fill one 0.5 uA sink; mult gives them the mismatch of 26 independent units
xunit_cascode VBP VBPC unit_ref VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=26 mult=26 $ low-voltage cascode gives the units the dac's own VSD
xdac_sink_cascode VBP VRFCM dac_sink VSS sky130_fd_pr__nfet_01v8 w=1.333 l=0.5 ad=0.387 as=0.387 pd=3.246 ps=3.246 $ pair replica, same VDS as the reference
xdac_sink_top dac_sink IREF dac_sink_mid VSS sky130_fd_pr__nfet_01v8 w=5.31 l=20 ad=1.540 as=1.540 pd=11.2 ps=11.2 $ 0.5 uA and 1.2% more, which keeps the trim span above 40.8 mV at low resistors and -40 C
xdac_sink_bottom dac_sink_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5.31 l=20 ad=1.540 as=1.540 pd=11.2 ps=11.2
cw_vbp VBP VSS 10f

* dac cascode bias
xcascode_resistor VDD cascode_source VSS sky130_fd_pr__res_high_po w=0.35 l=500 $ 0.25 V of VSD for the dac unit at 0.5 uA
xcascode_replica VBPC VBPC cascode_source VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=26 mult=26 $ dac cascode at its density with its source lifted like the dac's
xcascode_sink_top VBPC IREF cascode_sink_mid VSS sky130_fd_pr__nfet_01v8 w=5.25 l=20 ad=1.522 as=1.522 pd=11.08 ps=11.08 $ 0.5 uA, no cascode because VBPC falls to 0.26 V at slow_cold
xcascode_sink_bottom cascode_sink_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5.25 l=20 ad=1.522 as=1.522 pd=11.08 ps=11.08
cw_vbpc VBPC VSS 10f

.ends hamix_bias
