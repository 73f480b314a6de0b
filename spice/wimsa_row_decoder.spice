* Wimsa row decoder with WL and RWL drivers

* Gates of this block, sized by the instance
.subckt wimsa_row_decoder_inv A Y VDD VSS wn=0.42 wp=0.84
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends wimsa_row_decoder_inv

.subckt wimsa_row_decoder_nand2 A B Y VDD VSS wn=0.84 wp=0.84
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN1 Y A N1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 N1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends wimsa_row_decoder_nand2

* Predecoder gate, AND of two address lines and the word-line enable
.subckt wimsa_row_decoder_and3 A B EN Y VDD VSS
XMP1 YB A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 YB B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP3 YB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN1 YB EN N1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMN2 N1 A N2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMN3 N2 B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
* drives four row gates and about 10 fF of wire
XMP4 Y YB VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMN4 Y YB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
.ends wimsa_row_decoder_and3

* One row: NAND2 row gate, WL driver and RWL driver
.subckt wimsa_row_decoder_row PA PB WL RWL REN REN_B VDD VSS
XSEL PA PB SELB VDD VSS wimsa_row_decoder_nand2 wn=1.26 wp=1.26
* WL driver into about 50 fF, a NOR of the row select and its copy two gates later, so WL
* rises a little after RWL and falls first, straight from the row select
* 0.18 um pfet in the first delay inverter, which delays WL a little more where pfets are slow
XD1P SD1 SELB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1N SD1 SELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2 SD1 SELBD VDD VSS wimsa_row_decoder_inv
XMWP1 NW SELBD VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30
XMWP2 WL SELB NW VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30
XMWN1 WL SELB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMWN2 WL SELBD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* RWL driver, an inverter whose pull-up is sourced from the read-enable rail REN, with a
* second pull-down on REN_B that holds RWL low in writes and stress reads. The row-select
* pull-down is narrow, so RWL falls after WL; the REN_B one switches only between accesses
XMRP RWL SELB REN VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMRN1 RWL SELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRN2 RWL REN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
.ends wimsa_row_decoder_row

.subckt wimsa_row_decoder A0 A1 A2 A3 WLEN REN REN_B WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13
+ RWL14 RWL15 DWL DRWL VDD VSS

* address complements
XI0 A0 A0B VDD VSS wimsa_row_decoder_inv
XI1 A1 A1B VDD VSS wimsa_row_decoder_inv
XI2 A2 A2B VDD VSS wimsa_row_decoder_inv
XI3 A3 A3B VDD VSS wimsa_row_decoder_inv

* predecoder of A[1:0]
XPA0 A1B A0B WLEN PA0 VDD VSS wimsa_row_decoder_and3
XPA1 A1B A0 WLEN PA1 VDD VSS wimsa_row_decoder_and3
XPA2 A1 A0B WLEN PA2 VDD VSS wimsa_row_decoder_and3
XPA3 A1 A0 WLEN PA3 VDD VSS wimsa_row_decoder_and3

* predecoder of A[3:2]
XPB0 A3B A2B WLEN PB0 VDD VSS wimsa_row_decoder_and3
XPB1 A3B A2 WLEN PB1 VDD VSS wimsa_row_decoder_and3
XPB2 A3 A2B WLEN PB2 VDD VSS wimsa_row_decoder_and3
XPB3 A3 A2 WLEN PB3 VDD VSS wimsa_row_decoder_and3

* rows, A[3:0] selects row 4 x A[3:2] + A[1:0]
XR0 PA0 PB0 WL0 RWL0 REN REN_B VDD VSS wimsa_row_decoder_row
XR1 PA1 PB0 WL1 RWL1 REN REN_B VDD VSS wimsa_row_decoder_row
XR2 PA2 PB0 WL2 RWL2 REN REN_B VDD VSS wimsa_row_decoder_row
XR3 PA3 PB0 WL3 RWL3 REN REN_B VDD VSS wimsa_row_decoder_row
XR4 PA0 PB1 WL4 RWL4 REN REN_B VDD VSS wimsa_row_decoder_row
XR5 PA1 PB1 WL5 RWL5 REN REN_B VDD VSS wimsa_row_decoder_row
XR6 PA2 PB1 WL6 RWL6 REN REN_B VDD VSS wimsa_row_decoder_row
XR7 PA3 PB1 WL7 RWL7 REN REN_B VDD VSS wimsa_row_decoder_row
XR8 PA0 PB2 WL8 RWL8 REN REN_B VDD VSS wimsa_row_decoder_row
XR9 PA1 PB2 WL9 RWL9 REN REN_B VDD VSS wimsa_row_decoder_row
XR10 PA2 PB2 WL10 RWL10 REN REN_B VDD VSS wimsa_row_decoder_row
XR11 PA3 PB2 WL11 RWL11 REN REN_B VDD VSS wimsa_row_decoder_row
XR12 PA0 PB3 WL12 RWL12 REN REN_B VDD VSS wimsa_row_decoder_row
XR13 PA1 PB3 WL13 RWL13 REN REN_B VDD VSS wimsa_row_decoder_row
XR14 PA2 PB3 WL14 RWL14 REN REN_B VDD VSS wimsa_row_decoder_row
XR15 PA3 PB3 WL15 RWL15 REN REN_B VDD VSS wimsa_row_decoder_row

* dummy row, selected in every access through the same gate types and loads
XPAD VDD VDD WLEN PAD VDD VSS wimsa_row_decoder_and3
XPBD VDD VDD WLEN PBD VDD VSS wimsa_row_decoder_and3
XRD PAD PBD DWL DRWL REN REN_B VDD VSS wimsa_row_decoder_row

* three idle row gates on each dummy predecoder line, as on a real one
XLA1 PAD VSS LA1 VDD VSS wimsa_row_decoder_nand2 wn=1.26 wp=1.26
XLA2 PAD VSS LA2 VDD VSS wimsa_row_decoder_nand2 wn=1.26 wp=1.26
XLA3 PAD VSS LA3 VDD VSS wimsa_row_decoder_nand2 wn=1.26 wp=1.26
XLB1 PBD VSS LB1 VDD VSS wimsa_row_decoder_nand2 wn=1.26 wp=1.26
XLB2 PBD VSS LB2 VDD VSS wimsa_row_decoder_nand2 wn=1.26 wp=1.26
XLB3 PBD VSS LB3 VDD VSS wimsa_row_decoder_nand2 wn=1.26 wp=1.26

.ends wimsa_row_decoder
