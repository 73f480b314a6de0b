* Wimsa replica column and dummy word line

* Replica cell: the bitcell's devices and sizes with QB tied to VDD, so it always stores 0
.subckt wimsa_replica_cell RBL RBLB WL RWL VDD VSS
XM1 RBL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XM2 RBLB WL VDD VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XM3 Q VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.40 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5 VDD Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.40 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 Q VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XM6 VDD Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XM7 Q VDD X VSS sky130_fd_pr__nfet_01v8 w=1.60 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM8 VDD Q X VSS sky130_fd_pr__nfet_01v8 w=1.60 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM9 X RWL VSS VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
.ends wimsa_replica_cell

.subckt wimsa_replica DWL DRWL PCH_B READ_B SAE VDD VSS

* replica bitline: six cells on the dummy word line pull it down, ten idle cells load it
XC0 RBL RBLB DWL DRWL VDD VSS wimsa_replica_cell
XC1 RBL RBLB DWL DRWL VDD VSS wimsa_replica_cell
XC2 RBL RBLB DWL DRWL VDD VSS wimsa_replica_cell
XC3 RBL RBLB DWL DRWL VDD VSS wimsa_replica_cell
XC4 RBL RBLB DWL DRWL VDD VSS wimsa_replica_cell
XC5 RBL RBLB DWL DRWL VDD VSS wimsa_replica_cell
XC6 RBL RBLB VSS VSS VDD VSS wimsa_replica_cell
XC7 RBL RBLB VSS VSS VDD VSS wimsa_replica_cell
XC8 RBL RBLB VSS VSS VDD VSS wimsa_replica_cell
XC9 RBL RBLB VSS VSS VDD VSS wimsa_replica_cell
XC10 RBL RBLB VSS VSS VDD VSS wimsa_replica_cell
XC11 RBL RBLB VSS VSS VDD VSS wimsa_replica_cell
XC12 RBL RBLB VSS VSS VDD VSS wimsa_replica_cell
XC13 RBL RBLB VSS VSS VDD VSS wimsa_replica_cell
XC14 RBL RBLB VSS VSS VDD VSS wimsa_replica_cell
XC15 RBL RBLB VSS VSS VDD VSS wimsa_replica_cell

* replica precharge, as on a real column
XPC RBL RBLB PCH_B VDD wimsa_precharge

* bitline wire, and the sense amplifier and write driver diffusion of a real column
CRBL RBL VSS 10f
CRBLB RBLB VSS 10f

* dummy word line at the far end: the access and M9 gates of a row, and its wire
XLWA0 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLWB0 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLR0 VSS DRWL VSS VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XLWA1 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLWB1 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLR1 VSS DRWL VSS VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XLWA2 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLWB2 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLR2 VSS DRWL VSS VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XLWA3 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLWB3 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLR3 VSS DRWL VSS VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XLWA4 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLWB4 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLR4 VSS DRWL VSS VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XLWA5 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLWB5 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLR5 VSS DRWL VSS VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XLWA6 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLWB6 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLR6 VSS DRWL VSS VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XLWA7 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLWB7 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLR7 VSS DRWL VSS VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XLWA8 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLWB8 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLR8 VSS DRWL VSS VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XLWA9 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLWB9 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLR9 VSS DRWL VSS VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XLWA10 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLWB10 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLR10 VSS DRWL VSS VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XLWA11 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLWB11 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLR11 VSS DRWL VSS VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XLWA12 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLWB12 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLR12 VSS DRWL VSS VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XLWA13 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLWB13 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLR13 VSS DRWL VSS VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XLWA14 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLWB14 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLR14 VSS DRWL VSS VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XLWA15 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLWB15 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLR15 VSS DRWL VSS VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
CDWL DWL VSS 12f
CDRWL DRWL VSS 12f

* SAE driver into 16 sense amplifiers and their wire, about 110 fF; it fires
* when RBL falls through the NOR's trip point in a read
XSP1 NS1 RBL VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30
XSP2 SN READ_B NS1 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30
XSN1 SN RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN2 SN READ_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP3 SB SN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSN3 SB SN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP4 SAE SB VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSN4 SAE SB VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
CSAE SAE VSS 15f

.ends wimsa_replica
