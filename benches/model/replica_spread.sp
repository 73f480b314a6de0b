* Wimsa model: word-line to SAE delay of the replica path, short run for mismatch samples

* The replica-path deck cut to a normal and a stress read of row 0 right after power-up, on a
* 10 ns clock, because the failure sweep runs it for every mismatch sample. The
* replica cells store 0 by wiring, so no write is needed before the reads.
VDD vdd 0 PWL(0 0 5n {vdd})
VIO vio 0 {vdd}

* blocks, connected as in the macro
XCTL clk cen wen a a a a d 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 tm_stress sae dwl
+ ar0 ar1 ar2 ar3 dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15
+ wlen we ren ren_b read_b pch_b iso vdd 0 wimsa_control
XDEC ar0 ar1 ar2 ar3 wlen ren ren_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12
+ wl13 wl14 wl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 dwl drwl vdd 0 wimsa_row_decoder
XREP dwl drwl pch_b read_b sae vdd 0 wimsa_replica

* The selected column's own sense amplifier, precharge and write driver, on bitlines
* held at the supply, so that SAE, ISO, PCH_B and WE see all 16 columns
XSA0 vdd vdd sae iso q0 vdd 0 wimsa_sense_amp
XPC0 vdd vdd pch_b vdd wimsa_precharge
XWD0 vdd vdd dr0 we vdd 0 wimsa_write_driver

* Row 0 of the selected column: the access and read-foot gates of its cell and
* the extracted column's word-line wire
XLW16 0 wl0 0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=0.15
XLR16 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 w=3.0 l=0.15
CLW16 wl0 0 1.6f
CLR16 rwl0 0 2.5f
CLWR16 wl0 rwl0 1.2f

* SAE and ISO drive the sense amplifiers of the other 15 columns
XSA1 vdd vdd sae iso q1 vdd 0 wimsa_sense_amp
XSA2 vdd vdd sae iso q2 vdd 0 wimsa_sense_amp
XSA3 vdd vdd sae iso q3 vdd 0 wimsa_sense_amp
XSA4 vdd vdd sae iso q4 vdd 0 wimsa_sense_amp
XSA5 vdd vdd sae iso q5 vdd 0 wimsa_sense_amp
XSA6 vdd vdd sae iso q6 vdd 0 wimsa_sense_amp
XSA7 vdd vdd sae iso q7 vdd 0 wimsa_sense_amp
XSA8 vdd vdd sae iso q8 vdd 0 wimsa_sense_amp
XSA9 vdd vdd sae iso q9 vdd 0 wimsa_sense_amp
XSA10 vdd vdd sae iso q10 vdd 0 wimsa_sense_amp
XSA11 vdd vdd sae iso q11 vdd 0 wimsa_sense_amp
XSA12 vdd vdd sae iso q12 vdd 0 wimsa_sense_amp
XSA13 vdd vdd sae iso q13 vdd 0 wimsa_sense_amp
XSA14 vdd vdd sae iso q14 vdd 0 wimsa_sense_amp
XSA15 vdd vdd sae iso q15 vdd 0 wimsa_sense_amp

* wire of the global control lines across 16 columns, as in the macro
CPCH_B pch_b 0 30f
CSAE sae 0 20f
CISO iso 0 20f
CWE we 0 20f

* Row 0 also loads the other 15 columns with their access and read-foot gates and
* 15 times the extracted column's word-line wire. Only row 0 is opened. Precharge
* and write enable load the other columns' precharge and write-driver inputs.
XLW0 0 wl0 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15
XLR0 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 w=45 l=0.15
CLW0 wl0 0 24f
CLR0 rwl0 0 37f
CLWR0 wl0 rwl0 18f
XLP vdd pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=31.5 l=0.15
XLE 0 we 0 0 sky130_fd_pr__nfet_01v8 w=25 l=0.15
XLEP vdd we vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15

* Accesses, launched 5 ns before each rising edge (10 ns and 20 ns): read row 0, then read
* it again with TM_STRESS high. CEN rises after the last read.
VCLK clk_src 0 PULSE(0 {vdd} 9.95n 0.1n 0.1n 4.9n 10n 2)
VCEN cen_src 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 25n 0 25.1n {vdd})
VWEN wen_src 0 {vdd}
VTM tm_src 0 PWL(0 0 15n 0 15.1n {vdd})
XBCLK clk_src 0 0 vio vio clk sky130_fd_sc_hd__buf_2
XBCEN cen_src 0 0 vio vio cen sky130_fd_sc_hd__buf_2
XBWEN wen_src 0 0 vio vio wen sky130_fd_sc_hd__buf_2
XBA a_src 0 0 vio vio a sky130_fd_sc_hd__buf_2
XBD d_src 0 0 vio vio d sky130_fd_sc_hd__buf_2
XBTM tm_src 0 0 vio vio tm_stress sky130_fd_sc_hd__buf_2
VA a_src 0 0
VD d_src 0 0

.options klu
.save v(sae) v(wl0) v(dwl)
.tran 0.5n 26n 0 50p

.control
run
set wr_singlescale
set wr_vecnames
wrdata replica_spread.dat v(wl0) v(sae) v(dwl)
.endc
.end
