VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen
COSIM_SOURCES := rtl/wimsa_bist.sv rtl/wimsa_collar.sv rtl/wimsa_bist_cosim.sv
SELFTEST_SOURCES := rtl/wimsa_bist.sv rtl/wimsa_collar.sv rtl/wimsa_bist_top.sv flow/wimsa_bist/config.mk flow/wimsa_bist/constraint.sdc
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/wimsa.toml
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
GENERATED := spice/wimsa_column.spice spice/wimsa_macro.spice benches/macro.sp benches/checkerboard.sp benches/standby.sp benches/setup_hold.sp

.PHONY: layout merged layout-picture test cosim netlists check-generated deps pytest macro signoff read-timing crossings mismatch standby selftest-gates setup-hold failure-probability datasheet-plots

# Build from source, run the unit tests, then the whole sign-off
test: cosim selftest-gates layout check-generated pytest signoff

cosim: build/cosim/wimsa_bist_cosim.so

# Synthesise the self-test and its collar, and type out their gate-level netlist for the macro bench
selftest-gates: build/bist/wimsa_bist_top.spice

build/bist/wimsa_bist_top.spice: $(SELFTEST_SOURCES) flow/bist_flow.py flow/gates_to_spice.py wimsa/stimulus.py
	rm -rf build/bist/synth
	$(PYTHON) flow/bist_flow.py --synth-only --work build/bist/synth
	$(PYTHON) flow/gates_to_spice.py build/bist/synth/results/sky130hd/wimsa_bist/base/1_2_yosys.v $@

# Draw the critical column and its picture
layout: build/gds/wimsa_column.gds

build/gds/wimsa_column.gds: layout/wimsa_column.py spice/wimsa_bitcell.spice spice/wimsa_precharge.spice spice/wimsa_sense_amp.spice
	$(PYTHON_EXE) layout/wimsa_column.py

# The column that the macro benches simulate: Magic's extraction of the drawn column, taken by
# signoff's own extractor, with its parallel fingers written as one instance each
merged: build/merged/wimsa_column.spice

build/merged/wimsa_column.spice: build/gds/wimsa_column.gds spice/wimsa_column.spice wimsa/fingers.py
	signoff extract signoff/wimsa_column.toml wimsa_column
	mkdir -p build/merged
	$(PYTHON) -m wimsa.fingers build/extracted/wimsa_column.spice $@

# Redraw the committed picture of the column
layout-picture:
	$(PYTHON_EXE) layout/wimsa_column.py --png

# Rename the library once it is built, because vlnggen names it after the
# first argument that ends in .v and leaves it as .so for SystemVerilog.
build/cosim/wimsa_bist_cosim.so: $(COSIM_SOURCES)
	@echo "building the self-test model for d_cosim"
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice -b $(VLNGGEN) -- -Wall --top-module wimsa_bist_cosim \
		$(addprefix $(CURDIR)/,$(COSIM_SOURCES))
	test -f build/cosim/.so
	mv build/cosim/.so $@

# Type out the column, the macro and the macro benches
netlists:
	$(PYTHON) spice/make_netlists.py
	$(PYTHON) -m wimsa.stimulus

# Fail when a committed generated file differs from its generator's output
check-generated: netlists
	@echo "checking the generated netlists and benches"
	git diff --exit-code -- $(GENERATED)

deps:
	$(PYTHON) -m pip install --no-cache-dir --quiet pytest numpy

pytest: deps
	$(PYTHON) -m pytest -q tests

# Main job: the whole macro at the typical corner
macro: merged selftest-gates
	signoff sim $(CONFIG) macro --corner tt

# Whole sign-off, then the open items, whatever the verdict. The macro bench with the
# self-test's gate-level netlist holds 4.4 GB resident and the other macro decks 3.4 GB, and
# the five macro-bench corners start together, so at most five runs go at once on 24 GB.
# The configurations run one after the other: a column-bench run holds 1.4 GB, and one beside
# the five macro-bench corners left 0.7 GB of the machine free.
SIGNOFF_JOBS ?= 5
signoff: cosim selftest-gates layout merged
	status=0; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# Runs outside CI, each writing its table into doc/ with the commit that it simulated
SWEEP_JOBS ?= 6
LABEL = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- spice benches signoff || echo +changes)

# Read timing of the macro at every corner, both modes
read-timing: merged selftest-gates
	$(PYTHON) -m wimsa.sweeps timing build/sweeps/timing doc/tables/read_timing.rst --label $(LABEL) -j 5

# Shortest bench of each block at the crossings of the specification's ranges
crossings: cosim selftest-gates layout merged
	$(PYTHON) -m wimsa.sweeps crossings build/sweeps/crossings doc/tables/crossings.rst --label $(LABEL) -j $(SWEEP_JOBS)

# Column bench with 20 mismatch samples at ss and fs in both modes, against the offset sigma
mismatch: layout
	$(PYTHON) -m wimsa.sweeps mismatch build/sweeps/mismatch doc/tables/mismatch.rst --label $(LABEL) -j $(SWEEP_JOBS)

# Standby current of each block at ff, 1.95 V, 85 C
standby: merged
	$(PYTHON) -m wimsa.sweeps standby build/sweeps/standby doc/tables/standby.rst --label $(LABEL)

# Setup and hold of the registered inputs at ss and ff, for the datasheet
setup-hold:
	$(PYTHON) -m wimsa.sweeps setup-hold build/sweeps/setup_hold doc/tables/setup_hold.rst --label $(LABEL)

# Bit failure probability against supply at every corner, both modes, each mode's Vmin, the
# model against the column bench's mismatch samples, and the scaled-sigma estimate against
# plain sampling. FAILURE_FLAGS=--reuse keeps the runs that finished before; the check always
# keeps its own.
FAILURE_JOBS ?= 2
FAILURE_FLAGS ?=
failure-probability: merged
	$(PYTHON) -m pip install --no-cache-dir --quiet numpy matplotlib
	$(PYTHON) -m wimsa.failure build/sweeps/failure doc/tables/failure_probability.rst \
		--mismatch-table doc/tables/model_mismatch.rst --label $(LABEL) -j $(FAILURE_JOBS) $(FAILURE_FLAGS)
	$(PYTHON) -m wimsa.model_plot build/sweeps/failure/probability.csv doc/failure_probability.png --label $(LABEL)
	$(PYTHON) -m wimsa.failure.check build/sweeps/failure doc/tables/failure_check.rst --label $(LABEL)

# Datasheet plots: the butterfly at tt, the write margin at fs and a read at ss, from runs of this tree
PLOTS := build/plots
datasheet-plots: merged selftest-gates
	$(PYTHON) -m pip install --no-cache-dir --quiet numpy matplotlib
	signoff sim $(CONFIG) bitcell --corner tt --samples 2 --out $(PLOTS)/bitcell_tt
	signoff sim $(CONFIG) bitcell --corner fs --samples 2 --out $(PLOTS)/bitcell_fs
	signoff sim $(CONFIG) macro --corner ss --out $(PLOTS)/macro_ss
	$(PYTHON) -m wimsa.datasheet_plots $(PLOTS)/bitcell_tt $(PLOTS)/bitcell_fs $(PLOTS)/macro_ss \
		--label "make datasheet-plots at $(LABEL)"
