# Wimsa

Wimsa is a 256-bit synchronous SRAM macro, 16 words of 16 bits, for the scratchpad of a
low-voltage processor tile on SKY130. Its cell is the 9T cell of "Process Variation Tolerant
9T SRAM Bitcell Design" (Section III): a 6T cell with two read pull-downs beside the storage
pull-downs, sourced to ground through a foot device on a read word line (RWL). In a read the
extra stack strengthens the pull-down, so the read margin holds at 1.4 V under mismatch. In a
write RWL stays low and the cell writes at its 6T ratio. A stress-read test mode (TM_STRESS)
reads with RWL held low, so a production tester can screen weak cells at their 6T ratio, and a
March C- self-test runs in either mode.

The whole macro is hand-written SPICE on the kit's sky130_fd_pr__nfet_01v8 and pfet_01v8,
simulated in ngspice. The column and the macro top are regular, so they are typed out by
`spice/make_netlists.py`. The macro benches are typed out by `python3 -m wimsa.stimulus` from
the access sequences in `wimsa/patterns.py`.

## Block diagram

```
 CLK CEN WEN A[3:0] D[15:0] TM_STRESS
    |
 +--v-----------------------------+  AR[3:0], WLEN, REN, REN_B  +--------------------+
 | wimsa_control                  |---------------------------->| wimsa_row_decoder  |
 | clock buffer, input registers, |                             | predecoders, rows, |
 | WLEN, WE, REN, PCH_B, ISO      |<----------- DWL ----+       | WL and RWL drivers |
 +--------------------------------+                     |       +---------+----------+
    | DR[15:0], WE     | PCH_B, ISO        ^ SAE        |                 |
    v                  v                   |            |                 | WL[15:0], RWL[15:0],
 +--------------------+  +---------------------------------------------+  | DWL, DRWL
 | wimsa_write_driver |->| 16 x wimsa_column: 16 cells, precharge and  |<-+
 | one per column     |  | sense amplifier                             |---> Q[15:0]
 +--------------------+  | wimsa_replica: dummy word line, replica     |
                         | bitline and SAE driver                      |
                         +---------------------------------------------+
```

## Results

All figures are from the sign-off run of `make test` on a clean clone of commit d0be381
(`signoff run -j 6 signoff/wimsa.toml`), simulated on the schematic. Nothing is extracted yet,
and no figure comes from the model, which is not built yet.

| Row | Limit | Result | Worst condition |
|---|---|---|---|
| read_snm, mean minus 3 sigma, 40 samples | at least 120 mV | 233.5 mV | sf, 1.4 V, 85 C |
| write_margin, mean minus 3 sigma, 40 samples | at least 150 mV | 433.1 mV | fs, 1.4 V, 0 C |
| stress_snm_ratio, stress over normal SNM mean | 0.4 to 0.7 | 0.550 (223.4 mV over 406.2 mV) | tt, 1.8 V, 27 C |
| clock_to_q, 20 fF on Q | at most 8 ns | 4.07 ns | ss, 1.4 V, 0 C |
| sense_margin, bitline_diff over sa_offset_sigma | at least 6 | 147 (1392 mV over 9.49 mV) | ss, 1.4 V, 0 C |
| function_typical, errors | 0 bits | 0 | tt |
| function_corners, errors | 0 bits | 0 at every corner | |
| checkerboard, errors | 0 bits | 0 at every corner, 1.4 V and 1.95 V | |
| march_c, BIST_FAIL | 0 | 0 in both modes, BIST_DONE at 3.91 us | tt, 1.8 V, both modes |
| supply_current | at most 250 uA | 163.3 uA, without the self-test | tt, 1.8 V, 27 C |
| rwl_sequencing (the project's own row) | 0 cycles | 0 at every corner | |
| hold_leakage (stretch) | at most 1 nA a bit | 45.2 nA, unmet | ff, 1.95 V, 85 C |
| checkerboard_1v3 (stretch) | 0 bits | 0 | ss, 1.3 V, 0 C |
| model_agreement | at most 15% | not built | |
| bist_bench, bist_reset, bist_route, bist_slack_slow, bist_slack_fast | | not built | |
| column_area (stretch) | | not drawn | |

The supply current was measured without the self-test's gate-level netlist, which is not
synthesised yet, so the row still lacks the self-test's clock load (listed in
`signoff/pending`). The bitline differential at SAE is large because a 16-cell bitline
falls at several volts a nanosecond with this cell, and the replica timing has not been tuned
for speed yet.

