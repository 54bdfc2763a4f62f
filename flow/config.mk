export DESIGN_NAME = frisar_logic
export DESIGN_NICKNAME = frisar_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(FRISAR_ROOT)/rtl/frisar_lfsr.sv \
                       $(FRISAR_ROOT)/rtl/frisar_sar.sv \
                       $(FRISAR_ROOT)/rtl/frisar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FRISAR_ROOT)/flow/frisar_logic.sdc

# CORNERS
# Cold is the slow end at low supply in this kit, and hot the fast end at high supply. Both
# views lie outside the 1.71 to 1.89 V and -40 to 85 C range, so they bound it.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Two threads, so the flow leaves the simulations that run beside it their share of the machine
export NUM_CORES = 2

# CLOCK TREE
# Left to itself the tree builder put nine clkbuf_16 on 74 sinks, which took about 43 uW at
# 16 MHz. Small buffers drive this load without a slew or capacitance violation.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
