Wimsa March C- self-test on the transistor macro

.include ../spice/wimsa_macro.spice

* Skip the evaluation of devices whose bias has not moved
.options klu bypass=1

* Defaults for a run by hand
.param vdd=1.8
.param tm_stress=0

* Supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* Clock with its first rising edge at 10 ns
vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclock clock_source clk 50

* Start the march at the rising edge at 50 ns
* BIST_GO is held low over the edges at 10 ns and 30 ns, so the self-test and
* the collar leave reset, and it rises in a low phase of the clock.
vgo go_source 0 pwl(0 0 45n 0 45.1n {vdd})
rgo go_source go 1k

* Sense clock, BIST_GO and Q
asense [clk go q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [clk_bit go_bit q15_bit q14_bit q13_bit q12_bit q11_bit q10_bit q9_bit q8_bit q7_bit
+ q6_bit q5_bit q4_bit q3_bit q2_bit q1_bit q0_bit]
+ sense_bridge
.model sense_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* Self-test and collar, built by make cosim
* The input bits are CLK, BIST_GO and Q15 to Q0, and the output bits BIST_DONE,
* BIST_FAIL, CEN, WEN, A3 to A0 and D15 to D0, each first to last.
abist [clk_bit go_bit
+ q15_bit q14_bit q13_bit q12_bit q11_bit q10_bit q9_bit q8_bit q7_bit q6_bit q5_bit
+ q4_bit q3_bit q2_bit q1_bit q0_bit]
+ [ done_bit fail_bit cen_bit wen_bit a3_bit a2_bit a1_bit a0_bit d15_bit d14_bit
+ d13_bit d12_bit d11_bit d10_bit d9_bit d8_bit d7_bit d6_bit d5_bit d4_bit d3_bit
+ d2_bit d1_bit d0_bit]
+ bist_model
.model bist_model d_cosim simulation="$ROOT/build/cosim/wimsa_bist_cosim.so" delay=100p

* Launch the macro's inputs through kit buffers on the bench supply
alaunch [ cen_bit wen_bit a3_bit a2_bit a1_bit a0_bit d15_bit d14_bit d13_bit d12_bit
+ d11_bit d10_bit d9_bit d8_bit d7_bit d6_bit d5_bit d4_bit d3_bit d2_bit d1_bit d0_bit]
+ [ cen_drive wen_drive a3_drive a2_drive a1_drive a0_drive d15_drive d14_drive
+ d13_drive d12_drive d11_drive d10_drive d9_drive d8_drive d7_drive d6_drive d5_drive
+ d4_drive d3_drive d2_drive d1_drive d0_drive]
+ launch_bridge
.model launch_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
xbuffer_cen cen_drive 0 0 vbench vbench cen sky130_fd_sc_hd__buf_2
xbuffer_wen wen_drive 0 0 vbench vbench wen sky130_fd_sc_hd__buf_2
xbuffer_a3 a3_drive 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2
xbuffer_a2 a2_drive 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
xbuffer_a1 a1_drive 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
xbuffer_a0 a0_drive 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
xbuffer_d15 d15_drive 0 0 vbench vbench d15 sky130_fd_sc_hd__buf_2
xbuffer_d14 d14_drive 0 0 vbench vbench d14 sky130_fd_sc_hd__buf_2
xbuffer_d13 d13_drive 0 0 vbench vbench d13 sky130_fd_sc_hd__buf_2
xbuffer_d12 d12_drive 0 0 vbench vbench d12 sky130_fd_sc_hd__buf_2
xbuffer_d11 d11_drive 0 0 vbench vbench d11 sky130_fd_sc_hd__buf_2
xbuffer_d10 d10_drive 0 0 vbench vbench d10 sky130_fd_sc_hd__buf_2
xbuffer_d9 d9_drive 0 0 vbench vbench d9 sky130_fd_sc_hd__buf_2
xbuffer_d8 d8_drive 0 0 vbench vbench d8 sky130_fd_sc_hd__buf_2
xbuffer_d7 d7_drive 0 0 vbench vbench d7 sky130_fd_sc_hd__buf_2
xbuffer_d6 d6_drive 0 0 vbench vbench d6 sky130_fd_sc_hd__buf_2
xbuffer_d5 d5_drive 0 0 vbench vbench d5 sky130_fd_sc_hd__buf_2
xbuffer_d4 d4_drive 0 0 vbench vbench d4 sky130_fd_sc_hd__buf_2
xbuffer_d3 d3_drive 0 0 vbench vbench d3 sky130_fd_sc_hd__buf_2
xbuffer_d2 d2_drive 0 0 vbench vbench d2 sky130_fd_sc_hd__buf_2
xbuffer_d1 d1_drive 0 0 vbench vbench d1 sky130_fd_sc_hd__buf_2
xbuffer_d0 d0_drive 0 0 vbench vbench d0 sky130_fd_sc_hd__buf_2

* Hold the test mode for the whole run
vstress stress_drive 0 {tm_stress*vdd}
xbuffer_stress stress_drive 0 0 vbench vbench tm_stress sky130_fd_sc_hd__buf_2

* Status flags for the measures
astatus [done_bit fail_bit] [bist_done bist_fail] launch_bridge

* Macro with 20 fF on each output
xmacro clk cen wen a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ tm_stress vdd 0 wimsa_macro
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f
cq8 q8 0 20f
cq9 q9 0 20f
cq10 q10 0 20f
cq11 q11 0 20f
cq12 q12 0 20f
cq13 q13 0 20f
cq14 q14 0 20f
cq15 q15 0 20f

.control
save vdd bist_done bist_fail v(xmacro.sae) v(xmacro.bl15) v(xmacro.blb15)

* Keep the cheap step control
* ngspice lowers trtol from 7 to 1 in a deck with XSPICE devices, which more
* than doubled the time points near every clock edge. Restore it, and lift the
* step limit from TSTEP to 5 ns for the quiet parts of each half cycle. This step
* put SAE up to 0.25 ns late at ss against a 50 ps reference; xtrtol=1 with a 1 ns
* limit and no bypass stays within 5 ps and 3 mV of it but costs about 2.6 times the
* CPU, which CI does not fit yet (design notes, Step control of the benches that
* read bits; signoff/pending).
set xtrtol=7

* Run the march
* The march takes 192 accesses, and BIST_DONE rises 193 periods after the
* start edge at 50 ns, so near 3910 ns. The run stops two periods later.
tran 0.5n 3950n 0 5n

* Write SAE and column 15's bitlines for the post's bitline_diff_min
set wr_singlescale
set wr_vecnames
wrdata march.data v(xmacro.sae) v(xmacro.bl15) v(xmacro.blb15)

* Check the start and the length of the march
* A measure that fails keeps the value set here, so a hung self-test, a
* BIST_DONE that is high before the start or one that rises away from the
* self-test's cycle count prints no fails figure, and the row fails.
let half = v(vdd)[0] / 2
let done_before = -1
let done_time = -1
let done_expected = 50n + 193 * 20n
meas tran done_before find v(bist_done) at=49n
meas tran done_time when v(bist_done)=$&half rise=1
if done_before lt 0 or done_before gt half
  echo "error: BIST_DONE is not low before the start"
else
  if done_time lt 0
    echo "error: BIST_DONE never rose"
  else
    if abs(done_time - done_expected) gt 5n
      echo "error: BIST_DONE rose at $&done_time s, not near $&done_expected s"
    else

      * Read the sticky flag one period after BIST_DONE rises
      let check_time = done_time + 20n
      let fail_level = -1
      meas tran fail_level find v(bist_fail) at=$&check_time
      if fail_level lt 0
        echo "error: BIST_FAIL was not read"
      else
        let fails = fail_level gt half
        echo "fails = $&fails"
      end
    end
  end
end
.endc

.end
