Wimsa 256-bit SRAM macro
========================

Wimsa is a synchronous 256-bit SRAM, 16 words of 16 bits, for the scratchpad of a low-voltage
processor tile on SKY130. One word is one row, so every access reads or writes a whole word.
Its 9T cell adds a read stack beside each storage pull-down, which holds the read margin at
1.4 V under mismatch. A stress-read mode (TM_STRESS) reads each cell at its 6T ratio so that a
tester can screen weak cells, and a March C- self-test runs in either mode. The macro is
specified from 1.4 V to 1.95 V and from 0 C to 85 C at 50 MHz, with one supply. Every bench
of the sign-off reads its pattern without a wrong bit over that range. The failure model below
estimates the normal-mode bit failure rate at or below 1e-9 from 1.26 V up at every corner, but
the upper ends of its intervals pass 1e-9 at ss up to 1.78 V and at sf up to 1.84 V, so a rate
below 1e-9 over the whole range is not shown (listed as open in signoff/pending).

Every figure below names its run and says whether it comes from the schematic, from the
extracted layout of the drawn column, or from the model. Unless a figure says otherwise, it
comes from the CI run of `make test` on a clean clone of commit 40acb5c. In that run the
macro's blocks are schematics, all 16 columns are the extracted layout of the drawn column, and
the macro bench holds the self-test's gate-level netlist on kit cells.

Block diagram
-------------

.. code-block:: text

    CLK CEN WEN A[3:0] D[15:0] TM_STRESS        BIST_GO
       |                                          |
       |   +-------------------------------------v-----+
       +-->| wimsa_collar: host pins or self-test      |<-- wimsa_bist (March C-)
           +------------------+------------------------+    BIST_DONE, BIST_FAIL
                              v
           +------------------------------------------+
           | wimsa_control: clock buffer, registers,  |
           | word-line enable, WE, REN, PCH_B, ISO    |
           +----+-----------------+-------------------+
                |                 |
                v                 v
           +-----------+   +----------------------------------------+
           | row       |-->| 16 columns: 16 cells, precharge, sense |--> Q[15:0]
           | decoder   |   | amplifier; write drivers; replica      |
           +-----------+   +----------------------------------------+

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - An access starts on the rising edge. Precharge runs while CLK is low.
   * - CEN
     - in
     - Chip enable, active low, registered at the rising edge.
   * - WEN
     - in
     - Write enable, active low, registered at the rising edge.
   * - A[3:0]
     - in
     - Word address, registered at the rising edge.
   * - D[15:0]
     - in
     - Write data, registered at the rising edge.
   * - TM_STRESS
     - in
     - Stress read, active high, registered at the rising edge. A read then keeps RWL low.
   * - Q[15:0]
     - out
     - Read data. It is held until the next read, through writes and deselected cycles.
   * - BIST_GO
     - in
     - Low holds the self-test in a synchronous reset and gives the macro to the host pins. A
       rising edge starts the march.
   * - BIST_DONE
     - out
     - Rises when the march has made its last compare.
   * - BIST_FAIL
     - out
     - Sticky failure flag, valid from BIST_DONE on.
   * - VDD, VSS
     - supply
     - One supply, 1.4 V to 1.95 V.

Views
-----

The blocks are SPICE netlists on the kit's sky130_fd_pr__nfet_01v8 and pfet_01v8. Those of the
column and the macro top are regular and are typed out by `spice/make_netlists.py`, and
`make test` fails when a committed one differs from the script's output. The macro and
checkerboard benches are typed out the same way by `python3 -m wimsa.stimulus` from the access
sequences in `wimsa/patterns.py`. Only the column is drawn. Every row named below is a row of
the sign-off, run by `make test`.

