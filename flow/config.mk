# Sequencer on sky130hd, read by the stock flow's Makefile from flow/run.sh

export DESIGN_NAME = sielo_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(SIELO_ROOT)/rtl/sielo_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SIELO_ROOT)/flow/sielo_seq.sdc

# Timing corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v56.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The stock grid needs about 29 um of core for its first met4 and met5 straps, which sets the size.
export DIE_AREA = 0 0 36 36
export CORE_AREA = 2 2 34 34
export PLACE_DENSITY = 0.6

# Port buffers and clock tree
# buffer_ports takes a delay cell by default, so we name a plain buffer, and seven flops need
# only a small tree behind the gating cell.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4
export CTS_CLUSTER_SIZE = 10
