# hibskew logic flow configuration

export DESIGN_NAME = hibskew_logic
export DESIGN_NICKNAME = hibskew
export PLATFORM = sky130hd

# Place every run folder under build/flow
export WORK_HOME ?= $(abspath $(dir $(DESIGN_CONFIG))../build/flow)

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(abspath $(dir $(DESIGN_CONFIG))../rtl/hibskew_logic.sv)
export SDC_FILE = $(abspath $(dir $(DESIGN_CONFIG))constraints.sdc)

# Leave adders to ABC
# The kit's adder map builds ripple chains of fa cells. Before placement at the
# slow corner they miss 10 ns by 15 ns, and by 9.6 ns with -noabc, where ABC
# alone misses by 2.5 ns.
export ADDER_MAP_FILE :=

# Repair at both corners
# The kit's sky130_fd_sc_hd Liberty has no file at the specification's ss (1.71 V, 125 C) or ff
# (1.89 V, -40 C). The nearest are ss_100C_1v60, whose kit cells run 15 % slower than at ss
# (more pessimistic for setup), and ff_n40C_1v95, whose cells run 5 % faster than at ff (more
# pessimistic for hold), by the liberty_corner bench.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair to more than the architecture's 0.3 ns margin on both checks
# At 0.1 ns the routed design kept +0.29 ns of setup slack on a fine enable and +0.14 ns of
# removal slack on the internal reset; at 0.4 ns the setup slack came out at +0.300 ns.
export SETUP_SLACK_MARGIN = 0.5
export HOLD_SLACK_MARGIN = 0.4

# Floorplan
# Start at 30 % because timing repair grows the cells by about half, to 47 %
# when routed.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# Reproducible runs on a shared machine
export OR_SEED = 1
export NUM_CORES = 2
