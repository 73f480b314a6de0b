Design notes
============

Each entry is a failure met while the first cut was designed, with its cause and its fix.
All runs named here are schematic runs at the typical corner (tt, 1.8 V, 27 C) unless
another corner is given.

RWL rose after WL in a normal read
----------------------------------

The first RWL driver was a NOR of the row select and REN_B, with series pull-ups. In the macro
bench RWL0 crossed half VDD 85 ps to 140 ps after WL0, so for a moment the cell read at its 6T
ratio. The RWL driver is now an inverter whose pull-up is sourced from a read-enable rail
(REN, high only in a normal read), with a second pull-down on REN_B. The WL driver is a NOR of
the row select and a copy of it two inverters later, so WL rises after RWL by about two gate
delays and still falls first, straight from the row select.

RWL rose in a stress read
-------------------------

TM_STRESS was first decoded without a register. The bench changes it at the falling edge
before the next access, while the row of the current access is still open, so REN came back
and RWL15 rose to 1.09 V at the end of a stress read. TM_STRESS now has an input register
like A, D, CEN and WEN.

RWL glitched in a write after a read
------------------------------------

In a write straight after a read of the same row, RWL0 rose above 10% of VDD while WL0 was
high. The REN rail, charged in the read, was discharged through a 0.84 um pull-down only, and
the selected row's RWL pull-up shared its charge before it was empty. The rail driver's
pull-down was widened to 4 um, which cleared the case at tt. At sf, 1.4 V, 0 C (slow NMOS,
fast PMOS) RWL0 still rose to 0.26 V in that write. REN_B now comes from the decode NAND3
through two inverters, the rail driver's pull-down is 8 um, and the REN_B pull-down of each
RWL driver is 1.26 um. That device switches only between accesses, so it does not move the
falling edge of RWL.

PMOS leakage at 0.15 um
-----------------------

At ff, 85 C, a 0.15 um pfet of the kit leaks up to 45 nA per um in the sense amplifier's
state runs, against about 1 nA per um at 0.18 um. Every PMOS of the sense amplifier is
0.18 um long or longer. The word-line drivers and control still use 0.15 um PMOS devices.
The macro bench gives 45 nA a bit at ff against the 1 nA of the hold leakage stretch row.
The share of each block was measured later (see Hold leakage).

SAE fired after the bitline had discharged
------------------------------------------

At ss, 1.4 V, 0 C the first replica path raised SAE 0.85 ns to 0.96 ns after WL, about 0.5 ns
after the low bitline had passed half VDD, so the sense amplifier saw the whole supply. Three
things made it late. Only 6 of the 16 replica cells were active, and the dummy word line
carried them beside 16 dummy loads, so RBL fell no faster than a bitline and started 0.1 ns
later. The NOR at the head of the SAE driver pulled up through two series pfets. The final
8 um pfet took 0.45 ns to lift about 225 fF of SAE. The replica now has all 16 cells on the
dummy word line (which is then loaded like a row), no added RBL capacitor, and a driver of an
inverter, a NAND with READ and a 48 um pfet.

Rows that waited for their address
----------------------------------

With the word-line enable four stages after the clock, row 0 opened about 0.1 ns later than
rows 5, 10 and 15 at sf and ss, because its inverted address arrived after the enable. The
dummy row has no address to wait for, so the read window moved by the same amount from row to
row. The first read after a deselected cycle was later again, because ACC came from the CEN
register through a minimum inverter. The enable is now eight stages after the clock and ACC has
a 1.26 um / 2.52 um inverter. These delays were seen in runs with the coarse step described
below, so they carry its error of up to about 0.1 ns, and with a 50 ps step every row now opens
within 15 ps of the others at ss.

SAE moved with the previous access
----------------------------------

In a read that followed a write, SAE came about 0.07 ns later than in a read that followed a
read. Part of it was real: READ, which gates the driver's NAND, came from a minimum inverter and
arrived late after a write. It is now 8 um / 4 um. The larger part came from the simulator:
with a step limit of 0.5 ns (or 5 ns with device bypass), ngspice took only three to five time
points over the 0.35 ns read window, and the bitline and SAE edges were misplaced by tens of
picoseconds. At fs one read showed a differential of 9 mV with those settings and 259 mV with
a 50 ps step limit and no bypass. The macro bench, which measures clock_to_q and bitline_diff,
now runs with a 50 ps step limit and no bypass. The checkerboard and march benches only read
bits and keep the cheaper settings. Both statements were superseded: the macro bench's step
control is described in CI over its 120 minutes, and that of the checkerboard and march
benches in Step control of the benches that read bits.

SAE early at fs and late at sf
------------------------------

Runs with the coarse step showed SAE late at sf, 1.4 V, 0 C (low bitline below half VDD) and
early at fs (a differential under 100 mV), and the sizes were moved to close that spread: a
narrow NAND (6 um nfets), a wide first stage (16 um) and a 0.18 um pfet in each row's first
delay inverter. Those runs are not reliable to better than about 0.1 ns (see above). With the
50 ps step and the extracted wire loads, the sizes give between 270 mV and 420 mV at ss, sf and
fs (read-path runs of 330 ns), so they were kept. The dummy row first opened straight from its
row select, two gate delays ahead of the rows. With the extracted wire loads that lead made SAE
fire before the bitline began to fall, and the dummy row now uses the rows' own driver again.

March deck time steps
---------------------

ngspice lowers trtol from 7 to 1 in any deck that holds an XSPICE device. In the march bench the
adc_bridges alone gave 3903 time points over the first 450 ns at tt, against 2208 for the same
accesses driven by PWL sources. `set xtrtol=7` in the deck's control section restores the
default, and the march deck now takes about 23 points around each clock edge, like the
checkerboard deck. The march deck's step control was changed again (see Step control of the
benches that read bits).

Sense amplifier output path
---------------------------

At ss, Q rose in 0.7 ns into 20 fF through a 1.5 um / 0.25 um pfet, and its fall waited for QIB
to rise through a 0.84 um keeper pfet. The Q driver is now 4.0 um / 0.18 um and 2.0 um, the
keeper is asymmetric (1.68 um on QIB, 0.42 um on QI), and the set-stack feet share the same
7.0 um of SAE gate as before (1.0 um on QI, 2.0 um on QIB). The latch-node inverters are twice as
wide with the pfet as wide as the nfet at 0.25 um, which keeps their trip point below VDD/2
(0.57 V at ss, 0.65 V at fs, 1.4 V, 85 C). A 0.18 um pfet there would trip at 0.707 V at fs.
The inverters were later brought back to 1.0 um, with the same ratio (see Latch nodes behind the
isolation devices).

Latch nodes behind the isolation devices
----------------------------------------

In the clean-clone CI run of 8e05a0d the latch nodes carried 33% to 43% of the bitline
differential at SAE (macro bench, sense_node_diff against bitline_diff, 112.1 mV against
295.7 mV at ss). The loss was split at ss and sf, 1.4 V, on the column bench with SL, SLB and
ISO saved (a scratch copy of the bench, tree of 110762d), with the named devices edited in the
extracted column and, where their sizes changed, in the schematic too. The figures are those of
the reads of row 0 and row 15.

=======================================================  =============  ========  ==========
Case at ss, 1.4 V, 0 C (sf where named)                  Latch share    Latch     Bitline
=======================================================  =============  ========  ==========
Column as drawn at 8e05a0d                               34% to 35%     95 mV     278 mV
Column as drawn at 8e05a0d, sf                           30%            93 mV     314 mV
SL to SLB coupling (4.25 fF) moved to ground             37%            104 mV    281 mV
Isolation pfets 3.0/0.18                                 60% to 61%     131 mV    216 mV
Isolation pfets 4.0/0.18, ISO driver twice as wide       66% to 67%     142 mV    213 mV
Isolation 4.0/0.18, SAE 0.16 ns later (two inverters)    58% to 59%     264 mV    447 mV
Isolation 4.0/0.18, SAE 0.27 ns later (four inverters)   46% to 47%     316 mV    677 mV
Isolation 3.0/0.18, 12 or 10 replica cells on RBL        60% to 61%     147 mV    242 mV
=======================================================  =============  ========  ==========

The lag follows a first-order path. In the last 0.3 ns before SAE at ss the low bitline falls
from the precharge level at a rate that rises to 1.1 V/ns at SAE, while the word line is still
rising (81% of VDD at SAE), and SL trails it by the slope times a time constant near 0.17 ns.
An AC analysis of the extracted column at ss with ISO high gave 29.8 fF for each latch node in
differential mode: 15.1 fF of wire, in which the 4.25 fF between SL and SLB counts twice, and
14.7 fF of devices. Of the schematic amplifier's 11.1 fF, the latch-node inverters took 4.4 fF,
the input pair 4.3 fF, the pull-ups 1.7 fF and the isolation devices 0.7 fF. The coupling
alone was worth 3 points of share. A wider isolation device lowers the resistance, but it also
ties more of the latch node to the bitline, so the bitline differential fell (278 mV to 213 mV
at 4.0 um). Firing SAE later made the share worse, because the bitline still accelerates there.
Fewer replica cells on RBL moved SAE by only 15 ps (12 cells) and 20 ps (10 cells), since RBL
is a small part of the WL-to-SAE delay.

Between SAE and ISO the latch regenerates with the bitlines on its nodes. ISO rises 0.37 ns
after SAE at ss (0.32 ns at sf), and in that time the latch pulls the low bitline from 1.15 V to
about 0.45 V. A driver four times as wide brought ISO to 0.26 ns after SAE but lowered no supply
current, because the open cell takes the bitline to 0 V anyway before the word line closes.