.. list-table::
   :header-rows: 1
   :widths: 18 34 48

   * - View
     - File
     - Checked by
   * - Bitcell
     - `spice/wimsa_bitcell.spice`, hand-written
     - bitcell bench (rows read_snm, write_margin and the goal stress_snm_ratio), the
       column's LVS, and the planted fault bitcell_read_pulldown_drain
   * - Precharge
     - `spice/wimsa_precharge.spice`, hand-written
     - the column's LVS, and the replica path of the column and macro benches
   * - Sense amplifier
     - `spice/wimsa_sense_amp.spice`, hand-written
     - sense_amp bench (row sa_offset_sigma and the goal sense_margin), the column's LVS
   * - Row decoder, control, replica, write driver
     - `spice/wimsa_row_decoder.spice`, `spice/wimsa_control.spice`,
       `spice/wimsa_replica.spice`, `spice/wimsa_write_driver.spice`, hand-written
     - macro bench (rows function_typical, function_corners, clock_to_q, bitline_diff,
       supply_current, hold_leakage, rwl_sequencing), checkerboard bench (rows checkerboard,
       checkerboard_1v3), march bench (row march_c), the column bench, the model bench, and
       the planted fault decoder_row1_predecode
   * - Column
     - `spice/wimsa_column.spice`, typed out by `spice/make_netlists.py`
     - schematic of the column's LVS
   * - Macro top
     - `spice/wimsa_macro.spice`, typed out by `spice/make_netlists.py`
     - macro, checkerboard and march benches
   * - Column layout
     - `build/gds/wimsa_column.gds`, drawn by `layout/wimsa_column.py` with klayout.db under
       the kit's logic rules (`make layout`)
     - DRC (KLayout and Magic), LVS (Magic and netgen) and extraction in
       `signoff run signoff/wimsa_column.toml`, the column bench on the extraction (row
       column_function), row column_area, and the planted fault bitcell_blb_contact, which LVS
       must catch; the implant enclosures of diffusion and tap (nsd.5a, nsd.5b, psd.5a,
       psd.5b), which the sign-off's KLayout deck does not hold, measured by the layout script,
       and the planted fault p_tap_cell_edge, on which it must stop
   * - Extracted column
     - `build/merged/wimsa_column.spice`, Magic's extraction with its parallel fingers merged
       into one instance each (`make merged`, `python3 -m wimsa.fingers`)
     - simulated in all 16 columns of the macro, checkerboard and march benches
   * - Self-test RTL
     - `rtl/wimsa_bist.sv` and the collar `rtl/wimsa_collar.sv`, with the tops
       `rtl/wimsa_bist_top.sv` for synthesis and `rtl/wimsa_bist_cosim.sv` for d_cosim
     - self-test RTL bench and reset test in Icarus (rows bist_bench, bist_reset), the march
       bench with the RTL in d_cosim (row march_c, built by `make cosim`), and the planted
       fault bist_element_direction
   * - Self-test gate-level netlist
     - `build/bist/wimsa_bist_top.spice`, synthesised by Yosys (`flow/bist_flow.py
       --synth-only`) and typed out as kit cells by `flow/gates_to_spice.py`
       (`make selftest-gates`)
     - held in the macro bench, clocked with BIST_GO low (row supply_current)
   * - Self-test routed block
     - the stock OpenROAD flow, run by `flow/bist_flow.py` with `flow/wimsa_bist/config.mk`
     - rows bist_route, bist_slack_slow and bist_slack_fast
   * - Bitline model
     - `wimsa/model.py`
     - model bench (`wimsa/model_bench.py`) against the extracted column at every corner in
       both modes (row model_agreement)
   * - Failure model
     - `wimsa/failure`, run outside CI by `make failure-probability`
     - no row. `make failure-probability` compares its lowest differential with the column
       bench's mismatch samples, and its tail estimate with 1000 plain samples

The column bench runs the extracted column with the schematic control, decoder, replica, write
driver and the other columns' loads, and writes and reads both values in rows 0 and 15 at every
corner, in either mode. The read-path offset bench (sense_read) and the standby and setup and
hold benches are also in the sign-off configuration, but no row reads them.

Operation
---------

You present CEN, WEN, A, D and TM_STRESS before the rising edge of CLK. The macro registers
them at that edge and holds them for the whole cycle, so they may change again after the hold
time. A read returns its word on Q in the same cycle, and Q then holds until the next read.
A write leaves Q unchanged. Precharge runs while CLK is low, so CLK must stay low for at least
half a cycle at 50 MHz.

Inside the macro, the precharge also equalizes each bitline pair. At the rising edge the
registers take the inputs and PCH_B rises. The word-line enable rises eight gate delays later,
once the registered address and chip enable have passed the predecoders. In a normal read RWL
rises ahead of WL and falls after it, so that no cell is read at its 6T ratio. The dummy row
opens with the selected row, and all 16 cells of the replica column pull the replica bitline
down. SAE rises when the replica bitline passes the trip point of the SAE driver, while the low
bitline is still falling. The isolation devices then turn off, the latch resolves, and the
output latch takes the result. In a write the drivers pull one bitline of each pair low while WL
is high, and RWL and SAE stay low, so the cell writes at its 6T ratio. WL stays high until the
falling edge, and PCH_B falls only after the dummy word line at the far end of the array has
fallen.

The read of a 0 on bit 15 at ss, 1.4 V, 0 C is shown below (macro bench, extracted column,
`make datasheet-plots` at b600069). RWL rises ahead of WL, and both open about 2 ns after the
clock edge. SAE fires on the falling bitline, and Q follows about 1 ns later.

