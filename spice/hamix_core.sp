.subckt hamix_core VDD VSS RFP RFN LOGP LOGN IFP IFN VBN

* transconductor pair
xmp quadp RFP tailp VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 15 uA in weak inversion, gm/ID near 21; drains inside the fingers keep quadp light
xmn quadn RFN tailn VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xmp

* tail sinks
xtp tailp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 15 uA down to 0.2 V VDS, long channel for output resistance far above Rdeg/2
xtn tailn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as xtp

* degeneration
xrdeg tailp tailn VSS sky130_fd_pr__res_high_po w=1 l=8.05 $ 3.0 kOhm, gm Rdeg/2 near 0.5 leaves gain margin at fast_hot; carries no DC current

* switching quad
xqpp IFN LOGP quadp VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.6 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58 $ 6 um2 puts the duty-cycle offset near 4 mV sigma; source inside the fingers
xqpn IFP LOGN quadp VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.6 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58 $ as xqpp
xqnp IFP LOGP quadn VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.6 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58 $ as xqpp
xqnn IFN LOGN quadn VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.6 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58 $ as xqpp

* loads
xrlp VDD IFP VSS sky130_fd_pr__res_high_po w=2 l=244.8 $ 40 kOhm, 0.57 V drop at 14.3 uA; 490 um2 keeps its mismatch near 0.1% sigma
xrln VDD IFN VSS sky130_fd_pr__res_high_po w=2 l=244.8 $ as xrlp

* dummies
xdmp1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one pair finger at each end of the row
xdmp2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xdmp1
xdmt1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one tail finger at each end of the row
xdmt2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xdmt1
xdmq1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one quad finger at each end of the row
xdmq2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xdmq1

* wire loads
cw_quadp quadp VSS 4f $ short local net, pair drain to two quad sources
cw_quadn quadn VSS 4f $ as cw_quadp
cw_tailp tailp VSS 3f $ short local net
cw_tailn tailn VSS 3f $ as cw_tailp
cw_logp LOGP VSS 8f $ across the quad to two gates
cw_logn LOGN VSS 8f $ as cw_logp
cw_ifp IFP VSS 10f $ long net to the DAC and comparator
cw_ifn IFN VSS 10f $ as cw_ifp
cw_vbn VBN VSS 5f $ both tail gates
.ends hamix_core