The isolation devices' gate charge is the limit. ISO switches in every read and write, so each
0.4 um of isolation width at 0.15 um costs about 3 uA of supply current at tt, and the supply
current row had 4 uA left. The column was therefore redrawn to take capacitance off the latch
nodes first: SL and SLB run on tracks 0.5 um further apart and on met3 links 2 um apart, the
pull-ups sit on one island a b b a about a shared SLB contact without their dummies, and each
isolation device is two fingers about one latch-node contact. That took each node's wire from
11.2 fF to 8.8 fF and the coupling from 4.25 fF to 2.33 fF. The latch-node inverters went back to
1.0 um. The isolation device is 0.15 um long, because ISO is low in standby, so its leakage when
off does not count. Each width was run in the macro bench (`signoff sim` of the macro bench at tt
and ss on scratch trees with the redrawn column):

=====================  ===========  ===========  ============  =================
Isolation pfets        Share, tt    Share, ss    idd at tt     Clock to Q at ss
=====================  ===========  ===========  ============  =================
1.0/0.18, 8e05a0d      35%          38%          246.0 uA      3.91 ns
1.2/0.15, redrawn      54%          55%          241.6 uA      3.96 ns
1.6/0.15, redrawn      61%          63%          244.6 uA      3.96 ns
2.0/0.15, redrawn      67%          68%          247.6 uA      3.96 ns
=====================  ===========  ===========  ============  =================

The first row is the CI run of 8e05a0d. The 1.6 um device is kept, and its row is that of the
read-timing run of 654ba33. The latch nodes then carry 175.3 mV at ss against 112.1 mV before,
on a bitline differential of 277.3 mV against 295.7 mV. The aim of at least 75% at every corner
is not met: at the supply current's margin, the isolation device's time constant stays near
0.1 ns against a bitline that has been falling for about 0.3 ns at SAE. It is listed in
signoff/pending. Closing the selected row at SAE, together with ISO closing at SAE, would save
the bitline's swing below the SAE level, which is the supply current that a wider isolation
device needs.

Offset memory in the offset bench
---------------------------------

A draft offset bench with 2.4 ns between reads showed up to 5 mV of offset that followed the
previous decision, because the losing latch node recharges only through its isolation pfet. The
bench now leaves the macro's own SAE-low time (9.28 ns at ss) between reads, and the two
previous states of Q then differ by 0.23 mV on average.

Offset bench on the read path
-----------------------------

The read-path offset bench (`benches/sense_amp_read.sp`, bench sense_read) reads row 0 of the
extracted column at 50 MHz with
the schematic control, row decoder and replica, so that the sense amplifier under test (a
schematic `wimsa_sense_amp`) sees the macro's own read. Its inputs come from these blocks:

==================  ==============================================================================
Node                Source in the bench
==================  ==============================================================================
SAE                 The replica's SAE driver, loaded by 15 more sense amplifiers and 20 fF of wire
ISO                 The control block's SAE OR WE gate
PCH_B               The control block, on the extracted column's precharge
WL0, RWL0           The row decoder, loaded by the other 15 columns' gates and wire
BL                  Discharged by row 0's cell through the extracted column's bitline
BLB                 Set to VDD less the searched drop while the precharge is off, then floating
==================  ==============================================================================

The extracted column's own sense amplifier is held off (SAE low, ISO high), because its input
pair is merged into one instance of four fingers a side, which would share one mismatch draw.
The first read leaves BLB at the precharge level and gives the swing of BL at SAE. Each state of
Q then gets seven reads that bisect the drop from 0 to twice that swing. Every read leaves
Q as the previous state of the next one, which is read for that state's search, so the reads
follow each other at the clock's own SAE-low time. Once a state's search is done, a read at
either end of the range sets Q for the other. A read's decision is Q just before the next clock
edge, after SAE has fallen. The offset is the mean of BL - BLB at SAE's half-VDD crossing in the
read of the highest drop that decided 0 and that of the lowest drop that decided 1. The bracket
is taken on the drop, because at ff, 1.95 V the level at SAE carries 2 mV to 4 mV of noise from
the step, and a bracket taken on it crossed. `wimsa.sense_offset` prints the state of larger
magnitude with its sign, and fails when a state has no read on either side of the decision, when
Q sat between the rails before or after a read, or when the bracket is wider than 0.5% of VDD.

With the bitlines falling, the latch nodes lag BL behind the isolation devices, so the latch
flips with BL still tens of millivolts below BLB at SAE, and the offset has a mean well below
zero. That lag takes its own share of every read's differential in the macro. Every block of
the bench carries its own mismatch, so the slope of BL and the time of SAE move from sample to
sample, and the lag moves with them. The offset's spread therefore holds the lag's spread
beside the latch's own mismatch.

The sense amplifier's offset at ss, 1.4 V, 0 C, schematic sense amplifier:

==============================================  =======  ==========  ==========  ==========================
Bench                                           Samples  Mean        Sigma       Run
==============================================  =======  ==========  ==========  ==========================
PWL SAE and ISO, bitlines settled before SAE    40       not kept    9.97 mV     CI run of eba779e
Read path of the blocks, extracted column       28       -80.4 mV    33.1 mV     see below
==============================================  =======  ==========  ==========  ==========================

