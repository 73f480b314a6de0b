Design review
=============

The plan of Wimsa was reviewed before design by reviewers who had no part in it and
worked from the specification, the plan and the locked limits alone. They worked concrete
cases through the plan by reading and arithmetic, with no simulation. Each finding below
changed the plan, and no limit of the specification was eased. A second reading of the plan
added R1 to R3, which were then checked against the first cut by simulation where the part
exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR1
     - At ss, 1.4 V, 0 C the far word line falls about 1.5 ns after the word-line enable.
       A precharge keyed to the enable meets the open row that was just written, a DC read
       at the 6T ratio.
     - serious
     - PCH_B is released only once a dummy word line at the far end, driven through the same
       predecoder, NAND2 and driver path in every access, has fallen (NOR of the buffered
       clock and the dummy word line in wimsa_control).
     - macro bench: any sample with a word line above 10% of VDD and PCH_B below 90% is a
       sequencing violation, counted in errors (rows function_typical, function_corners).
   * - DR2
     - Transparent input latches let new data or a new address reach an open row in back-to-back
       writes.
     - serious
     - Rising-edge master-slave registers for A, D, CEN, WEN and TM_STRESS. The word-line enable
       rises eight gate delays after the registers' clock, and gates both predecoders.
     - macro bench changes every input at the falling edge before its cycle and counts any
       unaddressed WL or RWL above 10% of VDD; checkerboard and march write back to back.
   * - DR3
     - With SAE low and the isolation on, a written-low bitline drags a latch node down and Q
       takes the write data.
     - serious
     - The isolation gate is SAE OR WE, and the output latch is set and reset only through
       stacks gated by SAE.
     - macro bench writes the opposite word to the row just read and counts every bit of Q that
       leaves its rail in a cycle with no read.
   * - DR4
     - A hung self-test never raises BIST_DONE, BIST_FAIL stays 0 and fails = 0 is printed.
     - serious
     - fails is derived from a measure of BIST_DONE rising, which voids the run when it is
       missing. BIST_DONE must be low before the start, and BIST_FAIL is read one cycle after
       BIST_DONE.
     - march bench (row march_c), and the self-test's RTL bench (`benches/bist_rtl`, row
       bist_bench) with the cases hang_go_held_low and hang_clock_stopped, which must end as a
       hang.
   * - DR5
     - The CI time rested on an unmeasured cycle time. At 10.6 s a cycle one march run passes
       the 30-minute default limit of a run.
     - serious
     - The first full-macro run records its wall time a clock period (design notes, Simulation
       time of the benches). The march bench sets minutes = 90, and the macro bench stays within 20
       cycles.
     - first whole CI run, recorded in the design notes (Simulation time of the benches).
   * - DR6
     - The SAE driver, not the replica trip, sets the differential, so a model of I times t
       over C reads 15% to 30% high.
     - serious
     - The SAE driver is budgeted inside the replica path, and the model integrates
       C dV/dt = -I(V) over the measured WL-to-SAE time.
     - model bench (`wimsa/model_bench.py`), row model_agreement at every corner.
   * - DR7
     - Minimum-size cell devices give a read SNM sigma near 40 mV, which the mismatch rows
       cannot absorb.
     - serious
     - Cell nfets near 0.12 um2, pull-ups 0.40 um long, sense amplifier inputs of 0.5 um2.
     - bitcell bench (rows read_snm, write_margin), sense_amp bench (row sa_offset_sigma).
   * - DR8
     - Hold leakage at ff, 1.95 V, 85 C is about twice the stretch limit with standard pull-ups.
     - minor
     - Long cell pull-ups. The row may stay unmet and is printed with its figure.
     - macro bench, row hold_leakage.
   * - DR9
     - The supply row was measured without the self-test, which adds about 45 uA when clocked.
     - minor
     - The macro bench holds the self-test's gate-level netlist on kit cells, clocked with
       BIST_GO low (`make selftest-gates`).
     - macro bench, row supply_current.
   * - DR10
     - A BIST_GO edge can meet the self-test's setup and miss the macro's, and a short low pulse
       never resets the self-test.
     - minor
     - The collar's select is registered on the falling edge with the self-test's outputs, and
       BIST_GO must stay low over at least one rising edge.
     - self-test RTL bench (`benches/bist_rtl`, row bist_bench): go_low_pulse_no_rising_edge,
       go_low_pulse_no_edge, go_high_pulse_functional, restart_after_fail, reset_mid_march and
       the four handover cases; the Icarus reset test (row bist_reset).
   * - DR11
     - Nothing writes the replica cells, so at power-up every active one can store 1 and SAE
       never fires.
     - minor
     - The replica cells are the bitcell's devices with QB tied to VDD, so they store 0.
     - macro bench power-up from a supply ramp.
   * - R1
     - In stress mode a weak cell reads a correct 0, then flips. The following w1 overwrites the
       evidence and BIST_FAIL stays low for exactly the cell the mode should screen out.
     - serious
     - The first two read-write elements of the march read twice, (r0, r0, w1) and
       (r1, r1, w0), which adds 32 cycles.
     - march bench runs the longer march (row march_c). The self-test's RTL bench holds a
       memory that flips after a correct read, in the cases read_disturb_0 and read_disturb_1
       (row bist_bench).
   * - R2
     - A macro that ignores TM_STRESS, or raises RWL in writes, passes every row.
     - serious
     - The macro bench holds two stress reads and counts a violation when any RWL leaves VSS by
       more than 10% of VDD in them, or in a write while WL is high. The first cut failed this
       case: TM_STRESS was used unregistered, its change at the falling edge re-enabled the RWL
       rail while the row was still open, and RWL15 rose to 1.09 V in a stress read. TM_STRESS
       is now registered with the other inputs.
     - macro bench, rows function_typical and function_corners, and the project's own row
       rwl_sequencing (macro.rwl_violations at most 0 at every corner).
   * - R3
     - After BIST_GO falls, the first functional access can be lost, because the collar's
       select changes half a cycle after the self-test sees its reset.
     - minor
     - Functional accesses wait for the hand-over rule (datasheet, Self-test). The collar
       samples BIST_GO at the rising edge, as the self-test does (design notes, Collar
       hand-over on a short BIST_GO pulse).
     - self-test RTL bench (`benches/bist_rtl`), row bist_bench: hand-over cases after a march
       and after power-up with the clock starting low and high, and BIST_GO pulses that span
       no rising edge.
   * - R4
     - At ss, 1.4 V, 0 C, SAE rose 0.85 ns after WL, after the low bitline had reached ground,
       so the differential at SAE was the whole supply (bitline_diff 1392 mV) and the sense
       margin said nothing about a real read.
     - serious
     - All 16 replica cells on the dummy word line with no added RBL load, an inverter, NAND
       and 48 um pfet SAE driver, and a word-line enable that is always the last input of the
       row gates. With the extracted column in the macro, the dummy word lines carry the
       drawn row's WL-to-RWL coupling, so that DWL leads in a normal read as WL does. SAE
       now fires on the falling bitline: see the read-timing table.
     - read-timing table (`make read-timing`), macro bench (rows clock_to_q, bitline_diff and
       the goal sense_margin).
   * - R5
     - SAE to Q took about 1.0 ns and Q rose in about 0.7 ns into 20 fF at ss.
     - minor
     - Wider Q driver (4.0 um pfet, 2.0 um nfet), asymmetric output keeper and resized set
       stacks with the same 7.0 um of SAE gate. At ss SAE to Q became 0.6 ns on the
       schematic and Q rises in about 0.3 ns. On the extracted column SAE to Q is 1.1 ns at ss,
       because the latch nodes carry coupling that the schematic lacks; this is not mended,
       and clock_to_q at ss misses the aim of 3 ns (design notes, Extracted column in the
       macro).
     - macro bench (row clock_to_q), read-timing table.
   * - R6
     - The isolation devices' turn-off kicks the high bitline down by about 70 mV, which the
       offset bench did not apply.
     - serious
     - The sense_amp bench applies SAE and ISO with the macro's edges and delay, at the
       macro's bitline levels at SAE, leaves the bitlines floating from 0.1 ns before SAE, and
       prints the worse offset of the two previous states of Q.
     - sense_amp bench (row sa_offset_sigma, goal sense_margin).
   * - R7
     - Hold leakage is 45 nA a bit at ff, 1.95 V, 85 C, while one cell leaks about 0.16 nA by a
       DC operating point, so the periphery leaks.
     - minor
     - Broken down by block with the standby bench: the periphery's off PMOS of 0.15 um leak
       almost all of it, 3.6 uA through the RWL drivers when REN stays high after a read. Three
       recorded attempts reached 16.3 nA a bit at best (design notes, Hold leakage). The
       write-driver change is kept. REN gating (2.5 uA more supply current at tt, where the
       supply row has 4.0 uA of margin at 246.0 uA) and longer control PMOS (61 ps more
       clock_to_q at ss) are not kept, because all three attempts together reach only 16.3 nA
       a bit, 16 times the limit.
     - standby bench (`make standby`), macro bench, stretch row hold_leakage, listed in
       signoff/pending.
   * - R8
     - A whole CI run took 293 minutes of CPU, so a 2-core machine would need about 147
       minutes against CI's 120.
     - serious
     - ngspice lowers trtol to 1 in a deck with XSPICE devices, which more than doubled the
       march deck's time points. The march deck sets xtrtol=7, and the march and checkerboard
       decks use device bypass and a 5 ns step limit. The macro bench needs a 50 ps step limit
       for its timing figures, which costs about four times its old CPU; coarser limits and
       device bypass moved clock_to_q by up to 0.26 ns and leakage by 10% (design notes,
       Macro bench step control with the extracted column), until its step was handed to the
       truncation error below. The extracted column is in the
       macro benches with its parallel fingers merged (267 instances to 171), which brought a
       run from 4.6 GB to 3.35 GB. Not closed: the clean-clone CI run of 3645f66 took
       462 minutes of user CPU (95 minutes of wall time on 8 cores), and that of a759dcc, with
       the self-test's gate-level netlist in the macro bench (4.4 GB a run, so five runs at
       once) and three planted faults, 504 minutes of user CPU and 137 minutes of wall time,
       and the project's CI stopped that run at 120 minutes. The bitcell bench now sweeps in
       2 mV steps, the macro bench holds its step by the truncation error (trtol=1, 1 ns limit)
       in place of the flat 50 ps limit, and the macro and checkerboard benches ramp their
       inputs over the clock's falling edge (design notes, CI over its 120 minutes): the CI run
       of eba779e took 370 minutes of user CPU and 93 minutes of wall time, still far above
       the 180 minutes that a 2-core machine finishes within 120 minutes.
     - CI run time in the design notes (Simulation time of the benches), listed in
       signoff/pending.
   * - R9
     - The checkerboard and march decks ran with device bypass and a 5 ns limit. Against a
       50 ps, trtol=1 reference at ss their SAE came up to 0.25 ns late and the differential at
       SAE was up to 105 mV off in single reads, although every bit read right.
     - serious
     - Step-control table of every bench that reads (design notes, Step control of the benches
       that read bits). trtol=1 with a 1 ns limit meets 20 ps and 10 mV but costs 2.4 and 2.6
       times the CPU, an estimated 160-minute CI, so the two decks keep their old step for now.
       The column bench runs at trtol=1. The checkerboard and march print bitline_diff_min.
     - step-control table; bitline_diff_min from the checkerboard and march benches; listed in
       signoff/pending as read_step_control.
   * - R10
     - The failure model used the nominal differential against the offset alone, so it gave
       below 1e-30 a bit at ss, 1.4 V, while 20 column mismatch samples reached 156 mV against
       284 mV without mismatch. Every Vmin read 1.2 V or below.
     - serious
     - The differential now spreads by a bit draw (one-cell read current samples) and a macro
       draw (replica-path samples of the develop time), averaged per bit and per macro. The sweep
       runs from 1.95 V down to 1.3 V and gives each mode's Vmin at each corner, between 1.53 V
       and above 1.95 V, set by the sense term. The datasheet gives the stress-mode screen.
     - model tests (`tests/test_model.py`); failure-probability table and the model against the
       column bench's mismatch samples, from `make failure-probability`.
   * - R11
     - The offset bench takes SAE, ISO and its bitline levels from a run of a commit that is not
       in the history, with ideal edges and settled bitlines.
     - serious
     - The read-path offset bench (bench sense_read) drives SAE and ISO from the replica and
       control blocks and lets BL fall by a read of the extracted column, from both states of
       Q, with the worse state picked by a post script. It gives 33.1 mV sigma over 28 samples
       at ss against 9.97 mV, mostly from the lag of the latch nodes behind a falling BL. At
       about 190 s of CPU a sample it does not fit CI yet, so the signed bench is unchanged.
       The macro bench prints sense_node_diff (112.1 mV at ss).
     - `tests/test_sense_offset.py`; design notes, Offset bench on the read path; listed in
       signoff/pending as offset_bench_history.
   * - R12
     - Worst-case picks and the model's prediction had no test with unequal values in both
       orders, a known answer or a swapped input.
     - minor
     - Tests of the flow's worse slack in both orders, the offset bench's worse state in both
       orders, and the model's column read with a known answer, BL and BLB swapped and a
       garbled file.
     - pytest (`tests/test_bist_flow.py`, `tests/test_sense_offset.py`, `tests/test_model.py`).
   * - R13
     - The review table and the design notes still said that parts were not built, and gave a
       reason for two leakage attempts that no longer held.
     - minor
     - The rows name the cases that cover them, DR2 gives eight gate delays, and superseded
       statements in the design notes point to the section that replaced them.
     - this table and the design notes.
   * - R16
     - The isolation devices' lag was subtracted as a fixed offset with either sign from every
       read, at every supply and in stress reads.
     - serious
     - The model integrates each cell sample's bitline and latch node through a time constant
       fitted to the extracted column's read, and takes the latch's own offset as half the
       difference of the offset bench's two polarities.
     - `tests/test_failure.py` (a ramp into an RC, a quarter of the current giving a quarter
       of the lag, both polarities in both orders).
   * - R17
     - The differential's, SNM's and write margin's tails were Gaussian fits of 20 samples
       carried to 6 sigma.
     - serious
     - Scaled-sigma sampling through the kit's mismatch_factor with a bootstrap interval and a
       planar bound, checked against 1000 plain samples. The write margin of a cell that takes
       the written state before its ramp counted as a failed write, which kept ff's Vmin above
       1.95 V. With that mended, the sweep of the redrawn column gives normal-mode Vmin from
       1.00 V to 1.26 V by the estimate at every corner, and the upper ends of the intervals
       reach 1.78 V (ss) and 1.84 V (sf).
     - `tests/test_failure.py` (known tails, margins from each sample's curves);
       `tests/test_write_margin.py` (a cell written before its ramp, or settling late);
       `tables/failure_check.rst`; listed in signoff/pending as vmin_normal.
   * - R18
     - The offset statistics came from two samples a corner, and a sample without a figure was
       dropped.
     - serious
     - The model reads 40 samples a corner of the signed offset bench at 1.4 V (10 until the
       sigma's sampling was found to span 1.5e-10 to 7.6e-4 a bit at sf) and counts a failed
       search as an amplifier that fails every read. The model's interval still leaves out the
       sampling of the offset's mean and sigma.
     - `tests/test_failure.py` (a failed search counted, short and doubled runs fail); design
       notes, Attempts at the sf corner's Vmin.
   * - R19
     - The latch nodes carried 33% to 43% of the bitline differential at SAE (112.1 mV against
       295.7 mV at ss), behind 1.0/0.18 isolation pfets and 29.8 fF of latch node in
       differential mode, half of it wire.
     - serious
     - Isolation 1.6/0.15 in two fingers, latch-node inverters at 1.0 um, SL and SLB drawn
       apart and the pull-ups on one island. The share is 52% to 70% at every corner and both
       modes, and the supply current fell from 246.0 uA to 244.6 uA. The aim of 75% is not met
       within the supply current row, after four recorded attempts.
     - read-timing table (make read-timing at 654ba33); design notes, Latch nodes behind the
       isolation devices; listed in signoff/pending as sense_node_share.
   * - R20
     - The read-path offset bench holds a schematic amplifier, discharges only BL, runs normal
       reads only and does not check that SAE fired.
     - minor
     - The signed bench searches both polarities, both modes and both states of Q, and fails a
       run whose SAE does not fire, whose Q does not settle or whose search does not bracket.
       Its amplifier is still the schematic one, without the extracted latch-node wiring.
     - `tests/test_sense_amp_offset.py`; listed in signoff/pending as offset_bench_fidelity.
   * - R21
     - The datasheet said that the macro works from 1.4 V and that no bench had read a wrong
       bit, beside a model Vmin above 1.4 V and a first mismatch sweep with 8 wrong bits.
     - minor
     - The datasheet says what the benches and the model each show over the supply range and
       names the first sweep.
     - datasheet.
   * - R22
     - The bitline differential took the absolute value, so a read that split the wrong way
       counted as margin.
     - minor
     - The macro checks and the read-timing table sign the differential against the bit read,
       and the table refuses a read that split the wrong way.
     - `tests/test_macro_checks.py`, `tests/test_read_timing.py` (both polarities, a swapped
       pair of bitlines).
   * - R23
     - The supply-current row named no data pattern, and writes that flip every cell with
       reads that toggle every bit of Q draw more.
     - minor
     - The datasheet names the row's pattern and load.
     - datasheet.
   * - R24
     - The column's P taps ran to the cell edges with their PSDM, leaving no implant
       enclosure there (psd.5b, 20 places), which the sign-off's DRC passed.
     - serious
     - Each P tap stops 0.135 um short of the cell edges. The layout script measures nsd.5a,
       nsd.5b, psd.5a and psd.5b on the drawn column and stops on a miss.
     - `make layout`; the planted fault p_tap_cell_edge; design notes, Drawn column.