.. image:: datasheet_read_timing.png

Read timing
~~~~~~~~~~~

The table gives the macro bench's read timing at every corner in normal reads, from
`make read-timing` at commit 654ba33, with 20 fF on Q. Stress reads take up to 0.22 ns longer.
The full read-timing table gives both modes and the differential that the latch nodes carry.
Over the five corners the differential at SAE is 265 mV to 391 mV in normal reads and 219 mV to
320 mV in stress reads, with the low bitline at 1.01 V or above, and the latch nodes carry 52%
to 70% of it. At ss, clock to Q is 3.73 ns in normal reads and 3.96 ns in stress reads.

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK to WL (ns)
     - Differential at SAE (mV)
     - Clock to Q (ns)
   * - tt, 1.8 V, 27 C
     - 0.94
     - 367
     - 1.56
   * - ss, 1.4 V, 0 C
     - 2.12
     - 345
     - 3.73
   * - ff, 1.95 V, 85 C
     - 0.74
     - 391
     - 1.20
   * - sf, 1.4 V, 0 C
     - 1.83
     - 376
     - 3.20
   * - fs, 1.4 V, 85 C
     - 1.55
     - 265
     - 2.73

Setup and hold
~~~~~~~~~~~~~~

The inputs are registered by master-slave flip-flops behind the macro's clock buffer, so the
setup time is close to zero or negative and the hold time is positive. The figures come from
the setup and hold bench (`make setup-hold`, setup and hold table), which bisects
each input's edge against CLK on the schematic control block with its loads. An input passes
when its register takes the new value within 10% over its clock-to-output delay with ample
setup. Every input (A, D, CEN, WEN and TM_STRESS) has the same register and gave the same figures
within 2 ps, from `make setup-hold` on the circuits of 8bb0a71 (schematic):

.. list-table::
   :header-rows: 1

   * - Input edge
     - Setup at ss (ns)
     - Hold at ss (ns)
     - Setup at ff (ns)
     - Hold at ff (ns)
   * - rising
     - 0.012
     - 0.299
     - -0.039
     - 0.119
   * - falling
     - -0.178
     - 0.066
     - -0.089
     - 0.070

Hold matters most for a rising input at ss, where it is 0.3 ns. You must hold every input for
at least that long after the rising edge. The self-test launches its outputs
at the falling edge, half a cycle from the rising edge, so it meets both times with margin.

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Worst condition
     - Source and run
   * - Read SNM, mean minus 3 sigma, 40 samples
     - at least 120 mV
     - 233.5 mV
     - sf, 1.4 V, 85 C
     - schematic cell, CI run of 40acb5c
   * - Write margin, mean minus 3 sigma, 40 samples
     - at least 150 mV
     - 433.1 mV
     - fs, 1.4 V, 0 C
     - schematic cell, CI run of 40acb5c
   * - Stress over normal read SNM mean
     - 0.4 to 0.7
     - 0.550 (223.4 mV over 406.2 mV)
     - tt, 1.8 V, 27 C
     - schematic cell, CI run of 40acb5c
   * - Clock to valid data, 20 fF on Q
     - at most 8 ns
     - 3.96 ns (stress read)
     - ss, 1.4 V, 0 C
     - schematic blocks, extracted column, CI run of 40acb5c
   * - Bitline differential at SAE over the sense amplifier's offset sigma
     - at least 6
     - 13.6 (277.3 mV over 20.4 mV)
     - ss, 1.4 V, 0 C
     - extracted column, schematic sense amplifier on the real SAE and ISO drivers, the worst
       of both polarities, both modes and both states of Q in each of 40 samples, CI run of
       40acb5c
   * - Bit errors, checkerboard and its inverse at 50 MHz
     - 0
     - 0 at every corner, 1.4 V and 1.95 V
     -
     - schematic blocks, extracted column, CI run of 40acb5c
   * - March C- self-test, BIST_FAIL
     - 0
     - 0 in both modes
     - tt, 1.8 V, 27 C
     - schematic blocks, extracted column, self-test RTL in d_cosim, CI run of 40acb5c
   * - Supply current, alternating write and read at 50 MHz (0xA5A5 and 0x5A5A written into
       two rows that hold 0x0000 and each read back at once, Q from 0x0000, 20 fF on Q),
       self-test idle
     - at most 250 uA
     - 244.6 uA (239.7 uA macro, 4.9 uA self-test)
     - tt, 1.8 V, 27 C
     - schematic blocks, extracted column, self-test's gate-level netlist, CI run of 40acb5c
   * - Hold leakage a bit (stretch)
     - at most 1 nA
     - 33.7 nA, not met
     - ff, 1.95 V, 85 C
     - schematic blocks, extracted column, CI run of 40acb5c
   * - Checkerboard at 1.3 V (stretch)
     - 0
     - 0
     - ss, 1.3 V, 0 C
     - schematic blocks, extracted column, CI run of 40acb5c
   * - Model differential against the extracted column
     - within 15%
     - 5.8% (normal read), 5.5% at worst in stress reads
     - tt (normal), fs (stress)
     - model against the extracted column, CI run of 40acb5c
   * - Self-test RTL bench and reset test
     - 0 failures, 0 unknown outputs
     - 0 and 0
     -
     - RTL in Icarus, CI run of 40acb5c
   * - Self-test through the stock OpenROAD flow
     - 0 violations, slack at least 0
     - 0 violations, slack 0.326 ns (slow, setup), 0.185 ns (fast, hold)
     - slow and fast Liberty, 5% derate
     - routed block, CI run of 40acb5c

