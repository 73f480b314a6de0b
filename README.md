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
 +-v------------------------------+   AR[3:0]   +-------------------+  WL[15:0], RWL[15:0]
 | wimsa_control                  |------------>| wimsa_row_decoder |=====================+
 | clock buffer, input registers, |  WLEN, REN  | two predecoders,  |                     |
 | WLEN, WE, REN, PCH_B, ISO      |------------>| NAND2 rows,       |  DWL, DRWL          |
 +--------------------------------+             | WL and RWL drivers|---------+           |
   |  DR[15:0], WE      ^ SAE   | PCH_B, ISO    +-------------------+         |           |
   |                    |       |                                             v           v
   |                    |       |      +-------------+     +-------------+  +--------------+
   |                    |       +----->| wimsa_column| ... | wimsa_column|  | wimsa_replica|
   |                    |              |  16 cells,  |     |  (bit 15)   |  | dummy WL,    |
   +--> wimsa_write_driver (x16) ----->|  precharge, |     |             |  | replica      |
                        |              |  sense amp  |     |             |  | bitline, SAE |
                        |              +------+------+     +------+------+  | driver       |
                        |                     Q0                  Q15       +------+-------+
                        +--------------------------------------------------------- +  SAE
```

## Results

The figures below come from the whole sign-off run of `make test` (`signoff run
signoff/wimsa.toml`) on the schematic, since no block is drawn yet. Nothing here is extracted,
and the model is not built yet.

RESULTS_TABLE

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

CPU_TABLE

## Documents

- `doc/design_review.rst`: the review table of the plan, with the test or run that covers each
  finding.
- `doc/design_notes.rst`: the design failures met so far, with their causes and fixes.
