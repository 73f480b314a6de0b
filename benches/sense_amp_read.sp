* Wimsa sense amplifier offset on the read path

* supply ramped with CLK low, inputs on a bench supply
VDD vdd 0 PWL(0 0 10n {vdd})
VIO vio 0 {vdd}

* control, row decoder and replica, connected as in the macro
XCTL clk cen wen a a a a d 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 tm_stress sae dwl
+ ar0 ar1 ar2 ar3 dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15
+ wlen we ren ren_b read_b pch_b iso vdd 0 wimsa_control
XDEC ar0 ar1 ar2 ar3 wlen ren ren_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12
+ wl13 wl14 wl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 dwl drwl vdd 0 wimsa_row_decoder
XREP dwl drwl pch_b read_b sae vdd 0 wimsa_replica

* The extracted column gives the bitlines their wire, cells and precharge, and row 0
* discharges BL. Its own sense amplifier is held off (SAE low, ISO high), because
* its merged input fingers would share one mismatch draw. The amplifier under test
* takes its place, so the column's isolation drains add about 1 fF to each bitline.
XCOL bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl0 rwl1
+ rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pch_b 0 vdd
+ q_column vdd 0 wimsa_column
XWD bl blb dr0 we vdd 0 wimsa_write_driver

* amplifier under test
XSA bl blb sae iso q vdd 0 wimsa_sense_amp
CQ q 0 20f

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

* wire of the global control lines across 16 columns, as in the model benches
CPCH_B pch_b 0 30f
CSAE sae 0 20f
CISO iso 0 20f
CWE we 0 20f

* Row 0 loads the other 15 columns with their access and read-foot gates and their
* word-line wire. The other rows stay closed. Precharge and write enable load the
* other columns' precharge and write-driver inputs.
XLW0 0 wl0 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15
XLR0 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 w=45 l=0.15
CLW0 wl0 0 24f
CLR0 rwl0 0 37f
CLWR0 wl0 rwl0 18f
XLP vdd pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=31.5 l=0.15
XLE 0 we 0 0 sky130_fd_pr__nfet_01v8 w=25 l=0.15
XLEP vdd we vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15

* A write of 0 to row 0, then reads of row 0 at 50 MHz. The step limit holds the
* bitline levels at SAE within a millivolt from read to read, which a 2 ns limit did not.
.param first_edge=15n
.param period=20n
.param steps=7
.param tmax=0.1n
.param stop={first_edge+(4+3*steps)*period}
VCLK clk_src 0 PULSE(0 {vdd} {first_edge-0.05n} 0.1n 0.1n {period/2-0.1n} {period})
VCEN cen_src 0 0
VWEN wen_src 0 PWL(0 0 {first_edge+period/2} 0 {first_edge+period/2+0.1n} {vdd})
XBCLK clk_src 0 0 vio vio clk sky130_fd_sc_hd__buf_2
XBCEN cen_src 0 0 vio vio cen sky130_fd_sc_hd__buf_2
XBWEN wen_src 0 0 vio vio wen sky130_fd_sc_hd__buf_2
XBA a_src 0 0 vio vio a sky130_fd_sc_hd__buf_2
XBD d_src 0 0 vio vio d sky130_fd_sc_hd__buf_2
XBTM tm_src 0 0 vio vio tm_stress sky130_fd_sc_hd__buf_2
VA a_src 0 0
VD d_src 0 0
VTM tm_src 0 0

* Searched differential. Once the clock has risen and the precharge is off, and until
* RWL0 rises, BLB is pulled through 1 kohm to VDD less the drop. BLB then floats as the
* high bitline does while the cell pulls BL, so the latch sees the column's own slope,
* its lag behind the isolation devices and the kickback. The offset is BL - BLB at SAE
* where the decision flips.
VTEST test_drop 0 0
BLEVEL blb_level 0 V = v(vdd) - v(test_drop)
BPRESET blb blb_level I = (v(blb) - v(blb_level)) / 1k
+ * (1 + tanh((v(clk) - 0.5 * v(vdd)) / (0.02 * v(vdd)))) / 2
+ * (1 + tanh((v(pch_b) - 0.9 * v(vdd)) / (0.02 * v(vdd)))) / 2
+ * (1 - tanh((v(rwl0) - 0.2 * v(vdd)) / (0.02 * v(vdd)))) / 2

