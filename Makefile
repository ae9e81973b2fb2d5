# Sielo build, benches and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

CONFIG := signoff/sielo.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := cg_stage body_net cs_stage sf_buffer bias_bank ctrl_buf
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := cg_stage body_net cs_stage sf_buffer bias_bank ctrl_buf
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_LAYOUT := build/gds/sielo_core.gds
CORE_NETLIST := build/core/sielo_core.spice
PYTHON_EXE ?= python3
FLOW_RESULT := build/flow/results/6_final.odb
SEQ_CELLS := build/flow/sielo_seq_cells.spice
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all netlists gds rtl flow python-packages sim wake decision mc noise-share loop crossings schematic check core datasheet layout-plot model iip3 seq clean
all: netlists gds rtl $(CORE_LAYOUT) $(CORE_NETLIST) $(SEQ_CELLS)

include rtl/rtl.mk

# Schematics and netlists
netlists: $(NETLISTS)

# xschem keeps its state under HOME, so it gets one inside build.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	cd xschem && HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  -o $(CURDIR)/build/xschem --tcl 'set top_is_subckt 1; set undo_type memory' $*.sch
	@grep -q '^.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# Drawn leaves: each script writes its GDS and nothing else. Magic goes on after a Tcl error,
# so the old GDS is removed first, and Magic's log is shown only when no GDS came out.
gds: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $@.log 2>&1 < /dev/null || true
	@test -s $@ || { cat $@.log; rm -f $@.log; echo "magic wrote no $@"; exit 1; }
	@rm -f $@.log

# Assembled core: its script reads the leaves' GDS, and LVS reads the leaf netlists with the core's
# own subcircuit. The Cstrap lines are the leaf-level benches' estimates of the straps, which the
# extraction of the drawn core replaces.
$(CORE_LAYOUT): $(LAYOUTS)

$(CORE_NETLIST): $(NETLISTS) spice/sielo_core.spice
	@mkdir -p build/core
	cat $(NETLISTS) > $@.tmp
	grep -v '^Cstrap_' spice/sielo_core.spice >> $@.tmp
	mv $@.tmp $@

core: $(CORE_LAYOUT) $(CORE_NETLIST)
	signoff run signoff/sielo_leaves.toml
	signoff run signoff/sielo_core.toml

