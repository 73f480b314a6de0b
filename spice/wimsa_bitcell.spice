* Wimsa 9T bitcell

.subckt wimsa_bitcell BL BLB WL RWL VDD VSS

* access, W*L near 0.12 um2 for about 25 mV of threshold sigma
XM1 BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* long pull-ups for write margin and hold leakage
XM3 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.40 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.40 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* storage pull-downs, 6T ratio W4/L4 over W1/L1 about 1.7
XM4 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.22 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XM6 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.22 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* read pull-downs, W7 about twice W1
XM7 Q QB X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM8 QB Q X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* read foot, wide so that X stays near VSS
XM9 X RWL VSS VSS sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

.ends wimsa_bitcell