* settings that the search reads back
VSUPPLY supply_marker 0 {vdd}
VFIRST first_marker 0 {first_edge}
VPERIOD period_marker 0 {period}
VSTOP stop_marker 0 {stop}
VSTEPS steps_marker 0 {steps}
VTMAX tmax_marker 0 {tmax}

.options klu
.save v(q) v(sae) v(bl) v(blb)

.control
let supply = @vsupply[dc]
let half = supply / 2
let period = @vperiod[dc]
let edge = @vfirst[dc] + period
let stop_time = edge + period - 0.3n
let state = 0
let drop = 0
let swing = 0
let top = 0
let difference = 0
let q_end = 0
let low_0 = 0
let high_0 = 0
let low_1 = 0
let high_1 = 0
let count_0 = 0
let count_1 = 0
let steps = $&@vsteps[dc]
let reads = 0
shell rm -f offset_search.dat
echo "supply $&supply" >> offset_search.dat

* First read with BLB at the precharge level, which sets Q to 0 and gives the swing
alter vtest dc = 0
stop when time > $&stop_time
tran 0.1n $&@vstop[dc] 0 $&@vtmax[dc]
meas tran t_sae when v(sae)=$&half rise=1 from=$&edge
meas tran bl_sae find v(bl) at=$&t_sae
meas tran blb_sae find v(blb) at=$&t_sae
let swing = blb_sae - bl_sae
let q_end = v(q)[length(v(q)) - 1]
echo "swing $&swing $&q_end" >> offset_search.dat
echo "first read: BLB - BL at SAE $&swing V, Q $&q_end V"

* Bisect the drop from 0 to twice the swing, once for each state of Q. Each read leaves
* Q as the previous state of the next, which advances that state's search, so a priming
* read is needed only once a state is done. A priming read that fails to set Q would
* repeat for ever, so the reads are counted and the search ends short for the post to fail.
let top = 2 * swing
let low_0 = 0
let high_0 = top
let low_1 = low_0
let high_1 = high_0
while ((count_0 lt steps) | (count_1 lt steps)) & (reads lt 3 * steps)
  let state = q_end gt half
  if state eq 0
    if count_0 lt steps
      let drop = (low_0 + high_0) / 2
    else
      let drop = top
      let state = 2
    end
  else
    if count_1 lt steps
      let drop = (low_1 + high_1) / 2
    else
      let drop = 0
      let state = 2
    end
  end
  alter vtest dc = $&drop
  let edge = edge + period
  let stop_time = edge + period - 0.3n
  delete all
  stop when time > $&stop_time
  resume
  meas tran t_sae when v(sae)=$&half rise=1 from=$&edge
  meas tran bl_sae find v(bl) at=$&t_sae
  meas tran blb_sae find v(blb) at=$&t_sae
  meas tran q_primed find v(q) at=$&edge
  let q_end = v(q)[length(v(q)) - 1]
  let difference = bl_sae - blb_sae
  let reads = reads + 1
  if state eq 2
    echo "prime $&drop $&q_primed $&q_end $&difference" >> offset_search.dat
    echo "read $&reads primes Q: drop $&drop V, Q $&q_primed V before and $&q_end V after"
  else
    echo "read $&state $&drop $&q_primed $&q_end $&difference" >> offset_search.dat
    echo "read $&reads for Q $&state before: drop $&drop V, BL - BLB at SAE $&difference V, Q $&q_end V after"
    if state eq 0
      if q_end gt half
        let high_0 = drop
      else
        let low_0 = drop
      end
      let count_0 = count_0 + 1
    else
      if q_end gt half
        let high_1 = drop
      else
        let low_1 = drop
      end
      let count_1 = count_1 + 1
    end
  end
end
rusage
.endc

.end
