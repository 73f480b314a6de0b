# Wimsa self-test and collar, sky130hd

export WIMSA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME = wimsa_bist_top
export DESIGN_NICKNAME = wimsa_bist
export PLATFORM = sky130hd

export VERILOG_FILES = $(WIMSA_ROOT)/rtl/wimsa_bist.sv \
                       $(WIMSA_ROOT)/rtl/wimsa_collar.sv \
                       $(WIMSA_ROOT)/rtl/wimsa_bist_top.sv
export SYNTH_HDL_FRONTEND = slang
# Map the self-test's clock gate to the kit's integrated clock-gating cell
export VERILOG_DEFINES = -D OPENROAD_CLKGATE
export SDC_FILE = $(WIMSA_ROOT)/flow/wimsa_bist/constraint.sdc

# Repair at the slowest and the fastest kit corner around the supply range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export CORE_MARGIN = 4

export EQUIVALENCE_CHECK = 0