Only SIGNOFF PASS is signed off. The rows that are not met, and the parts that are not built,
are listed with their reasons in `signoff/pending`, which CI prints.

## Set-up and commands

The project needs the sign-off command `signoff`, which is installed on the project's machines,
with ngspice 45, Verilator and the SKY130 kit under `$PDK_ROOT`. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending
list.

| Command | What it does |
|---|---|
| `make macro` | The main job: the macro bench (power-up, writes, reads, stress reads, supply current, leakage) at the typical corner |
| `make test` | Builds the self-test model from source, checks the generated netlists, runs pytest and then the whole sign-off, and prints `signoff/pending` |

`.ci/run` installs what the tests use and calls `make test`.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | An access starts on the rising edge. Precharge runs while CLK is low |
| CEN | in | Chip enable, active low, registered at the rising edge |
| WEN | in | Write enable, active low, registered at the rising edge |
| A[3:0] | in | Word address, registered at the rising edge |
| D[15:0] | in | Write data, registered at the rising edge |
| Q[15:0] | out | Read data, held until the next read, through writes and deselected cycles |
| TM_STRESS | in | Reads with RWL held low. It is registered at the rising edge like the other inputs |
| VDD, VSS | supply | One supply, 1.4 V to 1.95 V |

The self-test (`rtl/wimsa_bist.sv` with the collar `rtl/wimsa_collar.sv`) adds BIST_GO,
BIST_DONE and BIST_FAIL. BIST_GO low holds the self-test in a synchronous reset and selects the
functional pins, and it must stay low over at least one rising edge. A rising BIST_GO starts
March C- with solid backgrounds, 0x0000 and 0xFFFF, whose first two read-write elements read
twice: {w0; up (r0, r0, w1); up (r1, r1, w0); down (r0, w1); down (r1, w0); r0}. That is 192
accesses, and BIST_DONE rises 193 clock periods after the first rising edge that sees BIST_GO
high. BIST_FAIL is sticky and valid from then on. Functional accesses may start at the second
rising edge after BIST_GO falls, or, after power-up with BIST_GO low, at the first rising edge
that follows a falling edge.

## Access cycle

Precharge and equalization run while CLK is low. At the rising edge the registers take the
inputs, PCH_B rises, and the word-line enable rises four gate delays later, once the registered
address has passed the predecoders. In a normal read RWL rises ahead of WL and falls after it.
The replica column's six active cells pull the replica bitline down, and SAE rises when it
passes the trip point of the SAE driver. The isolation devices then turn off, the latch
resolves, and the output latch takes the result. In a write the drivers pull one bitline of
each pair low while WL is high, and RWL and SAE stay low. WL stays high until the falling edge,
and PCH_B falls only after the dummy word line at the far end of the array has fallen.

## Simulation time

The kit's device models give every transistor its own body nodes, so the full macro (3,944
devices) is a slow circuit. Every macro deck uses the KLU solver. On the first macro, a 180 ns
run took 76 s with KLU against 128 s with ngspice's default sparse solver. The figures below are
for one single-threaded ngspice run. The first row is CPU time from `time`, and the others are
the wall times of runs in the sign-off run above, with six runs sharing 8 cores.

| Run | Simulated time | Time | Per 20 ns clock period |
|---|---|---|---|
| First full-macro run: macro bench, tt, sparse solver | 500 ns (15 accesses, power-up and a stopped clock) | 294 s CPU | 11.8 s |
| macro bench, tt, KLU | 500 ns | 204 s | 8.2 s |
| checkerboard, tt, 1.4 V, KLU | 1480 ns (64 accesses) | 695 s | 9.4 s |
| march, tt, KLU, with the self-test in d_cosim | 3950 ns (192 accesses) | 3,152 s (stress mode off) and 3,173 s (on) | 16.0 s |

The whole CI run (`.ci/run` on a clean clone) took 71 minutes of wall time on 8 cores (250 minutes of user CPU time). A
full-macro run holds about 3.3 GB, so `make test` runs at most six simulations at once.

## Documents

- `doc/design_review.rst`: the review table of the plan, with the test or run that covers each
  finding.
- `doc/design_notes.rst`: the design failures met so far, with their causes and fixes.
