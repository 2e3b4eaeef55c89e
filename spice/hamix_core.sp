.subckt hamix_core VDD VSS RFP RFN LOGP LOGN IFP IFN VBN

* transconductor pair
xmp quadp RFP tailp VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=11.6 pd=41.16 ps=82.32 $ 15 uA in weak inversion, gm/ID near 21; two islands of two fingers, the drain between the fingers keeps quadp light
xmn quadn RFN tailn VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=11.6 pd=41.16 ps=82.32 $ as xmp, its islands inside those of xmp

* tail sinks
xtp tailp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 15 uA down to 0.2 V VDS, long channel for output resistance far above Rdeg/2; 8 um fingers track the 9.4 um bias reference, where 4 um fingers ran 7% low; one finger on each outer island
xtn tailn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=4.64 as=2.32 pd=33.16 ps=16.58 $ as xtp, its two fingers on the middle island

* degeneration
xrdeg tailp tailn VSS sky130_fd_pr__res_high_po w=1.41 l=11.8 $ 3.0 kOhm, gm Rdeg/2 near 0.5 leaves gain margin at fast_hot; carries no DC current

* switching quad
xqpp IFN LOGP quadp VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.6 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58 $ 6 um2 puts the duty-cycle offset near 4 mV sigma; one diffusion for the quad, each source shared by the two devices on its node
xqpn IFP LOGN quadp VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.6 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xqpp, drain shared with xqnp
xqnp IFP LOGP quadn VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.6 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xqpn
xqnn IFN LOGN quadn VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.6 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xqpp, its two fingers share one drain

* loads
xrlp1 VDD loadp1 VSS sky130_fd_pr__res_high_po w=2.85 l=57.18 $ 40 kOhm in six segments, 0.57 V drop at 14.3 uA; 978 um2 keeps the mismatch near 0.07% sigma
xrlp2 loadp1 loadp2 VSS sky130_fd_pr__res_high_po w=2.85 l=57.18
xrlp3 loadp2 loadp3 VSS sky130_fd_pr__res_high_po w=2.85 l=57.18
xrlp4 loadp3 loadp4 VSS sky130_fd_pr__res_high_po w=2.85 l=57.18
xrlp5 loadp4 loadp5 VSS sky130_fd_pr__res_high_po w=2.85 l=57.18
xrlp6 loadp5 IFP VSS sky130_fd_pr__res_high_po w=2.85 l=57.18
xrln1 VDD loadn1 VSS sky130_fd_pr__res_high_po w=2.85 l=57.18 $ as xrlp, its segments interleaved with those of xrlp
xrln2 loadn1 loadn2 VSS sky130_fd_pr__res_high_po w=2.85 l=57.18
xrln3 loadn2 loadn3 VSS sky130_fd_pr__res_high_po w=2.85 l=57.18
xrln4 loadn3 loadn4 VSS sky130_fd_pr__res_high_po w=2.85 l=57.18
xrln5 loadn4 loadn5 VSS sky130_fd_pr__res_high_po w=2.85 l=57.18
xrln6 loadn5 IFN VSS sky130_fd_pr__res_high_po w=2.85 l=57.18

* dummies
xdmp1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one pair finger on its own island at each end of the row
xdmp2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xdmp1
xdmt1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one tail finger at each end of the row, sharing the source of xtp
xdmt2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xdmt1
xdmq1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one quad finger on its own island at each end of the row
xdmq2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xdmq1
xdml1 VSS VSS VSS sky130_fd_pr__res_high_po w=2.85 l=57.18 $ one load segment at each end of the load row
xdml2 VSS VSS VSS sky130_fd_pr__res_high_po w=2.85 l=57.18 $ as xdml1
.ends hamix_core
