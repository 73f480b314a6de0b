VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen
COSIM_SOURCES := rtl/wimsa_bist.sv rtl/wimsa_collar.sv rtl/wimsa_bist_cosim.sv
PYTHON ?= python3
CONFIG := signoff/wimsa.toml
GENERATED := spice/wimsa_column.spice spice/wimsa_macro.spice benches/macro.sp benches/checkerboard.sp

.PHONY: test cosim netlists check-generated deps pytest macro signoff

# Build from source, run the unit tests, then the whole sign-off
test: cosim check-generated pytest signoff

cosim: build/cosim/wimsa_bist_cosim.so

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
macro:
	signoff sim $(CONFIG) macro --corner tt

# Whole sign-off, then the open items, whatever the verdict. A full-macro run was measured
# at about 3.3 GB resident, so at most six run at once on a 24 GB machine.
SIGNOFF_JOBS ?= 6
signoff: cosim
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG); status=$$?; echo; echo "signoff/pending:"; cat signoff/pending; exit $$status
