# Wimsa

Wimsa is a 256-bit synchronous SRAM macro, 16 words of 16 bits, for the scratchpad of a
low-voltage processor tile on SKY130. Its cell is the 9T cell of "Process Variation Tolerant 9T
SRAM Bitcell Design" (Section III), a 6T cell with two read pull-downs beside the storage
pull-downs, sourced to ground through a foot device on a read word line (RWL). The read stack
holds the read margin at 1.4 V under mismatch, and a write keeps RWL low, so the cell writes at
its 6T ratio. A stress-read mode (TM_STRESS) reads each cell at its 6T ratio too, so that a
tester can screen weak cells, and a March C- self-test runs in either mode. The macro is
hand-written SPICE on the kit's transistors, simulated in ngspice, with one drawn and extracted
column. You will find its ports, timing and views in the datasheet.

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

Every figure comes from the CI run of `make test` on a clean clone of commit 40acb5c. The
bitcell and macro rows come from `signoff run -j 5 signoff/wimsa.toml`. The bitcell rows are
simulated on the schematic cell. The macro rows are simulated on the schematic blocks with the
extracted layout of the drawn column in all 16 columns (parallel fingers merged), and the macro
bench holds the self-test's gate-level netlist on kit cells. The column rows come from
`signoff run -j 5 signoff/wimsa_column.toml`, run after the macro's configuration, on the
extracted layout. Only model_agreement comes from the model.

| Row | Limit | Result | Worst condition | Source |
|---|---|---|---|---|
| read_snm, mean minus 3 sigma, 40 samples | at least 120 mV | 233.5 mV | sf, 1.4 V, 85 C | schematic |
| write_margin, mean minus 3 sigma, 40 samples | at least 150 mV | 433.1 mV | fs, 1.4 V, 0 C | schematic |
| stress_snm_ratio, stress over normal SNM mean | 0.4 to 0.7 | 0.550 (223.4 mV over 406.2 mV) | tt, 1.8 V, 27 C | schematic |
| clock_to_q, 20 fF on Q | at most 8 ns | 3.96 ns (stress read) | ss, 1.4 V, 0 C | schematic, extracted column |
| sense_margin, bitline_diff over sa_offset_sigma | at least 6 | 13.6 (277.3 mV over 20.4 mV, the worst of both polarities, both modes and both states of Q in each of 40 samples) | ss, 1.4 V, 0 C | schematic, extracted column (offset: schematic sense amplifier on the real SAE and ISO drivers) |
| function_typical, errors | 0 bits | 0 | tt | schematic, extracted column |
| function_corners, errors | 0 bits | 0 at every corner | | schematic, extracted column |
| checkerboard, errors | 0 bits | 0 at every corner, 1.4 V and 1.95 V | | schematic, extracted column |
| march_c, BIST_FAIL | 0 | 0 in both modes, BIST_DONE at 3.91 us | tt, 1.8 V, both modes | schematic, extracted column, self-test RTL in d_cosim |
| supply_current | at most 250 uA | 244.6 uA (self-test clocked idle: 4.9 uA) | tt, 1.8 V, 27 C, the datasheet's pattern | schematic, extracted column, self-test gate level |
| rwl_sequencing (the project's own row) | 0 cycles | 0 at every corner | | schematic, extracted column |
| hold_leakage (stretch) | at most 1 nA a bit | 33.7 nA, unmet | ff, 1.95 V, 85 C | schematic, extracted column |
| checkerboard_1v3 (stretch) | 0 bits | 0 | ss, 1.3 V, 0 C | schematic, extracted column |
| bitline_diff_min, checkerboard and march (printed, gates nothing) | | 190.9 mV (checkerboard), 259.7 mV (march, stress mode) | fs, 1.4 V, 85 C (checkerboard); tt, 1.8 V (march) | schematic, extracted column, on the benches' own coarse step |
| column_function, errors | 0 bits | 0 at every corner | | extracted column |
| column_area (stretch) | | 1,041.7 um2 | | layout |
| model_agreement | at most 15% | 5.8% (normal read), 5.5% at worst in stress reads | tt (normal), fs (stress) | model against extracted column |
| bist_bench, failures | 0 | 0 of 23 cases | | RTL in Icarus |
| bist_reset, unknown outputs | 0 | 0 of 70 output bits | | RTL in Icarus |
| bist_route, violations | 0 | 0 | | routed block, stock OpenROAD flow |
| bist_slack_slow, bist_slack_fast | at least 0 ns | 0.326 ns (setup) and 0.185 ns (hold) | slow and fast Liberty, 5% derate | routed block, stock OpenROAD flow |

## Set-up

You need the sign-off command `signoff`, which is installed on the project's machines, with
ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`
(default `/opt/orfs/flow`) and the SKY130 kit under `$PDK_ROOT`. The last line of a sign-off
run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure
is on the pending list. The rows that are not met, and the parts that are not built, are listed
with their reasons in `signoff/pending`, which CI prints.

## Commands

| Command | What it does |
|---|---|
| `make macro` | Runs the macro bench at the typical corner: power-up, writes, reads, stress reads, supply current and leakage |
| `make test` | Builds the self-test model, the self-test's gate-level netlist and the column's GDS from source, checks the generated netlists, runs pytest, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

A whole `make test` takes 50 to 110 minutes on 8 cores, depending on the host. `.ci/run`
installs what the tests use and calls `make test`.

The targets below are for work on the design. All but `make layout` run outside CI, and each
of those writes a table under `doc/tables/` or a plot that names the commit that it simulated.

| Command | What it writes |
|---|---|
| `make layout` | The column's GDS, `build/gds/wimsa_column.gds` (`make layout-picture` redraws its picture) |
| `make read-timing` | Read timing of the macro bench at every corner, both modes |
| `make crossings` | The shortest bench of each block at the crossings of the supply and temperature ranges |
| `make mismatch` | The column bench with 20 mismatch samples at ss and fs, both modes, against the offset sigma |
| `make standby` | Standby current of each block at ff, 1.95 V, 85 C |
| `make setup-hold` | Setup and hold time of each registered input at ss and ff |
| `make datasheet-plots` | The datasheet's butterfly, write-margin and read plots, from runs of the tree |
| `make failure-probability` | The model's bit failure probability against supply and each mode's Vmin at every corner, the model against the column bench's mismatch samples, and the check of its tail estimate against plain sampling |

## Documents

- [Datasheet](doc/datasheet.rst): the user guide to the macro, with its ports, operation,
  views, characteristics, self-test and area.
- [Design notes](doc/design_notes.rst): the design failures met so far, with their causes and
  fixes, and the history of the supply current, the simulation time and CI.
- [Design review](doc/design_review.rst): the review table of the plan, with the test or run
  that covers each finding.
- The tables that the targets above write: [read timing](doc/tables/read_timing.rst),
  [crossings](doc/tables/crossings.rst), [mismatch](doc/tables/mismatch.rst),
  [standby current](doc/tables/standby.rst), [setup and hold](doc/tables/setup_hold.rst),
  [failure probability](doc/tables/failure_probability.rst),
  [model against mismatch samples](doc/tables/model_mismatch.rst) and
  [failure check](doc/tables/failure_check.rst).
