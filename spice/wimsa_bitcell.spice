* Wimsa 9T bitcell

.subckt wimsa_bitcell BL BLB WL RWL VDD VSS

* access, 0.12 um2 for about 25 mV of threshold sigma, at minimum length for read current
XM1 BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XM2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* long pull-ups for write margin and hold leakage
XM3 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.40 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.40 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Storage pull-downs at a 6T ratio of 1.0, below the reference's 1.5. The
* stress-mode SNM must stay within 0.4 to 0.7 of the normal one, and 1.5
* puts it near 0.7.
XM4 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XM6 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* read pull-downs, W7 twice W1, read ratio 3.0
XM7 Q QB X VSS sky130_fd_pr__nfet_01v8 w=1.60 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM8 QB Q X VSS sky130_fd_pr__nfet_01v8 w=1.60 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

* read foot, holds X below 50 mV at 1.8 V and 40 mV at 1.4 V in a read
XM9 X RWL VSS VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58

.ends wimsa_bitcell
