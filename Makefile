SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := ser2 predrv drv vref dqdly strx gate dline sampler_pair demux
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists unit channel review signoff test lane plots clean

all: netlists

# XSCHEM NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $< > $(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

# UNIT TESTS
unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

# CHANNEL MODEL
channel:
	$(PYTHON) benches/channel_check.py

# DESIGN REVIEW RUNS THAT NO ROW CARRIES (R2 demux, C4 gate), tt
review: netlists
	$(PYTHON) -m benches.review_runs

# SIGN-OFF, EVERY CONFIGURATION
signoff: netlists
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config 2>&1 | tee build/$$name.signoff.log; \
	  tail -n 1 build/$$name.signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "$$config did not sign off"; exit 1; }; \
	done

test: netlists unit channel review signoff

# TRANSISTOR LANE AT TYPICAL
# Prints the table even when a row is unmeasured, then exits with the status of signoff sim: non-zero while
# any row in the table is not measured (the model agreement rows need the model).
lane: netlists
	@status=0; signoff sim signoff/aargate.toml lane --corner tt || status=$$?; \
	cat build/signoff/aargate.sim.lane/spec/table.md || status=1; \
	exit $$status

# CROSSED CORNERS
# Every block bench at ss cold, ff hot at low supply, and both passive corners against the transistors, through
# benches/crossed.toml, two simulations at a time. Outside CI; the table lands in build/crossed/table.md.
.PHONY: crossed
crossed: netlists
	$(PYTHON) -m benches.crossed_table

# PLOTS (need matplotlib)
# doc/plots/eyes_tt.png is drawn from the lane run that `make lane` leaves in build/.
plots:
	$(PYTHON) benches/channel_check.py --plot-data build/channel_check/plot.npz
	$(PYTHON) benches/plot_channel.py build/channel_check/plot.npz doc/plots/channel_loss.png
	$(PYTHON) -m benches.plot_eyes build/signoff/aargate.sim.lane/spec/lane/tt tt doc/plots/eyes_tt.png

# MODEL
# Builds the model's check bench in Verilator once, runs its cases and compares three of them with Icarus.
.PHONY: model-check
model-check:
	$(PYTHON) -m unittest tests.test_model -v

clean:
	rm -rf build