The second row is `signoff sim signoff/wimsa.toml sense_amp --corner ss --samples 40 -j 2` on
commit 701e782, stopped after 28 of its 40 samples for lack of time. Every one of the 28 bracketed
the decision from both states of Q. The two states' offsets agreed within 0.25 mV in 21
samples and differed by 1.0 mV to 12.3 mV in the other 7. In those samples the first read's
swing at SAE had a mean of 276.6 mV and a sigma of 55.8 mV, and the offset followed it: a straight-line fit gives -0.51 mV of offset per mV of swing (correlation
-0.86), and the offsets lie about that line with a sigma of 17.4 mV. The rest of the change from
the PWL bench was not split into its parts (the isolation devices' mismatch, which sets the lag
at a given slope, the lower common mode, and BL's further fall while the latch decides). With
the 295.7 mV at SAE of the macro bench (CI run of eba779e), the goal sense_margin would be 8.9
with this bench, against at least 6. At ss, 1.2 V two samples gave -111.1 mV and -85.2 mV, each bracketed by its
search (`--at vdd=1.2`, commit 701e782). Without mismatch the bench gave -36.2 mV at ff, 1.95 V
(`--corner ff --samples 0 --at vdd=1.95`, commit 701e782 with the post of f8f1065) and
-51.1 mV at tt (commit f8f1065). Those runs searched up to 1.25 times the swing. At fs that range
did not reach the decision, and the priming read then repeated without end, so the range now
reaches twice the swing and the search stops after 21 reads. With that change fs gave -17.9 mV and
sf -129.8 mV without mismatch (commit 2038c60). The 28 samples at ss were not repeated with the wider range.

One sample takes about 180 s to 200 s of CPU at ss on this 8-core machine with other runs
beside it. Each read is a whole 20 ns cycle of the control, decoder, replica and 16 sense
amplifiers (about 7 s of CPU), a sample needs 15 to 18 reads after the supply ramp and the write,
and loading the netlist takes 15 s to 20 s. In runs without mismatch
at ss, a 2 ns step limit in place of 0.1 ns saved 15% of the analysis time, but gave a swing
48 mV larger, and two reads at the same drop differed by 25 mV at SAE against 0.04 mV with the
0.1 ns limit, so the bench keeps 0.1 ns.

At that cost the row's 40 samples would add about two hours of CPU to CI, about 25 minutes of
wall time at five runs at once, which CI does not fit beside its other runs. The signed bench,
`benches/sense_amp.sp`, is therefore still the PWL bench, whose SAE, ISO and bitline levels are
typed in from a read-timing run of a commit that is not in the history, and the read-path bench
runs outside CI for the failure-probability sweep. Both are listed in signoff/pending. The
bench was developed as `benches/sense_amp.sp`, so the runs named above ran it under the bench
name sense_amp. (The signed bench was later replaced, see Signed offset bench.)

Signed offset bench
-------------------

The signed bench of the offset row (`benches/sense_amp.sp`, post `wimsa.sense_amp_offset`)
reads one schematic amplifier through the macro's own timing blocks at a cost that fits CI.

==================  ==============================================================================
Node                Source in the bench
==================  ==============================================================================
SAE                 The whole replica (its SAE driver and 15 fF), its 16 cells on the bench's
                    dummy word lines, with 20 fF of wire and the other 15 amplifiers' SAE gates
ISO                 The control block's isolation gate (SAE OR WE, WE low), 20 fF of wire and the
                    other 15 amplifiers' isolation gates
BL, BLB             The bitline capacitance of the extracted column, less what the bench's own
                    devices put on it, discharged by a replica cell on each bitline
PCH_B, WL, RWL      Edges with the 2% to 98% points of a run of the read-path bench (ss, 1.4 V)
==================  ==============================================================================

Each sample runs eight searches: BL or BLB falling, normal or stress read, Q at 0 or 1 before.
Each search bisects the drop on the high bitline from 0 to half of VDD in seven reads, about 60
reads a sample. A read's differential is the high bitline minus the falling one at SAE's half-VDD
crossing, and the offset is the differential at which the decision flips, so a positive offset
opposes the read. The run's figure is the highest of the eight, with its sign. A read in which
SAE does not fire or Q does not settle at a rail, or a search that does not bracket its decision,
fails the run, so no sample is dropped. The other 15 amplifiers are their gate load on SAE and
ISO, because 15 real instances cost 165 s a sample, and a test checks those widths against the
amplifier.

The same 10 fixed-seed samples at ss, 1.4 V, 0 C (offsets in mV, mean and sigma):

=========================================  ===============  ===============  ================
Bench and circuit                          Worst case       BL falling,      Run
                                                            normal read
=========================================  ===============  ===============  ================
Read-path bench, isolation 1.0/0.18        (one case)       87.6 / 38.2      sense_read, 110762d
Signed bench, isolation 1.0/0.18           110.4 / 25.8     93.9 / 37.4      sense_amp, be75754
Signed bench, isolation 1.6/0.15           25.3 / 20.0      15.7 / 24.6      sense_amp, ee411cb
=========================================  ===============  ===============  ================

The read-path bench gives its offset as BL - BLB at the flip, which is -87.6 mV there. The two
benches agree within 6.3 mV in the mean and 0.8 mV in sigma on the case that both read. In the
redrawn column the offset's mean falls by 85 mV, because the latch nodes follow the bitline
closely. A sample costs 26 s to 29 s of CPU at ss. On the old circuit at 1.4 V, the worst case
was 51.4 / 18.2 at tt, 20.7 / 8.4 at ff, 165.2 / 30.6 at sf and 0.6 / 5.1 at fs.

Problems met while building it:

- PWL sources repeated with r=0 showed a false level for one step at 1.2 us (the 60th cycle),
  so SAE was already high at the start of a read. Each edge is now a sum of PULSE sources.
- A count read back from a .param through a source compared as above its integer, so every
  search took eight reads. The bench rounds it with floor.
- A meas max over the first 0.5 ns of a cycle found no time point under the 1 ns step limit.
  SAE's level at the start of a cycle is now a find at a time.
- Near the decision Q took more than 6 ns to resolve, and judged from 9 ns into the cycle it
  counted as unsettled. Q is now judged over the read's last 4 ns.
- With word-line edges given by their 10, 50, 90 and 98% points only, WL ran 70 mV low near 75%
  of VDD and BL fell about 20% slower than on the read path. The 2, 30 and 70% points are kept.
- Edges made by logistic B sources gave differentials that were not linear in the drop at 1 ns
  and 0.2 ns step limits, over 100 mV off against a 50 ps run, and were dropped.

The bench keeps a 1 ns step limit. Against a 50 ps limit, single cases of samples 1 and 2 at ss
moved by -11.3 mV to +2.5 mV (up to about 5 mV at 100 ps), and the worst case by 0.5 mV and
6.2 mV, for 26 s a sample against 36 s. That, the schematic amplifier without the extracted
latch-node wiring, and the ss edges at every corner are listed in signoff/pending.

Drawn column
------------

KLayout's psd.1 flagged gaps under 0.38 um between implants drawn device by device in the
precharge, so each device row is now covered by one implant rectangle. Magic flagged licon.9
and psd.5a where the last wiring track left 0.215 um from a poly contact to P diffusion, and
diff/tap.10 where the N tap ran to the cell edge with the well. The first extraction gave 10.8 fF
on SL and 9.8 fF on SLB, because SLB's link ran beside TAIL's and SL's beside ISO. The links now
run together, away from other nets, and the pair extracts at 11.16 fF and 10.61 fF. The rest of
the difference comes from stacking the two tracks and is not mended yet. (The links were later
moved 2 um apart, see Latch nodes behind the isolation devices: 8.80 fF and 9.01 fF.)

The extraction gives 15.5 fF of wire on each bitline, against the 8 fF estimate, and 2.8 fF and
3.7 fF a column on WL and RWL, against 0.7 fF. The macro's schematic columns now carry these
figures as wire loads, which made the read slower than the replica: SAE fired before the low
bitline began to fall at every corner (a differential of 14 mV to 76 mV in a 50 ps step run),
until the dummy row's lead was removed.

The P tap under each VSS rail ran to both cell edges with its PSDM, so the ten P taps had no
implant enclosure at either edge (psd.5b, 20 places). The sign-off's DRC passed the column: the
kit's KLayout deck that it runs holds no nsd.5 or psd.5 rule, and Magic's rules did not flag
it. Each P tap now stops 0.135 um, half the tap spacing, short of each edge, which keeps the
0.125 um enclosure and leaves abutting columns' taps 0.27 um apart (difftap.3). The layout script
measures nsd.5a, nsd.5b, psd.5a and psd.5b on the drawn column and stops on a miss; the planted
fault p_tap_cell_edge puts the taps back on the edges and must stop it. Against the column drawn
before, signoff's extraction has the same devices and capacitors, none of which moved by more
than 0.1 aF.

Extracted column in the macro
-----------------------------

Each instance of a kit transistor holds its own copy of the kit's binned models, and Magic writes
every finger of a wide device as an instance of its own. The extracted column as extracted made a
macro run at tt take 381 s of CPU and 4.6 GB, so six runs no longer fitted the machine. The
macro, checkerboard and march benches now simulate the extraction with the parallel fingers of
each device merged into one instance of m fingers (make merged: 267 instances to 171), and a
macro run at ss holds 3.35 GB.

With the extracted column in place of the schematic, the low bitline at ss, 1.4 V, 0 C was down
to 0.553 V at SAE in a normal read (below half VDD), while stress reads were on time. The
extraction couples WL and RWL by 1.2 fF a column, more than WL's 0.81 fF to ground, so in a
normal read, where RWL rises first, RWL lifts WL and the row opens about 0.25 ns earlier than in
a stress read. The replica's dummy word lines had their loads to ground only, so DWL rose at the
same time in both modes and SAE came late in normal reads. The dummy loads are now split as in
the drawn row (26 fF on DWL, 40 fF on DRWL and 19 fF between them), and the low bitline at SAE
is 1.018 V at ss in normal reads (run named in the read-timing table).

The first mismatch sweep of the column bench after this change read 8 wrong bits in 6 of 20
samples at ss in normal reads, with a lowest differential of 14 mV (65 mV without mismatch).
The column bench loads its word lines with the other 15 columns' wire to ground, so its row
had no WL lead while the replica now had one, and SAE came early in normal reads. The bench's
5 ns step limit added to it: one failing sample read right, at 51 mV, when rerun with a 50 ps
limit. The bench's row loads now carry the same 1.2 fF a column between WL and RWL, and it runs
with the macro bench's 50 ps limit: 284 mV at ss and 218 mV at fs without mismatch. The macro
bench itself left the 50 ps limit later (see CI over its 120 minutes), and the column bench kept
it.

SAE to Q is 1.08 ns at ss on the extracted column against 0.585 ns on the schematic: the latch
nodes SL and SLB extract at 4.25 fF to each other and 3.26 fF and 2.76 fF to ground, which
the schematic did not carry. This is not mended, and with CLK to WL at about 2.4 ns clock_to_q
is about 4.2 ns at ss against the aim of 3 ns (the specification allows 8 ns). The macro bench
later measured 3.91 ns at ss (see Macro bench step control with the extracted column).

Macro bench step control with the extracted column
---------------------------------------------------

The macro bench's 50 ps step limit is its largest cost in CI, so coarser step control was
tried on the macro bench at ss, 1.4 V, 0 C with the merged extracted column (about seven runs
sharing 8 cores, wall times of each run):

========================  ===========  ==========  ============  ======  ==========
Step control              clock_to_q   diff at     CLK to WL     Time    Wall time
                          (ns)         SAE (mV)    (ns)          points  (min)
========================  ===========  ==========  ============  ======  ==========
50 ps limit               3.908        297.5       2.12 to 2.33  10,315  11
50 ps limit, bypass       3.908        295.9       2.12 to 2.33  10,315  9.3
0.1 ns limit, bypass      4.010        309.8       2.20 to 2.22  5,413   5.5
0.2 ns limit, bypass      4.167        315.1       2.25 to 2.37  3,134   4.1
========================  ===========  ==========  ============  ======  ==========

A coarser limit moves the word line's edge by up to 0.25 ns and clock_to_q by up to 0.26 ns,
and the differential at SAE with it, and device bypass alone saves 15% of the time but moved
leakage_per_bit from 0.353 nA to 0.320 nA (10%). The macro bench stayed at 50 ps without
bypass, until the step was handed to the truncation error (see CI over its 120 minutes). The
checkerboard and march decks only read bits, and keep their 5 ns limit with bypass. This no
longer holds (see Step control of the benches that read bits).

Crossings
---------

At fs, 1.95 V, 0 C the read SNM was not measured in 38 of 40 samples, and at sf, 1.95 V,
0 C in one: the forced-node transfer curve of the read butterfly jumped from 0.99 V up to
1.78 V and back within 15 mV of the forced node. The half-cell is bistable there. Its read
device on the forced side carries the forced node's current into the shared foot X, which
weakens the other read device's pull-down of the response node. With fast n devices at 1.95 V
this loop's gain passes one in most samples, and the DC sweep lands on either branch. The SNM post rejected
the curve as not monotonic. It now takes a curve that is two-valued over at most 2% of its
sweep as the band between its lower and upper envelope and measures each lobe on the branch
that makes it smaller; a wider two-valued stretch is still rejected. The cell itself was not
changed.

Collar hand-over on a short BIST_GO pulse
-----------------------------------------

A low pulse on BIST_GO that spanned a falling edge of CLK but no rising edge switched the
collar to the functional pins for one access, while the self-test, which samples BIST_GO at the
rising edge, never saw the pulse and went on with its march. The macro then registered a host
access in place of a self-test operation, and a good memory failed the march. A high pulse of
the same kind in functional mode dropped a host write. The collar sampled BIST_GO on the falling
edge and the self-test on the rising edge. The collar now samples BIST_GO at the rising edge
and launches its select from that sample on the falling edge, so the two always agree. The
self-test's RTL bench (`benches/bist_rtl`) holds both pulses as cases. The hand-over rule for
functional accesses follows from this sampling (datasheet, Self-test).

Model of the bitline differential
---------------------------------

The first cut of the model took one lumped bitline capacitance from a 1 MHz AC run of the
extracted column (55 fF at tt, against 15.5 fF of wire capacitors in its netlist) and read
29% low in normal reads and 39% low in stress reads at tt. The isolation device puts the sense
amplifier's input node (about 26 fF) behind 3.6 kOhm to 7.4 kOhm, so at the start of a read
the bitline sees only its own 27 fF to 31 fF. The model now integrates both nodes with the
isolation device's resistance between them, all three measured on the extracted column in
the develop state. Integrating from the word line's 50% crossing then still read 14% to 19%
low at ff, where SAE comes only 0.09 ns after that crossing and the cell conducts well before
it. The model now integrates along the word line's edge from the replica-path run, from its
10% crossing, with the cell current tabled against both the bitline and the word-line voltage.
It then agrees with the extracted column within 6.7% at every corner in both modes (model
bench at each corner, run on the tree of commit 8b6cb9d with the model added).

Failure model from the devices
------------------------------

The failure model (`wimsa/failure`, `make failure-probability`) was reworked in three ways.

The latch-node differential at SAE is integrated per cell sample. The bitline falls by the
cell's current, and the latch node follows it through a first-order path whose time constant
and share of the other node's swing are fitted to a steady 50 MHz read of the extracted column
(233 ps in normal and 221 ps in stress reads at ss, 1.4 V, with the isolation devices of
110762d, and a share of 7% through the SL to SLB capacitance). A weak cell's slow bitline so
gets its own small lag. The latch's own offset is kept apart from the lag: it is half the
difference of what the offset bench's normal reads need with BL and with BLB falling, applied
against both stored values.

The tails come from scaled-sigma sampling ("Fast Statistical Analysis of Rare Circuit Failure
Events via Scaled-Sigma Sampling for High-Dimensional Variation Space", Sun et al., IEEE TCAD
2015) through the kit's mismatch_factor, which multiplies every device's threshold shift. In
the one-cell deck at ss, 1.4 V, 20 samples gave a read-current sigma of 9.35 uA at factor 1
and 27.4 uA at factor 3. signoff refuses that setting for the bitcell bench, whose deck never
uses it, so the model bench runs the bitcell bench's deck through its own header as its part 5.
Sample n has seed n at every scale, so the scaled samples are the same draws times s, and the
90% interval is a bootstrap that resamples seeds across the scales. Problems met on the way:

- With 80 cells at scale 6 and 40 at 8, the failure count at ss, 1.4 V fell from 6 to 1 and the
  fit ran to 1e-48. Every scale above 1 now holds the same seeds, so that counts rise with s.
- With failures at two scales only, the fit's three coefficients followed the step from none
  to some (below 1e-300 at ss, 1.4 V). A fit now needs failures at three scales.
- A negative curvature term (tt write margin, 1, 1 and 6 of 60 at scales 4, 6 and 8) gave
  4.5e-4, so the term is held at zero or above.
- Scales 4 to 8 cannot separate the curvature term from the power of s: the tt stress SNM
  counts of 1, 2 and 6 of 60 fit a power law at 2.2e-4, which a plane at 8.5 sigma also gives,
  so the planar bound of the same counts caps the fit.
- At scale 12, two of three bitcells at ss, 1.4 V gave no butterfly. At scales 6 and 8, cells at
  sf and tt gave no write margin, which now counts against the write margin alone. Most of
  them had taken the written state before their ramp (Write margin of a cell with one stress
  state).

For a plane at 4 sigma with 1000 samples a scale, 20 repeats of the estimator scattered by a
factor of about 3, and its 90% interval held the true value in 19 or 20 of 20 with four scales
and 16 of 20 with three. Against 1000 plain samples at ss, 1.4 V (commit bc2f228, isolation devices of 110762d) the
scaled estimate was 1.4e-3 (2.8e-6 to 7.8e-3) against 4.0e-3 (1.4e-3 to 9.1e-3); on the redrawn
column (`tables/failure_check.rst`, runs of de90270) it is 1.36e-3 (2.75e-6 to 7.81e-3) against
4.0e-3 (1.37e-3 to 9.13e-3), so the two intervals overlap but the scaled one spans three
decades. The sweep of every corner and supply was estimated at about 5 hours of CPU at these
sample counts, but its 1.4 V step at a1c0ac7 alone took 25 minutes for the five corners at six
runs at once, so the whole sweep takes an estimated 2 to 3 hours on 8 cores. The sweep was then
run on the redrawn column (see the end of Attempts at the sf corner's Vmin).

On the redrawn column the model ran at 1.4 V only (`python3 -m wimsa.failure` with
`--supplies 1.4` at commit a1c0ac7, runs outside the repository, the sweep's step below 1.4 V
stopped by hand before it finished). The per-bit probability in normal reads, with its 90%
interval:

======  =============  ===========================  ===========================  ===========
Corner  Time constant  Normal read                  Stress read                  Offset
======  =============  ===========================  ===========================  ===========
tt      71 ps          5.2e-14                      7.0e-12                      2.0 / 6.8
ss      89 ps          2.3e-11 (to 1.6e-8)          1.5e-8 (to 3.3e-7)           5.5 / 17.6
ff      58 ps          1.3e-10 (write margin)       2.6e-10                      1.2 / 7.3
sf      90 ps          2.3e-9 (1.2e-11 to 9.7e-8)   1.8e-4                       6.8 / 25.9
fs      57 ps          1.6e-11 (to 1.7e-10)         3.4e-11 (to 7.1e-9)          1.0 / 10.4
======  =============  ===========================  ===========================  ===========

The offset column is the latch's own offset (mean and sigma in mV over 10 samples of the
signed bench, half the difference of its two polarities). The time constant of the latch node
behind the isolation devices fell from 233 ps to 89 ps at ss. By the estimate the normal read
meets 1e-9 a bit at 1.4 V at every corner but sf, where it is 2.3e-9, and the intervals' upper
ends pass 1e-9 at ss and sf. The sf corner's normal-mode Vmin therefore lies above 1.4 V and is
listed in signoff/pending. The attempts aimed at it follow in Attempts at the sf corner's Vmin.

Attempts at the sf corner's Vmin
--------------------------------

Each attempt reran, at sf, 1.4 V, 0 C, the model's runs that the change can move: the extracted
column's AC run and steady read (model bench, parts 3 and 4), the replica-path spread (part 2, 10
samples) and the signed offset bench (10 samples). They ran by `signoff sim` in scratch copies of
commit 97e0779 with only the named change, and the cell and bitcell runs of the 1.4 V run of
a1c0ac7, whose blocks are the same, were reused. The estimate is that of `wimsa.failure` on these
runs (probability a bit in normal reads, with its 90% interval, and the mechanism that leads).

