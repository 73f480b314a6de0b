* Wimsa latch sense amplifier

.subckt wimsa_sense_amp BL BLB SAE ISO Q VDD VSS

* bitline isolation, small so that each bitline sees little junction load.
* Every PMOS that can sit off at VDD is 0.18 um long or more, because the ff pfet
* at 0.15 um leaks up to 45 nA/um at 85 C.
XMISO1 BL ISO SL VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMISO2 BLB ISO SLB VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch inputs, 2.0 x 0.25 (0.5 um2) for the offset budget
XMN1 SL SLB TAIL VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 SLB SL TAIL VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch pull-ups, long for matching, they switch on only late in the decision
XMP1 SL SLB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.30 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 SLB SL VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.30 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, wide for a fast common-mode pull
XMTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch node inverters, trip point below VDD/2 so that neither stack opens before the latch splits.
* Their input load follows the stored Q once the latch nodes sit well below VDD (at ss, 15 mV of
* offset at VDD - 0.4 V and 1 mV at VDD - 75 mV), so keep them small.
XMIN1 NSL SL VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP1 NSL SL VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN2 NSLB SLB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP2 NSLB SLB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set and reset stacks, the only paths that change the output latch
XMSD1 QI NSL SET1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSE1 SET1 SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSD2 QIB NSLB SET2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSE2 SET2 SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output keeper, 0.84 um pfet against two 1.5 um nfets in series, so the stack wins and QIB still rises fast
XMKN1 QI QIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP1 QI QIB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKN2 QIB QI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP2 QIB QI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Q driver into 20 fF, long pfet for leakage
XMQN Q QIB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQP Q QIB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends wimsa_sense_amp