The hold leakage, a stretch row, is not met. The leakage breakdown by block and the attempts on
the largest leakers are in the design notes (Hold leakage). The supply current is met since the
self-test's clock is gated while it idles (design notes, Supply current with the self-test
idle). The row holds for that pattern. With every written bit flipping and every bit of Q
toggling in each read, the macro draws more than 250 uA.

Stress read and test use
------------------------

With TM_STRESS high, a read keeps RWL low, so each cell is read at its 6T ratio instead of
through its read stack. The stress-mode read SNM is about 0.55 of the normal one at tt, so a
cell that reads correctly in stress mode has a margin well beyond what normal reads need. On a
tester you run the march once with TM_STRESS low and once with it high, at the lowest supply
of the screen. A part that fails only in stress mode has a weak cell that still works in
normal reads.

Self-test
---------

Hold BIST_GO low over at least one rising edge of CLK to reset the self-test, then raise it.
The self-test runs March C- with solid backgrounds 0x0000 and 0xFFFF, reading twice in its
first two read-write elements: {w0; up (r0, r0, w1); up (r1, r1, w0); down (r0, w1);
down (r1, w0); r0}. That is 192 accesses, and BIST_DONE rises 193 clock periods after the first
rising edge that sees BIST_GO high (3.91 us from the start at 50 MHz in the march bench).
Read BIST_FAIL once BIST_DONE is high. To run the march in stress mode, hold TM_STRESS high for
the whole march.

The collar samples BIST_GO at the rising edge, as the self-test does, and switches the macro's
inputs at the following falling edge, together with the self-test's outputs. A BIST_GO pulse
that spans no rising edge therefore moves neither, and the macro takes the self-test's outputs
exactly when BIST_GO was high at the rising edge before. Functional accesses may start at the
second rising edge after BIST_GO falls, or after power-up at the second rising edge with
BIST_GO low.

While BIST_GO is low, a clock gate (the kit's integrated clock-gating cell in the gate-level
netlist, a latch and an AND in the RTL) stops the
self-test's clock once its flip-flops hold their reset state, one cycle after BIST_GO falls or
after power-up. The idle self-test then loads CLK with the gate and the collar's two
flip-flops, and draws about 5 uA at tt, 1.8 V, 27 C and 50 MHz.

Area
----

