* Two cells in the kit's pin order, for the gate netlist tests
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB
+ VPWR Q
.ends
