XSCHEMRC := xschem/xschemrc
LEAVES := ulua_tg ulua_acc_array ulua_ota ulua_cmfb ulua_bias
DRAWN := ulua_tg ulua_cmfb ulua_ota ulua_acc_array
BUILD := build
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/ulua.toml
CORNER := tt

NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
SEQ_RTL := rtl/ulua_sequencer.sv

.PHONY: all netlists seq seq-flow layout pex array-plan python test signoff sim demo speed fast crossings thd clocks plots layout-plots clean

all: netlists seq layout pex

# the model, measurement and trim package with its plot and test extras
python: $(BUILD)/python.stamp

$(BUILD)/python.stamp: pyproject.toml
	@mkdir -p $(@D)
	python3 -m pip install -q --root-user-action=ignore --disable-pip-version-check -e ".[plot,test]"
	@touch $@

# leaf cells
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym $(XSCHEMRC)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# the drawn cells, each from its own Magic script
layout: $(DRAWN:%=$(BUILD)/layout/%.mag)

$(BUILD)/layout/ulua_acc_array.mag: layout/ulua_acc_array_plan.tcl

$(BUILD)/layout/%.mag: layout/%.tcl layout/paint.tcl
	@mkdir -p $(@D)
	$(MAGIC) $< < /dev/null > $(BUILD)/layout/$*.log 2>&1 || { tail -20 $(BUILD)/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout/$*.tcl wrote no $@"; exit 1; }

# the project's extraction that the whole-circuit benches simulate: Magic's netlist of each
# drawn cell (signoff extract) with its parallel fingers merged
pex: $(DRAWN:%=$(BUILD)/pex/%.spice)

$(BUILD)/pex/%.spice: $(BUILD)/layout/%.mag $(BUILD)/xschem/%.spice layout/pex.py
	@mkdir -p $(@D)
	signoff extract layout/extract.toml $* > $(BUILD)/pex/$*.log 2>&1 || { tail -20 $(BUILD)/pex/$*.log; exit 1; }
	python3 layout/pex.py $(BUILD)/extracted/$*.spice $@

# the array's placement and strap tables, committed; rewritten only on purpose (about 4 CPU minutes)
array-plan: python
	python3 layout/ulua_acc_array_plan.py

# sequencer: RTL for d_cosim, and the synthesised netlist as kit cells
seq: $(BUILD)/seq/ulua_sequencer.vvp $(BUILD)/seq/ulua_sequencer.spice

$(BUILD)/seq/ulua_sequencer.vvp: $(SEQ_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s ulua_sequencer -o $@ $<

$(BUILD)/seq/ulua_sequencer.spice: $(SEQ_RTL) synth/ulua_sequencer.ys synth/ulua_sequencer.sh synth/netlist_to_spice.py
	bash synth/ulua_sequencer.sh

# the sequencer through the stock OpenROAD flow, and the picture of the routed block
seq-flow:
	bash benches/seq_flow.sh
	cp $(BUILD)/seq_flow/seq_flow.png doc/seq_flow.png

# unit tests of the model, measurement and trim code, and the sequencer's own bench
test: python
	python3 -m pytest -q
	bash benches/seq_bench.sh

signoff: all python
	signoff run $(CONFIG)
	signoff run signoff/ulua_acc.toml

# one bench at one corner while designing: make sim BENCH=tones_tt CORNER=tt
sim: all python
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the whole circuit at typical on a 25 kHz tone, with a plot of the held output
demo: all python
	python3 benches/demo.py

clean:
	rm -rf $(BUILD)

# CPU seconds per simulated microsecond of the whole circuit (the log's analysis time over 10 us)
speed: all python
	for corner in tt ss_cold; do \
	  signoff sim benches/speed.toml speed --corner $$corner > /dev/null; \
	  grep -H 'Total analysis time' build/signoff/ulua_speed.sim.speed/spec/speed/$$corner/run.log; \
	done

# the 4 MS/s stretch mode at typical, outside CI
fast: all python
	signoff sim benches/fast.toml fast --corner tt

# each block's shortest bench once at the crossings of the specification's ranges, outside CI
crossings: all python
	signoff run benches/crossings.toml

# THD at each corner without mismatch, with converged step control, outside CI
thd: all python
	signoff run benches/thd.toml

# the trim pair and the zero-input offset on the digital and the pulse clock, outside CI
clocks: all python
	signoff run benches/clocks.toml

# the datasheet's plots, from the prototype and the last sign-off run's tones_tt and trimmed values
plots: python
	python3 doc/plots.py

# a picture of each drawn cell, from the GDS that Magic writes
layout-plots: layout
	for cell in $(DRAWN); do \
	  printf 'load %s\ngds write %s.gds\nquit -noprompt\n' $$cell $$cell | \
	    (cd $(BUILD)/layout && $(MAGIC)) > /dev/null && \
	  klayout -zz -r layout/render.py -rd gds=$(BUILD)/layout/$$cell.gds -rd png=doc/layout_$$cell.png || exit 1; \
	done
