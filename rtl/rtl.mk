# Sequencer RTL: the Icarus image for d_cosim and the Yosys read check

PDK_ROOT ?= /opt/pdk
SEQ_KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
SEQ_KIT_MODELS := $(SEQ_KIT_VERILOG)/primitives.v $(SEQ_KIT_VERILOG)/sky130_fd_sc_hd.v
SEQ_SOURCES := rtl/sielo_seq.sv rtl/sielo_seq_cosim.sv

# The kit's functional models need UNIT_DELAY defined even where no cell uses it.
build/rtl/sielo_seq_cosim.vvp: $(SEQ_SOURCES) $(SEQ_KIT_MODELS)
	@mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s sielo_seq_cosim -o $@ $^

# Every flop has its asynchronous clear, no latch is inferred, and the
# gating cell is the only load on CLK.
SEQ_CHECK_SCRIPT = read_verilog -lib $(SEQ_KIT_VERILOG)/sky130_fd_sc_hd__blackbox.v; \
  read_slang rtl/sielo_seq.sv --top sielo_seq; \
  hierarchy -check -top sielo_seq; proc; opt; check -assert; \
  select -assert-none t:$$dlatch t:$$sr t:$$dff t:$$dffe t:$$sdff t:$$sdffe t:$$aldff t:$$aldffe; \
  select -assert-min 1 t:$$adff; \
  select -assert-count 1 sielo_seq/w:CLK %co1 sielo_seq/w:CLK %d; \
  select -assert-count 1 sielo_seq/w:CLK %co1 sielo_seq/t:sky130_fd_sc_hd__dlclkp_1 %i

.PHONY: rtl-check
rtl-check: rtl/sielo_seq.sv
	yosys -q -p '$(SEQ_CHECK_SCRIPT)'
