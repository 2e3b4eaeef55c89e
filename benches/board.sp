.subckt board_balun IN RFP RFN CT
* windings with a Q of 10 at 433.92 MHz
lprimary IN primary_loss 20n
rprimary primary_loss 0 5.45
rsecondary_p RFP secondary_p 1.36
lsecondary_p secondary_p CT 5n
lsecondary_n CT secondary_n 5n
rsecondary_n secondary_n RFN 1.36
kprimary_p lprimary lsecondary_p 0.9
kprimary_n lprimary lsecondary_n 0.9
ksecondary lsecondary_p lsecondary_n 0.95
.ends board_balun

.subckt board_inverter A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends board_inverter
