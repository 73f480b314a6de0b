VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen
COSIM_SOURCES := rtl/wimsa_bist.sv rtl/wimsa_collar.sv rtl/wimsa_bist_cosim.sv

.PHONY: cosim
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