==================================================  ===========  ======  ========  =======  ===============================  =========
Change                                              Offset (mV)  Time    Latch     Develop  Normal read                      Leading
                                                                 const.  diff.     sigma
==================================================  ===========  ======  ========  =======  ===============================  =========
None (runs of a1c0ac7)                              6.8 / 25.9   90 ps   194 mV    2.3%     2.3e-9 (1.2e-11 to 9.7e-8)       sense
1. SAE driver's first pfet 16 to 6 um               6.2 / 24.5   87 ps   190 mV    2.0%     2.2e-10 (1.1e-13 to 7.8e-8)      write
2. Isolation pfets 2.0/0.15                         6.2 / 24.1   74 ps   202 mV    2.3%     2.1e-10 (1.1e-13 to 7.0e-8)      write
3. ISO from the SAE driver's first stage            3.7 / 29.9   114 ps  199 mV    3.0%     1.8e-5 (1.9e-8 to 2.4e-5)        sense
3b. As 3, slower, with isolation pfets 2.0/0.15     3.8 / 24.2   77 ps   204 mV    3.1%     4.8e-8 (2.6e-10 to 4.2e-7)       sense
None, 40 offset samples (runs of a1c0ac7)           5.2 / 21.9   90 ps   194 mV    2.3%     1.8e-10 (8.4e-20 to 6.4e-8)      write
==================================================  ===========  ======  ========  =======  ===============================  =========

The offset is the latch's own (mean / sigma), the time constant and the latch-node differential
at SAE are those of the model's nominal normal read, and the develop sigma is the replica-path
deck's, relative to the develop time.

1. Timing. A narrower first pfet in the SAE driver lowers its trip point on RBL, so SAE should
   wait for more of the bitline's fall. The develop time went from 715 ps to 711 ps: the pfet's
   smaller gate load lets RBL fall faster by about as much as the lower trip point adds.
2. Sense amplifier. Isolation pfets of 2.0 um in place of 1.6 um (edited in the extracted
   column's netlist, the schematic and the offset bench's gate load; not redrawn) cut the time
   constant from 90 ps to 74 ps and added 8 mV at the latch nodes. In the macro bench the width
   sweep of Latch nodes behind the isolation devices gave 3 uA more supply current at tt.
