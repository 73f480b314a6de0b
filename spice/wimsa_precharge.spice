* Wimsa bitline precharge

.subckt wimsa_precharge BL BLB PCH_B VDD

* pull-ups, restore a full-swing 25 fF bitline within 1 ns at ss
XM1 BL PCH_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM2 BLB PCH_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* equalizer, half width since it only shares charge
XM3 BL PCH_B BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends wimsa_precharge