# Datasheet curves and results table, from the folder of the last `signoff run signoff/sielo.toml`
# and the schematic runs that `make schematic` keeps, then active power at every corner of that run
# and at tt with VDD at 1.32 V. The power row is judged at 1.32 V too in that run, where it is missed,
# so signoff's exit status is ignored there; the table's reader fails on any run that printed no figure.
datasheet:
	python3 -m sielo.datasheet plots build/signoff/sielo doc
	python3 -m sielo.datasheet table build/signoff/sielo doc/datasheet_results.rst --schematic build/schematic/*.csv
	rm -rf build/power_high_supply
	-signoff sim $(CONFIG) power --corner tt --at vdd=1.32 --at temp=0,27 --out $(CURDIR)/build/power_high_supply
	python3 -m sielo.datasheet power build/signoff/sielo doc/datasheet_power.rst --supply build/power_high_supply

# Picture of the core for the documentation
layout-plot: doc/sielo_core_layout.png

doc/sielo_core_layout.png: $(CORE_LAYOUT) layout/plot_core.py
	$(PYTHON_EXE) layout/plot_core.py $(CORE_LAYOUT) $@

rtl: build/rtl/sielo_seq_cosim.vvp rtl-check

# Sequencer through the stock OpenROAD flow, and its routed netlist as the kit's transistor cells
flow: $(FLOW_RESULT)

$(FLOW_RESULT): rtl/sielo_seq.sv flow/config.mk flow/sielo_seq.sdc flow/run.sh
	sh flow/run.sh

$(SEQ_CELLS): $(FLOW_RESULT) flow/cells.py $(KIT_CELLS)
	$(PYTHON_EXE) flow/cells.py build/flow/results/6_final.def $(KIT_CELLS) $@

# Python packages that the product code and the tests import
PYTHON_PACKAGES := scikit-rf numpy matplotlib pytest

python-packages:
	python3 -m pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)

# Benches while designing
sim: python-packages all
	signoff sim $(CONFIG) sparam --corner tt
	signoff sim $(CONFIG) noise --corner tt

wake: all
	for bench in wake wake_pulse wake_trip; do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

mc: all
	signoff sim $(CONFIG) mc --corner ss_cold --samples 30

# Noise contributions at the worst corner for noise
noise-share: all
	signoff sim $(CONFIG) noise_share --corner ss_hot
	@cat build/signoff/sielo.sim.noise_share/spec/noise_share/ss_hot/post.log

# Body-bias loop gain at tt and the two extremes of gmb
loop: all
	for corner in tt ss_hot ff_cold; do signoff sim $(CONFIG) body_loop --corner $$corner || exit 1; done

# Supply crossings that the locked corners leave out, run once while designing: each leaf's own
# bench, then the whole circuit's S-parameters, noise and power
crossings: all
	for crossing in "ff_hot --at vdd=1.08" "ss_cold --at vdd=1.32"; do \
	  for bench in input_stage leaves ctrl_leaf; do \
	    signoff sim signoff/sielo_leaves.toml $$bench --corner $$crossing || exit 1; \
	  done; \
	  for bench in sparam noise power; do \
	    signoff sim $(CONFIG) $$bench --corner $$crossing || exit 1; \
	  done; \
	done

# Every bench on the schematics alone, with no wiring, for the schematic column of the results. Each
# bench's table is kept in build/schematic, because the next run of that bench empties its folder.
schematic: all
	@mkdir -p build/schematic
	for bench in sparam noise power pdown wake glitch ctrl_buf body_loop model; do \
	  signoff sim $(CONFIG) $$bench --schematic || exit 1; \
	  cp build/signoff/sielo.sim.$$bench/spec/values.csv build/schematic/$$bench.csv || exit 1; \
	done
	signoff sim $(CONFIG) mc --corner ss_cold --samples 30 --schematic
	cp build/signoff/sielo.sim.mc/spec/values.csv build/schematic/mc.csv

# The test command
check: all
	python3 -m pytest -q tests
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# The cells' decision point at ss_cold: PDS falls from 5 ns to 2.5 ns before a rising edge in 50 ps
# steps, and each run prints its phase and READY time
DECISION_OFFSETS := $(shell python3 -c "print(','.join(f'{-5e-9 + 50e-12 * k:.4g}' for k in range(51)))")

decision: all
	signoff sim $(CONFIG) decision_sweep --corner ss_cold --at offset=$(DECISION_OFFSETS) -j 8

# Cascaded two-port model against the transistors, at the five corners
model: all
	signoff sim $(CONFIG) model

# Two tones 100 MHz apart through the whole circuit at tt and ss_cold, the model's intercept at tt
# beside them, then two tones 10 MHz apart at ss_cold, where the intercept is lowest
iip3: all
	signoff sim $(CONFIG) iip3 --corner tt,ss_cold
	signoff sim $(CONFIG) model --corner tt
	signoff sim $(CONFIG) iip3_close --corner ss_cold

# Sequencer: the self-checking Icarus bench and the reset test, then the flow's violations and slack
seq: $(FLOW_RESULT)
	@mkdir -p build/seq
	python3 -m sielo.seq build/seq > build/seq/figures.txt
	@cat build/seq/figures.txt
	@grep -qx 'failures = 0' build/seq/figures.txt && grep -qx 'unknown_outputs = 0' build/seq/figures.txt \
	  || { echo "make seq: the sequencer benches failed, see build/seq" >&2; exit 1; }
	python3 flow/report.py build/flow

clean:
	rm -rf build