3. Timing of ISO. The replica's SAE driver took over the isolation gate: a half-size copy of
   SAE's NAND on SN, then a NAND of that and WE's complement into the isolation gates, so that
   ISO rises beside SAE instead of two gates after it. In the column bench at ss (`signoff sim`
   of a scratch copy with SL, SLB and ISO saved) ISO's half-supply point came 0.02 ns after
   SAE's, against 0.41 ns before, and the bench's supply current from 130 ns to 250 ns fell from
   112.5 uA to 95.7 uA, since the latch no longer drags the low bitline. But the isolation pfets
   then turn off before the tail has started the latch, which holds 122 mV against 153 mV
   before, and the offset bench's worst case at sf ran from 141 mV to 234 mV over its samples,
   against 31 mV to 114 mV, because the lag is never made up. With the copy's nfets at 1.0 um, ISO came 0.24 ns
   after SAE at ss and the latch's own offset at sf was 4.5 / 25.6 mV, the same as before.
   With 0.5 um nfets and a 12 um pull-up, 0.44 ns. Row 3b (1.0 um nfets and 2.0 um isolation
   pfets) gave ISO 0.12 ns after SAE at tt, a latch share of 63% to 65% against 57% to 59% in
   the column bench at tt, and 164.7 uA against 166.7 uA there, so the earlier ISO paid for the
   wider isolation devices' gate charge. Its estimate is still worse than the circuit's.

Two offset-bench runs at sf (10 samples, scratch copies) looked for the source of the offset:
with the pull-ups at 1.0/0.5 it was 6.1 / 26.1 mV, no change, and with ISO made an ideal
source that switches within SAE's rise through 30% of the supply, the latch's own offset fell
to -9.3 / 10.3 mV, but the worst case ran from 133 mV to 187 mV, for the same reason as in
attempt 3. A sharp isolation edge lowers the latch's own offset, and an early one gives up the
lag; no driver that gives both was found.

The estimate moves with the offset's sigma far more than with these changes. With the runs of
a1c0ac7 and only the sigma changed, 20 mV and 15 mV gave 1.6e-10 and 1.4e-10, a time constant
0.7 times as long 2.1e-10, and a develop time 5% longer 1.7e-10. A sigma from 10 samples has a
90% interval of 0.73 to 1.65 times its estimate; at its ends (18.9 mV and 42.6 mV) the normal
read gave 1.5e-10 and 7.6e-4 a bit. Attempts 1 and 2 moved the estimate less than the sampling
of the sigma alone does, and the offset of each was drawn anew, since every change renumbers
the mismatch draws. The model's interval holds the cells' and bitcells' sampling only, so it
leaves this out.

None of the three attempts is kept. A 40-sample offset run at sf on the circuit of 97e0779
(`signoff sim ... sense_amp --corner sf --samples 40 --at temp=0 --at vdd=1.4`, scratch copy)
gave the latch's own offset as 5.2 / 21.9 mV, and with it the normal read's estimate is 1.8e-10
a bit at sf, 1.4 V (last row), under 1e-9, with the interval's upper end at 6.4e-8. The model
now takes 40 offset samples at each corner.

The sweep (`python3 -m wimsa.failure` as `make failure-probability` runs it, 7 runs at once, on
the tree of de90270) then ran every corner and supply. Its 1.4 V runs but the offset runs, and
tt's runs at 1.3 V and 1.2 V, were those of a1c0ac7, whose blocks, benches and layout are the
same, kept by `--reuse`. The runs took about 95 minutes of wall time on 8 cores beside the 1000-sample
check, and the estimates, once side by side on 8 workers, 8 minutes. The normal read's Vmin by
the estimate (`tables/failure_probability.rst`):

======  ==================  ===========================  =========================================
Corner  Vmin, normal read   Upper end of the interval    Note
======  ==================  ===========================  =========================================
tt      1.10 V              1.10 V                       a block fails at 1.0 V
ss      1.20 V              1.78 V                       a block fails at 1.1 V
ff      above 1.95 V        above 1.95 V                 5.6e-9 at 1.95 V, the write term's bound
sf      1.26 V              above 1.95 V                 1.8e-10 at 1.4 V (to 6.4e-8)
fs      1.10 V              1.10 V                       a block fails at 1.0 V
======  ==================  ===========================  =========================================

At sf the estimate meets 1e-9 from 1.26 V up. At ff it stays at or below 1.3e-10 up to 1.8 V,
but at 1.95 V, 85 C the write term's failures are too few for a fit and its planar bound, 5.6e-9,
is taken as the estimate, so the Vmin reads above 1.95 V. The interval's upper end passes 1e-9
at ss up to 1.78 V, and at ff and sf up to 1.95 V, and the interval leaves out the offsets'
sampling. These stay listed in signoff/pending. The screen table first chose 1.0 V, which only ff
reached, so the screen now takes only supplies that every corner reached, and then finds none
(listed in signoff/pending as stress_screen).

Write margin of a cell with one stress state
--------------------------------------------

In the failure tables of de90270 the ff corner's normal-mode Vmin read above 1.95 V, because
the write term at 1.95 V, 85 C was left at its planar bound of 5.6e-9. A rerun of that
condition's bitcell samples (`signoff sim` of the model bench's part 5 at scales 1, 4, 6 and 8,
scratch folder, commit 2257937) showed that no sample had a low write margin. The samples that
failed were those without one, 1 of 60 at scale 4, 8 at 6 and 20 at 8, and every one of them had
a negative stress SNM. Their BLB-side ramp gave no figure, because the cell did not start in the
state that the write flips.

Between the set pulse and the ramp the bench holds both bitlines at the supply with WL high,
which is the stress-read condition. A cell whose stress butterfly keeps one state only falls
into it there. When that state is the one that the ramp is to write, the write has nothing
left to do, but the post reported no margin and the model counted a failed write. In normal
operation WL rises only for writes, so such a cell is a stress-read failure, which the model
already counts in the stress SNM term, and not a write failure.

The bench is unchanged. The post now gives a side whose cell takes the written state before its
bitline has fallen by 5% the supply as its level, provided that the other side flipped under
its ramp, which shows that the cell can be written. A cell that settles late into the state
that its write flips (tt, 1.3 V, scale 8, settled 15 ns after the ramp began) is measured from
there. One at ss, 1.3 V, scale 8 settled only with its bitline 13% down, never flipped, and still
counts as a failed write, as do two cells at fs, 1.3 V, scale 8 that never flipped. The failure
model now reads the bitcell margins from each sample's curves with the post of the tree that
makes the tables, not from the figures that the runs printed.

In the sweep at dd8c1db, at every corner and supply, up to 1 of 60 samples at scale 4, 8 at
scale 6 and 20 at scale 8 (ff, 1.95 V) had taken the written state before a ramp. None at
scale 1 had, so the bitcell bench's rows take the same path as before, and `signoff sim` of
the bitcell bench at tt on dd8c1db met its rows (read_snm 284.4 mV, write_margin 520.3 mV).

The sweep (`python3 -m wimsa.failure`, 7 runs at once) ran every corner's runs from 1.95 V to
1.3 V at dd8c1db in 83 minutes on 8 cores. Its steps below 1.3 V ran corner by corner side by
side at 33e695f, whose blocks, benches and layout are the same, in 42 minutes, and the tables
were made from those runs (`--table-only`, 10 minutes on 8 workers), last at 03ee77d, whose
header text says how a margin that a sample does not give is counted. The 1000-sample
check of `tables/failure_check.rst` was not rerun, because it compares the sense term, which
the change does not touch. Every Vmin from the failure-probability table:

======  =================  =================  =================  =================
Corner  Normal read        Upper end          Stress read        Upper end
======  =================  =================  =================  =================
tt      1.10 V             1.10 V             1.24 V             1.34 V
ss      1.20 V             1.78 V             1.57 V             above 1.95 V
ff      1.00 V             1.00 V             above 1.95 V       above 1.95 V
sf      1.26 V             1.84 V             above 1.95 V       above 1.95 V
fs      1.10 V             1.10 V             1.34 V             above 1.95 V
======  =================  =================  =================  =================

The normal read's estimate now meets 1e-9 a bit from 1.26 V up at every corner, and at 1.4 V
the sense term leads everywhere (5.1e-11 at sf, 1.8e-11 at ss). Where the sweep reached it, a
block fails at 0.9 V (ff) to 1.1 V (ss). The interval's upper end still passes 1e-9 at ss up to
1.78 V and at sf up to 1.84 V, which stays listed in signoff/pending. At ff the stress read's estimate at 1.95 V is
5.6e-9, from the stress SNM, and at sf 7.1e-5, the sense term's planar bound.

Hold leakage
------------

The macro bench's standby current at ff, 1.95 V, 85 C is 11.4 uA (44.4 nA a bit), against a
stretch limit of 1 nA a bit. The standby bench (`make standby`, `tables/standby.rst`) puts
each block on a supply of its own and ends with the macro bench's last accesses, a write and a
read of word 10 with the clock stopped after the read. Its total agrees with the macro bench
within 0.4%. The 256 cells leak only about 0.13 uA. The periphery leaks the rest, almost all
through PMOS devices 0.15 um long that sit off with VDD across them:

- The control block draws 6.6 uA. After a read the registers still hold CEN low, so the
  read-enable rail REN stays high and puts VDD across the 17 off RWL driver PMOS (6 um each).
  That alone is 3.6 uA, drawn through the REN driver. With CEN registered high the control
  block draws 2.9 uA.
- The 16 write drivers draw 2.7 uA, through the two 1.68 um output PMOS of each driver, which
  idle off with their outputs low, and the data inverter's PMOS.
- The row decoder draws 1.2 uA and the replica path 0.6 uA.

