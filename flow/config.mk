# CHRYS start-up sequencer on sky130hd
CHRYS_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = chrys_seq
export DESIGN_NICKNAME = chrys_seq
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(CHRYS_ROOT)/rtl/chrys_seq.sv
export SDC_FILE = $(CHRYS_ROOT)/flow/chrys_seq.sdc

# ss at 1.60 V, -40 C and ff at 1.95 V, 100 C, the kit's nearest to the circuit's slow and fast ends
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# The power straps on met4 and met5 repeat every 27 um, so the core must span at least one pitch.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.4

# An OR gate falls in about 0.55 ns at ss, -40 C, a third of the period, so the sticky bits are built from NOR
# and inverter instead.
export DONT_USE_CELLS = sky130_fd_sc_hd__or2_1 sky130_fd_sc_hd__or2_2 sky130_fd_sc_hd__or2_4 sky130_fd_sc_hd__or2_0

# The outputs drive a few fF next to the block, and a port buffer would cost GATE a quarter of its period
# at the slow corner.
export DONT_BUFFER_PORTS = 1

export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.2
export OR_SEED = 1

# The tree drives four flops, so the smallest clock buffer is enough, and it keeps the routed block light in the
# whole-circuit transients.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2
