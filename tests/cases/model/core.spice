* a small extracted core: pair fingers drawn both ways round, quad fingers, dummies, wiring capacitance
.subckt hamix_core VDD VSS RFP RFN LOGP LOGN IFP IFN VBN
X0 tailp RFP quadp VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.5
X1 quadp RFP tailp VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.5
X2 quadn RFN tailn VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.5
X3 tailn RFN quadn VSS sky130_fd_pr__nfet_01v8
+ ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.5
X4 IFN LOGP quadp VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.6
X5 quadp LOGP IFN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.6
X6 IFP LOGN quadp VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.6
X7 quadp LOGN IFP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.6
X8 IFP LOGP quadn VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.6
X9 quadn LOGP IFP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.6
X10 quadn LOGN IFN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.6
X11 IFN LOGN quadn VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.6
X12 tailp VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=4
X13 tailn VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=4
X14 tailp tailn VSS sky130_fd_pr__res_high_po_1p41 l=11.8
X15 VDD IFP VSS sky130_fd_pr__res_high_po_2p85 l=57.18
X16 VDD IFN VSS sky130_fd_pr__res_high_po_2p85 l=57.18
X17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.6
X18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=0 ps=0 w=10 l=0.5
X19 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=57.18
Cw0 IFN IFP 1.5e-16
Cw1 quadp VSS 4.7e-16
Cw2 tailp tailn 5.6e-15
.ends hamix_core

.subckt hamix_bias VDD VSS IREF VBN VBP VBPC VRFCM VLOCM
xreference tail_ref IREF VSS VSS sky130_fd_pr__nfet_01v8 w=9.4 l=20 $ a schematic comment
.ends hamix_bias

.subckt hamix_ifamp VDD VSS INP INN OUTP OUTN VBN IFA_EN
xmp OUTN INP tailp VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=2
xmn OUTP INN tailn VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=2
xtp sinkp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=4
xtn sinkn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=4
xrdeg tailp tailn VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
xrlp VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=121
xrln VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=121
xsp tailp IFA_EN sinkp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xsn tailn IFA_EN sinkn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends hamix_ifamp