Three attempts were made, each on top of the one before, and each was measured with the macro
bench at ff (leakage_per_bit, schematic blocks with the extracted column, runs in worktrees of
commit 8bb0a71 with only the named changes):

================================================================  ================  ====================
Attempt                                                           leakage_per_bit   Other figures
================================================================  ================  ====================
None (CI run of 3645f66)                                          44.4 nA           idd 240.2 uA at tt
1. REN gated by PCH_B through a NAND4, so the rail falls in       30.6 nA           idd 242.7 uA at tt;
   every precharge phase and in standby                                             ss unchanged
2. The write driver's off PMOS (data inverter and both output     19.9 nA           ss and tt below
   inverters) 0.25 um long in place of 0.15 um
3. The clock buffer's second stage, the REN, WE and PCH_B         16.3 nA           clock_to_q +35 ps
   drivers with PMOS 0.18 um (0.25 um for WE) long                                  at ff, +61 ps at ss
Attempts 2 and 3 without attempt 1                                31.9 nA           idd 241.2 uA at tt
================================================================  ================  ====================

The best figure, 16.3 nA a bit, is still 16 times the stretch limit, so the row stays unmet
and printed. What is left is spread over many devices: the clock buffer's first stage, the
eight-stage word-line enable delay chain, the 24 input registers, the ISO and WLEN drivers,
which set the read timing, and the replica's 48 um SAE driver PMOS, already 0.18 um long.
Attempt 1 raises the supply current at tt by about 2.5 uA, which was not explained and would
take most of the supply row's margin (246.0 uA against 250 uA in the CI run of eba779e), and
attempt 3 adds 61 ps to clock_to_q at ss. Neither brings the row within reach, since all three
together leave it 16 times over its limit, so only attempt 2 is kept in the design. With it alone the macro bench at ff gives 33.7 nA a bit (`signoff sim` of the macro bench at
ss and ff at commit 35ecd11, with the self-test's gate-level netlist; at ss clock_to_q is
3.92 ns with 0 errors), and the checkerboard at ss, 1.3 V still reads 0 wrong bits.
Every macro bench run of the attempts had 0 errors and 0 RWL violations at ff, and attempts 1
to 3 also at ss.

Supply current with the self-test idle
--------------------------------------

With the self-test's gate-level netlist in the macro bench, clocked with BIST_GO low, the
supply current at tt was 259.0 uA against 250 uA: the macro drew 241.1 uA and the self-test
17.9 uA, 11.5 uA of it the clock load of its 25 flip-flops. A one-off run of the standby deck
with the macro bench's accesses in place of its own (a scratch copy at commit c3b0cb2, not
kept) split the macro's current over the same window at tt: control 61.5 uA, the 16 extracted
columns 116.5 uA, row decoder 25.4 uA, replica path and SAE driver 21.1 uA, write drivers
7.9 uA. In a read, the low bitline falls from about 1.5 V to 0 V within 0.25 ns of SAE: the
latch pulls it down through the isolation devices, which turn off about 0.55 ns after SAE, and
the cell holds it there until the clock falls.

Two attempts were made, each measured with the macro bench at tt (`signoff sim` in scratch
copies of the tree of c3b0cb2 with only the named changes):