The drawn critical column (16 cells, precharge and sense amplifier) is 10.16 um by 102.5 um
(1,041.7 um2, its layout's bounding box), with 4.6 um a cell row. The sense amplifier's input
pair is four fingers a side in ABBA order with dummies at both ends, its latch pull-ups share
one island in ABBA order, and each isolation device is two fingers about one latch-node
contact. The macro's 16 drawn columns take 16 times that, 16,667.2 um2.

.. image:: wimsa_column_layout.png

The row decoder, control, write drivers and replica are not drawn yet, so their area is an
estimate, not a layout figure. Each transistor of their schematics counts as its width times
its length plus two source and drain extensions of 0.285 um, the contact-to-gate spacing
(licon.11, 0.055 um), the contact (licon.1, 0.17 um) and the diffusion beyond it (licon.5c,
0.06 um) of the SKY130 rules. The same sum over the column's schematic gives 148.5 um2, and
the drawn column's bounding box is 7.01 times that. This packing factor is applied to every
other block. It comes from a regular array with its taps and wiring tracks, and the periphery
will be wired differently, so the estimate is rough. The self-test is not in the estimate,
because it is synthesised into the kit's standard cells, which are not among the block
netlists. The figures are the output of `python3 -m wimsa.area` on the netlists of commit
0760571:

.. list-table::
   :header-rows: 1

   * - Block
     - Instances
     - Device area each (um2)
     - Area (um2)
   * - Column
     - 16
     - 148.5
     - 16,667.2, drawn
   * - Control
     - 1
     - 237.9
     - 1,668.6, estimate
   * - Row decoder
     - 1
     - 382.4
     - 2,682.5, estimate
   * - Write driver
     - 16
     - 11.6
     - 1,302.9, estimate
   * - Replica
     - 1
     - 193.0
     - 1,353.7, estimate
   * - Periphery
     -
     -
     - 7,007.8, estimate
   * - Macro without the self-test
     -
     -
     - 23,675.0, estimate

Cell margins
------------

The butterfly curves of one mismatch sample of the schematic cell at tt, 1.8 V, 27 C, in
normal and stress reads, with the largest square of each lobe. The smaller square's side is the
SNM of that mode:

.. image:: datasheet_butterfly.png

The write margin is the highest level of the low bitline that still flips the cell, with WL
high and RWL low. One sample at fs, 1.4 V, 0 C, the worst corner of the row:

.. image:: datasheet_write_margin.png

`make datasheet-plots` runs the bitcell bench at tt and fs and the macro bench at ss on the
tree, and draws the three plots of this datasheet from those runs with the tree's commit in
their titles.

Failure probability and Vmin
----------------------------

The model gives the probability that one bit fails against supply at every corner, in normal
and stress reads (`make failure-probability`, model, `tables/failure_probability.rst`, tables
of 03ee77d from runs of dd8c1db and 33e695f, whose blocks, benches and layout are the same). A
bit fails by a read upset, a failed write, or a read whose latch-node differential at SAE lies below the sense
amplifier's own offset. The model integrates the bitline and the latch node behind its isolation
device through each read, with the extracted column's capacitance and isolation path. The cell's
read current, the SNM and the write margin come from scaled-sigma sampling of one-cell and
bitcell runs (schematic cell), the latch's own offset from 40 samples a corner of the signed
offset bench at 1.4 V, and the develop time's spread from 10 to 20 replica-path samples, averaged
over as a macro draw. Vmin is the lowest supply from which the probability stays at or below
1e-9 a bit, from the estimate and from the upper end of its 90% interval.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vmin, normal read
     - Upper end
     - Vmin, stress read
     - Upper end
   * - tt
     - 1.10 V
     - 1.10 V
     - 1.24 V
     - 1.34 V
   * - ss
     - 1.20 V
     - 1.78 V
     - 1.57 V
     - above 1.95 V
   * - ff
     - 1.00 V
     - 1.00 V
     - above 1.95 V (5.6e-9 at 1.95 V)
     - above 1.95 V
   * - sf
     - 1.26 V
     - 1.84 V
     - above 1.95 V (7.1e-5 at 1.95 V)
     - above 1.95 V
   * - fs
     - 1.10 V
     - 1.10 V
     - 1.34 V
     - above 1.95 V

At 1.4 V the normal read's estimate is 1.8e-11 a bit at ss (to 3.1e-9) and 5.1e-11 at sf (to
6.4e-8), where the sense term leads, as it does at every corner. The interval holds the sampling
of the cells and bitcells only. The offset's mean and sigma come from 40 samples and are taken
as known, and with the 10
samples used before, the ends of the sigma's own interval moved the sf figure at 1.4 V from
1.5e-10 to 7.6e-4 (design notes, Attempts at the sf corner's Vmin). Stress reads fail more often:
they are the screen's test condition, not a mode for use. The column bench read no wrong bit in
the 80 mismatch samples of `tables/mismatch.rst`. A first sweep of the same bench, before its row
loads and step limit were mended, read 8 wrong bits (design notes), and these samples are too
few to show a rate near 1e-9.

.. image:: failure_probability.png

Stress-mode screen
~~~~~~~~~~~~~~~~~~

The March C- self-test in stress mode (TM_STRESS high, so every cell reads at its 6T ratio) is
meant to screen weak cells: bits whose normal-mode read SNM at 1.4 V lies below 120 mV. By the
model (tables of 03ee77d, `python3 -m wimsa.failure`), no supply of its sweep keeps the share of
good macros that such a screen rejects at or below 1% at every corner. At sf the stress read
fails 7.1e-5 a bit at 1.95 V, the planar bound of the sense term, so 1.8% of macros fail a
stress-mode march there. At the other corners the stress read's macro failure at 1.95 V is
1.4e-6 (ff) or less. A stress-mode march at 1.95 V may therefore reject good macros from sf
material at up to that rate (listed as open in signoff/pending).

