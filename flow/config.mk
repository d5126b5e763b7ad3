# afe_sequencer on sky130hd

flow_dir := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = afe_sequencer
export PLATFORM = sky130hd

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(abspath $(flow_dir)/../rtl/afe_sequencer.sv)
export SDC_FILE = $(flow_dir)/afe_sequencer.sdc

# Corners
# ss_n40C_1v60 is the library nearest ss_cold (1.62 V, -40 C), 20 mV below its supply. No library
# reaches ff_hot's 1.98 V, and ff_n40C_1v95 is the fastest present, ahead of ff_100C_1v95.
sc_hd_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(sc_hd_lib)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(sc_hd_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52

# Repair
# The flow repairs without the 5% derate of the final timing, so hold is repaired to 0.1 ns.
export HOLD_SLACK_MARGIN = 0.1

# Seed
export OR_SEED = 11