1. A clock gate for the self-test. With BIST_GO low its flip-flops only reload their reset
   state, so the clock now reaches them while BIST_GO is high, and for the one cycle after it
   falls that takes them back to that state (also from any state at power-up). The collar's
   two flip-flops stay on the free clock. A first gate, a latch open while CLK is low and an
   AND, took 246.3 uA (self-test 5.2 uA), but the stock flow timed its latch as one that
   borrows time from BIST_GO, which arrives while the latch is open, and so reported a slow
   setup slack of exactly 0 ns. The gate is now the kit's integrated clock-gating cell in
   synthesis (the flow's OPENROAD_CLKGATE) and the same latch and AND in the RTL benches. The
   flow then gives a slow setup slack of 0.326 ns, down from 1.176 ns, because its clock tree
   now delays the collar's clock to match the gated branch. Kept: the macro bench at tt gives
   246.5 uA, of which the self-test draws 5.0 uA (`signoff sim` of the macro bench on the
   tree of commit a759dcc, self-test gate-level netlist with the kit's clock-gating cell).
2. On top of attempt 1, SAE also closed the selected row: the A[1:0] predecoder became an
   AND4 with SAE's complement, and the dummy row an AND4 with that input tied high, so the
   replica bitline still fell to 0 V. The column bench at ss gave 282.8 mV at SAE against
   288.6 mV before. A first version, which cut the word-line enable in the control block with a
   separate dummy enable, gave 208.3 mV, because its two enables no longer had the same gates
   and loads. The supply current was 247.2 uA, no lower than attempt 1, because the low
   bitline is already at 0 V when the row closes. Not kept: the saving needs the isolation
   devices to turn off with SAE, which moves the sense amplifier's timing at every corner.

CI over its 120 minutes
-----------------------

The clean-clone CI of a759dcc took 137 minutes on this 8-core machine, and the project's CI
stopped the same run at its limit of 120 minutes, in the faults check. Where the time went, from
the file times of that run's folders: the spec group took 109 minutes; its runs start in the order
of the specification's rows, five at once, so the two march runs (40 minutes each) started 63
and 70 minutes in, behind the 440 bitcell runs (6.5 minutes), the five macro-bench corners (26 to
32 minutes each) and ten checkerboard runs (14 to 17 minutes each). The faults check took 23
minutes: signoff gives each of the three planted faults one of the five cores, and
bitcell_read_pulldown_drain runs the 400 bitcell runs of read_snm one after another, 3.5 s each.
The column's configuration took 4 minutes after both.

Profiles of single runs (ngspice's rusage, with signoff's start-up file, each named change alone):

* In the kit's HSPICE compatibility mode, which signoff sets for sky130, ngspice solves each point
  of a DC sweep as a new operating point. The bitcell bench's four butterfly sweeps of 1 mV steps
  took 4.0 s of its 5.0 s at tt, 1.8 V, 27 C, against 1.2 s for the whole bench without that
  mode.
* A checkerboard run at tt, 1.4 V takes 87 to 95 time points a 20 ns period, six Newton
  iterations each, and rejects one point in five by its truncation error (an iteration limit of
  20 or 40 in place of 10 gave the same 3097 iterations over the first 200 ns). Of about 95
  points a period, 25 fell within 0.2 ns of a clock edge, where each PWL corner restarts the
  step small: the inputs ramped 50 ps after the clock's falling edge began, so that edge had
  four corners in 150 ps.

Changes, each measured on its own:

1. The bitcell bench sweeps in 2 mV steps. Against 1 mV steps, 20 samples at the rows' conditions
   (every corner at 0 C and 85 C, and tt at 1.8 V, 27 C) moved by at most 0.5 mV in read SNM,
   0.02 mV in stress SNM and not at all in write margin, and the 20 runs took 55% of the time.
   40 runs one after another (sf, 1.4 V, 85 C, `signoff sim -j 1`, two other runs beside them)
   took 77 s.
2. The checkerboard and macro benches ramp their inputs over the clock's falling edge. Over the
   first 200 ns of the checkerboard at tt, 1.4 V: 438 time points against 492 and 54.4 s of
   analysis against 66.8 s.
3. The macro bench's step is held by its truncation error at a seventh of ngspice's default
   (trtol=1) with a 1 ns limit, in place of a flat 50 ps limit, still without device bypass.
   Tried on the run deck of the CI run of a759dcc at ss, 1.4 V, 0 C, with two to five macro
   runs at once on this machine (wall time of each):

   ==========================  ===========  ==========  ========  ===========  ======  ========
   Step control                clock_to_q   diff at     idd       leakage a    Time    Wall
                               (ns)         SAE (mV)    (uA)      bit (nA)     points  (min)
   ==========================  ===========  ==========  ========  ===========  ======  ========
   50 ps limit (CI run)        3.916        297.6       183.6     0.3529       10,432  25.7
   trtol=1, 0.1 ns limit       3.902        295.5       183.8     0.3546       6,832   23.2
   trtol=1, 0.2 ns limit       3.908        295.4       183.8     0.3553       5,030   19.4
   trtol=1, 1 ns limit         3.901        296.2       183.7     0.3553       3,737   13.4
   trtol=1, 5 ns limit         3.903        296.2       183.7     0.3447       3,589   13.3
   trtol=2, 0.2 ns limit       3.926        298.8       183.1     0.3622       4,158   16.8
   reltol=1e-4, 0.5 ns limit   3.894        297.2       183.8     0.3549       4,589   19.7
   ==========================  ===========  ==========  ========  ===========  ======  ========

   The 50 ps row is the CI run's, with other runs beside it than in the trials. With trtol=1,
   CLK to SAE came 8 to 27 ps earlier than at 50 ps in each of the six reads that change Q,
   and the four limits from 0.1 ns to 5 ns agreed with each other within 7 ps in clock_to_q and
   0.8 mV at SAE. The 5 ns limit moved leakage_per_bit, an average over the stopped clock's
   last 50 ns, by 3%; the 1 ns limit keeps it within 0.2% of the 0.1 ns and 0.2 ns limits,
   and is kept.
   At tt, 1.8 V, 27 C the macro bench with trtol=1 (0.2 ns and 1 ns limits, `signoff sim` and
   the CI run's deck) gave CLK to SAE 45 to 59 ps earlier than the CI run's 50 ps limit in each
   of the six reads, and clock_to_q 1.623 ns to 1.625 ns against 1.670 ns, with the inputs on
   the clock's falling edge or 50 ps after it alike: the flat 50 ps step was coarse against the
   faster edges at tt. The supply current was 245.95 uA against 246.48 uA, and the 1 ns limit
   took 3,594 time points against 10,432.

The clean-clone CI run of eba779e, which holds changes 1 to 3 and ran the column's configuration
beside the macro's, took 93 minutes of wall time and 370 minutes of user CPU (exit 0, SIGNOFF PASS
for both configurations): the spec group 81 minutes, with the bitcell runs done 3.7 minutes in,
the macro-bench corners (about 15 minutes each) 21 minutes in and the march runs started 47
minutes in, and the faults check 11 minutes. Its figures are within 5 ps, 2 mV and 0.6 uA of those
of a759dcc, whose circuits are the same: clock_to_q 3.912 ns at ss, 295.7 mV at SAE, 245.95 uA at
tt, 33.7 nA a bit at ff, read SNM 233.5 mV and write margin 433.1 mV at their worst corners.

Not kept:

* Gear integration in the checkerboard deck: 671 time points and 186 rejected over the first
  200 ns, against 492 and 103, and 32% more analysis time.
* The model bench's column read and replica runs with trtol=1 and a 0.2 ns limit: 16% to 18%
  faster at ss and fs, but the column's differential at SAE at ss moved from 307.3 mV to
  287.6 mV in a normal read, so the model bench keeps its 50 ps limit.
* The column's configuration beside the macro's, on two cores: in the CI run of eba779e its
  last column-bench run (1.42 GB) ran beside the five macro-bench corners (4.31 GB to 4.38 GB
  each) with 0.7 GB of the machine's memory left, and a second one at that moment would not have
  fitted. The configurations run one after the other again.
* More runs at once: the macro bench holds 4.4 GB and its five corners start together, so a
  sixth run beside them (a checkerboard run, 3.35 GB) would need 25.3 GB of the machine's
  24.1 GB. The faults check hands the planted faults the run's cores divided by their number,
  so it stays at one core a fault.

Step control of the benches that read bits
------------------------------------------

The checkerboard deck ran with device bypass, ngspice's default trtol and a 5 ns step limit, and
the march deck with bypass, xtrtol=7 and a 5 ns limit. Each bench that reads bits was compared
with a fine reference of its own deck: KLU, a 50 ps step limit, no device bypass and trtol=1
(xtrtol=1 in the march deck, which holds XSPICE devices). In every compared read of column 15
the comparison takes the time at which SAE rises through VDD/2 after the clock's edge, the
differential BL15 minus BLB15 at that time, and the bits on Q 1 ns before the next edge. A
setting is kept when SAE stays within 20 ps and the differential within 10 mV of the reference
in every compared read.

The runs are scratch copies of the decks of commit da695a3 with only the named step control and
stop time (schematic blocks with the merged extracted column), run by `signoff sim` (the references by ngspice on signoff's own run deck) at ss,
1.4 V, 0 C and ff, 1.95 V, 85 C. A whole checkerboard reference was stopped by the bench's
60-minute time-out, so the references were cut: the checkerboard's at 585 ns, which holds its 16
writes and its first 8 reads (rows 0 to 7, column 15 reading 1 and 0 in turn), and the march's at
615 ns, which holds w0 over 16 words and the first 8 reads of up (r0, r0, w1) (words 0 to 3, each
read twice). Only those reads are compared, also where the candidate ran longer. The machine
was shared with other simulations on all 8 cores, so the CPU seconds (ngspice's analysis time)
are about 0.2 s a time point and compare only with each other.

=============  ===============================  ======  =======  ============  ============  =====  ========  ======
Deck           Step control                     Corner  Stop     SAE against   Differential  Wrong  Time      CPU
                                                        (ns)     reference     against       bits   points    (s)
                                                                 (ps)          reference
                                                                               (mV)
=============  ===============================  ======  =======  ============  ============  =====  ========  ======
checkerboard   reference                        ss      585      0             0             0      12,889    2,249
checkerboard   bypass, default trtol, 5 ns      ss      585      +161 to +251  -54.5 to      0      2,098     463
                                                                               +40.4
checkerboard   trtol=1, 1 ns, no bypass         ss      1480     -2.5 to +6.7  -2.9 to +3.6  0      13,996    3,012
checkerboard   bypass, default trtol, 5 ns,     ss      745      +9.5 to       -24.3 to      0      5,363     842
               corners every 100 ps                              +16.9         +10.3
checkerboard   no bypass, default trtol, 5 ns,  ss      585      +9.5 to       -23.1 to      0      3,517     648
               corners every 100 ps                              +17.4         +11.1
checkerboard   reference                        ff      585      0             0             0      14,422    2,459
checkerboard   trtol=1, 1 ns, no bypass         ff      585      -2.1 to +0.6  -0.3 to +0.7  0      5,010     1,152
checkerboard   bypass, default trtol, 5 ns,     ff      745      +13.0 to      -16.7 to      0      5,533     891
               corners every 100 ps                              +14.7         +11.4
checkerboard   no bypass, default trtol, 5 ns,  ff      585      +13.0 to      -17.9 to      0      3,600     622
               corners every 100 ps                              +14.6         +11.1
march          reference                        ss      615      0             0             0      13,748    2,349
march          bypass, xtrtol=7, 5 ns           ss      615      +69 to +252   -104.8 to     (a)    2,416     486
                                                                               +41.2
march          xtrtol=1, 1 ns, no bypass        ss      1360     -4.2 to +2.6  -0.7 to +3.0  (a)    13,185    2,995
=============  ===============================  ======  =======  ============  ============  =====  ========  ======

Time points and CPU are those of the whole run, to its stop time. Up to 585 ns the checkerboard
with trtol=1 took 5,210 time points at ss, and with the corners 3,515 at ss and 3,599 at ff; up
to 615 ns the march with xtrtol=1 took 5,538. The corners ("corners every 100 ps") are those of
a bench-only PWL source into a 1 kOhm resistor, one every 100 ps from 0.1 ns before each read's
clock edge to 4 ns after it, so that ngspice restarts its step small there. With device bypass
they moved SAE by up to 17 ps and the differential by up to 24 mV at ss, and without bypass the
differential still moved by up to 23 mV at ss and 18 mV at ff, so the corners failed the bar at
ngspice's default trtol. Corners with trtol=1, or a finer spacing, were not tried.

(a) The march runs other than the reference did not write Q. The march was compared at ss
only: its reference at ff was stopped to free a core for the checkerboard's, and not run again.
The old settings were not run at ff.

The column bench (`benches/column.sp`) and the model bench's column read
(`benches/model/column_read.sp`) run KLU with a 50 ps limit and no bypass, but at ngspice's
default trtol, so they differ from the reference in trtol alone. The column bench at ss moved
when run with trtol=1 (the reference): in its four reads SAE came 18 ps to 28 ps later and the
differential 3 mV to 16 mV larger with its own setting (244 s and 5,480 time points against 321 s
and 5,849). At ff SAE came 28 ps to 63 ps later and the differential moved by -42 mV to +35 mV
(237 s and 5,538 time points against 280 s and 6,411). Every run read 0 wrong bits, and the
column bench's bitline_diff was 272.5 mV at ss and 343.2 mV at ff with trtol=1, against
288.6 mV and 308.1 mV with its own setting. The model's column read, which has the column
bench's setting, was not run with trtol=1.

The old settings of both decks misplaced SAE by up to a quarter of a nanosecond at ss and moved
the differential by up to 105 mV, although every read was right. The macro bench's step control
(trtol=1, a 1 ns limit, no bypass) met the bar in the checkerboard deck at ss and ff, and the same
with xtrtol=1 met it in the march deck at ss. The column bench now runs with trtol=1 beside its
50 ps limit, which is the reference itself.

Up to 585 ns at ss the checkerboard with trtol=1 took 2.5 times the time points of its old
setting (5,210 against 2,098) and about 2.4 times its CPU, and up to 615 ns the march with
xtrtol=1 took 2.3 times the time points (5,538 against 2,416) and about 2.6 times the CPU. These
ratios were applied to the CI run of eba779e on the slower host (93 minutes of wall time and 370
of CPU), in which each of the 11 checkerboard runs took about 909 s and the two march runs
2,030 s and 1,944 s. The checkerboard runs then add about 230 minutes of CPU and the march runs
about 105, about 710 minutes in all. At five runs at once that adds about 68 minutes of wall
time, so a clean-clone CI would take about 160 minutes against its limit of 120, and a march
run about 88 minutes against the bench's time-out of 90. This is an estimate from the ratios
above, and no CI run was made with these settings.

The checkerboard and march decks therefore still run their old step in CI, and their zero-error
rows rest on a step that is not within the bar. The accurate setting read 0 wrong bits in every
run above, which covers the first 8 reads at ss and ff (checkerboard) and at ss (march), not the
whole patterns. Closing this needs a setting that meets the bar at a cost that CI fits, or a
cheaper run elsewhere in CI. It is listed in signoff/pending.

The macro bench now also prints sense_node_diff, the differential between the sense amplifier's
latch nodes of column 15 at SAE, smallest over every read. `signoff sim` of the macro bench on
commit 1c9c857 gave 112.1 mV at ss (bitline_diff 295.7 mV) and 118.6 mV at ff (348.7 mV), with
clock_to_q 3.912 ns at ss as in the CI run of eba779e.

Bitcell bench cost
------------------

The bitcell bench runs about 840 times in a sign-off (440 runs in the spec group and 400 in the
planted fault on read_snm). In the kit's HSPICE mode, which signoff sets, ngspice solves every
DC point as a new operating point, and the flat shoulder of each butterfly half near the supply
cost about 140 iterations a point in the stress sweeps (gmin stepping), against 7 to 20
elsewhere. Each half now runs a 50 mV sweep of the whole range and a 2 mV sweep from two coarse
steps below the first coarse point under 0.999 of the supply, and the post joins the two and
fails if a coarse point lies off that shoulder. Each write ramp stops once its bitline is below
0.3 of the supply, and resumes to the end if the cell has not flipped by then. On 10 samples at
each of seven conditions, run twice (ss, sf, fs and ff at 1.4 V, tt at 1.8 V, fs and sf at
1.95 V and 0 C, where nine of the ten fs samples fold), every figure was unchanged to the
0.01 mV that the post prints, and a run took 1.27 s against 1.64 s. Every corner of the squares
in 310 runs lay at least 34 mV (read) and 58 mV (stress) above the 0.999 crossing.

Problems met on the way:

- `let held = vecmin(...) > 0` in the control block wrote a file named 0, because ngspice reads
  `>` as a redirection there, and every ramp resumed. The comparison is written `gt`.
- A vector defined after the first analysis lives in that analysis's plot, so the second
  ramp's stop did not find it. Constants are defined before any analysis.
- A resumed transient halts again at once while its stop condition holds, so the stop is
  deleted before the resume, and the save list, which `delete all` drops, is given again.

Tried and not kept: a fast drop of the bitline to 0.7 of the supply before the slow ramp saved
27% of the transient but moved one write margin by 0.6 mV (ff, 85 C), step limits of 5 ns to
20 ns or trtol=1 moved the write margin by up to 3.4 mV, and the DC options noopiter, itl1,
gmin, rshunt and bypass did not cut the work a point (noopiter moved fold points by 0.8 V).

The planted fault bitcell_read_pulldown_drain still reruns read_snm's 400 runs. A fault in the
read pull-down also moves the stress_snm_ratio goal, which runs 40, but signoff takes only a
check or one of its items as a fault's catch and refuses `fails = "goals:stress_snm_ratio"`.

CI with the signed offset bench
-------------------------------

The clean-clone CI of 40acb5c (`.ci/run` under `/usr/bin/time -v` with an empty HOME and the
locked limits beside the clone) on this 8-core machine exited 0 with SIGNOFF PASS for both
configurations in 65.4 minutes of wall time and 280 minutes of user CPU. The spec group of
`signoff/wimsa.toml` took 52 minutes, its faults check 9 minutes, and the column's
configuration 3 minutes. Against the code of the last landing, the change adds the signed
offset bench (40 samples of 26 s to 29 s of CPU at ss, about 19 minutes, less the cost of the
earlier PWL bench, which was not measured here) and takes about 5 minutes out of the bitcell
bench (0.37 s a run over about 840 runs). The last landing's CI took 108
minutes on another host, and hosts differ about twofold, so the two wall times do not compare.

The clean-clone CI of de90270, whose circuit and benches are those of 40acb5c and which takes 40
offset samples a corner in the failure model (outside CI), ran the same way and exited 0 with
SIGNOFF PASS for both configurations and 275 tests passed, in 60.2 minutes of wall time and 251
minutes of user CPU, with 4.36 GB at most in one process. The spec group of `signoff/wimsa.toml`
took 47 minutes and its faults check 9.5 minutes.

The clean-clone CI of abd37c4, which adds the mended write-margin post, the failure model's
margins from each sample's curves, the area script and the datasheet plots' code, ran the same
way and exited 0 with SIGNOFF PASS for both configurations and 294 tests passed, in 82.0 minutes
of wall time and 355 minutes of user CPU, with 4.36 GB at most in one process. The spec group of
`signoff/wimsa.toml` took 66 minutes and its faults check 10.8 minutes. The change adds no run to
CI, and no cause of the rise was found. Runs outside CI took longer on the same day too: a
bitcell sample at tt, 1.8 V took 1.7 s of CPU with signoff's own work, against the 1.27 s given
in Bitcell bench cost, and the failure sweep's runs down to 1.3 V took 83 minutes on 7 workers.

Supply current across commits
-----------------------------

The supply current (macro bench, tt, 1.8 V, 27 C) rose from 199 uA to 240 uA when the extracted
column took the place of the schematic columns with their estimated wire loads. The self-test's
gate-level netlist, and then its clock gate, moved it as given in Supply current with the
self-test idle. It was 246.5 uA in the CI run of a759dcc, and 246.0 uA, of which the self-test
draws 5.0 uA, in that of eba779e, whose macro bench holds its step by the truncation error. The
redrawn sense amplifier, with wider and shorter isolation devices and less capacitance on its
latch nodes, took it to 244.6 uA in the CI run of 40acb5c, of which the self-test draws 4.9 uA
(Latch nodes behind the isolation devices).

Crossings and mismatch runs
---------------------------

The shortest bench of each block was run once at the crossings of the supply and temperature
ranges (`make crossings`, crossings table, runs of 19b6aac with the bitcell at sf and fs,
1.95 V, 0 C rerun at 10dc051): ss at 1.4 V and 85 C, ff at 1.4 V at 0 C and 85 C, ff at 1.95 V
and 0 C, and sf and fs at 1.95 V at 0 C and 85 C. The macro bench stands for the decoder, control
and replica, and simulates the extracted column in all 16 columns. The bitcell and sense
amplifier benches run their 40 mismatch samples, and the column bench runs the extracted column
alone. Every block works at every crossing. No bench reads a wrong bit, RWL is sequenced in every
cycle, the read SNM is at least 266 mV (ff, 1.4 V, 85 C), the write margin at least 503 mV, the
differential at SAE at least 264 mV, and clock_to_q at most 3.41 ns (ss, 1.4 V, 85 C). The table
keeps signoff's status words, which call the macro bench's rows schematic, although its 16
columns are the extracted column with merged fingers and only the rest of the macro is
schematic. The macro uses no kit resistor or capacitor, so the crossing of passives against
transistors has no case.

Three figures of the table lie outside their rows' conditions and are listed here as read.
The supply current is 254 uA to 282 uA at 1.95 V against the 250 uA that the specification
sets at tt, 1.8 V, 27 C, where it is met. The hold leakage passes 1 nA a bit at ff, 1.4 V,
85 C (15.0 nA), ff, 1.95 V, 0 C (1.09 nA), sf, 1.95 V, 85 C (2.05 nA) and fs, 1.95 V, 85 C
(17.2 nA), beside its own unmet stretch row. The ratio of the stress-mode SNM to the normal
one runs from 0.38 (sf, 1.95 V, 85 C) to 0.69 (ss, 1.4 V, 85 C), against the 0.4 to 0.7
that the specification sets at tt, 1.8 V, 27 C. At fs and sf, 1.95 V, 0 C the SNM measurement
first failed on a two-valued read curve, and those bitcell runs were repeated after its mend
(Crossings).

The column bench was run with 20 mismatch samples at ss and fs in both modes (`make mismatch`,
mismatch table, runs of 19b6aac), with the sense amplifier's offset sigma from 40 samples at the
same corner. No sample read a wrong bit. The lowest differential at SAE is 101 mV, 9.8 times the
offset sigma, in a stress read at fs, and 156 mV (15.7 sigma) in a normal read at ss.

Simulation time of the benches
------------------------------

The kit's device models give every transistor its own body nodes, so the full macro (about
3,900 devices, and 1,652 more in the self-test's gate-level netlist in the macro bench) is a
slow circuit. Every macro deck uses the KLU solver and simulates the extracted column in all 16
columns, with the parallel fingers of each device merged (Extracted column in the macro). Since
the sense amplifier was redrawn, the merge turns the column's 265 extracted instances into 169.
The figures below are wall times of single-threaded ngspice runs in the CI run of commit
eba779e, with five runs sharing 8 cores.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated time
     - Time
     - Per 20 ns clock period
     - Step control
   * - macro bench, tt, with the self-test's gate-level netlist
     - 500 ns
     - 886 s
     - 35.4 s
     - truncation error at trtol=1, 1 ns step limit, no bypass
   * - checkerboard, tt, 1.4 V
     - 1480 ns (64 accesses)
     - 909 s
     - 12.3 s
     - 5 ns step limit, device bypass
   * - march, tt, with the self-test in d_cosim
     - 3950 ns (192 accesses)
     - 2,030 s (stress mode off) and 1,944 s (on)
     - 10.3 s
     - 5 ns step limit, device bypass, xtrtol=7

A flat 50 ps step limit ran the macro bench at 74 s a period. Its step is now held by the
truncation error at trtol=1, which took a third of the time points (CI over its 120 minutes).

In the CI run of eba779e (`.ci/run` on a clean clone, empty HOME) signoff started the spec
group's runs in the order of the specification's rows, at most five at once. The 440 bitcell
runs came first, then the five macro-bench corners at 4.4 GB each, then the checkerboard runs.
The two march runs started last and set the group's wall time. A full-macro run holds about
3.4 GB, and 4.4 GB with the self-test's gate-level netlist in the macro bench, so `make test`
runs at most five simulations at once. The two configurations run one after the other, which
adds the column configuration's own time, about 4 minutes in the CI run of a759dcc.

On a 2-core machine a whole `make test` would not finish within CI's 120 minutes. The
clean-clone runs on 8 cores are given in CI over its 120 minutes and CI with the signed offset
bench. This is not met and is listed in signoff/pending as ci_two_core_time.
