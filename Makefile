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

# PLOTS (need matplotlib)
# doc/plots/eyes_tt.png is drawn from the lane run that `make lane` leaves in build/.
plots:
	$(PYTHON) benches/channel_check.py --plot-data build/channel_check/plot.npz
	$(PYTHON) benches/plot_channel.py build/channel_check/plot.npz doc/plots/channel_loss.png
	$(PYTHON) -m benches.plot_eyes build/signoff/aargate.sim.lane/spec/lane/tt tt doc/plots/eyes_tt.png

clean:
	rm -rf build

# LOGIC
# Every RTL file is named here, so a missing or an unlisted one stops the build. Testbenches are built without
# the width, blocking and zero-delay warnings, because their stand-ins mix integer and vector arithmetic and
# drive signals from timed processes.
RTL_MODULES := aargate_ctrl seq regs prbs dbi gearbox rdfifo offset_cal gate_train centre_train dline_code \
               burst mission reset_sync bit_sync
RTL_FILES := $(RTL_MODULES:%=rtl/%.sv)
UNIT_BENCHES := prbs dbi dline_code gearbox rdfifo gate_train offset_cal aargate_ctrl
UNIT_FLAGS := --binary --timing --timescale 1ns/1ps -Wno-BLKSEQ -Wno-ZERODLY -Wno-WIDTH
LATCHES := t:$$_DLATCH_* t:$$_DLATCHSR_* t:$$_SR_* t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$sr
SYNTH_SCRIPT := read_slang $(RTL_FILES) --top aargate_ctrl; synth -top aargate_ctrl; check -assert; \
                tee -o build/rtl/synth.stat stat; select -assert-none $(LATCHES)

.PHONY: rtl-files rtl-icarus rtl-synth rtl-lint rtl-unit

rtl-files: $(RTL_FILES)
	@extra=$$(ls rtl/*.sv | grep -v -x -F $(RTL_FILES:%=-e %)); \
	test -z "$$extra" || { echo "rtl files not in RTL_MODULES: $$extra"; exit 1; }

# Icarus notes that a constant select widens the sensitivity of an always_comb block. The note changes no
# result, so it is counted rather than printed; anything else it says is shown and any error fails.
rtl-icarus: rtl-files
	@mkdir -p build/rtl
	@iverilog -g2012 -s aargate_ctrl -o build/rtl/aargate_ctrl.vvp $(RTL_FILES) > build/rtl/icarus.log 2>&1; \
	status=$$?; \
	grep -v 'sorry: constant selects in always_\* processes' build/rtl/icarus.log; \
	echo "rtl-icarus: iverilog -g2012 exit $$status, $$(grep -c 'sorry: constant selects' build/rtl/icarus.log) sensitivity notes"; \
	exit $$status

rtl-lint: rtl-icarus
	verilator --lint-only -Wall --top-module aargate_ctrl $(RTL_FILES)

rtl-synth: rtl-icarus
	@start=$$(date +%s.%N); \
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -p '$(SYNTH_SCRIPT)' \
	  || { echo "rtl-synth: yosys failed, see build/rtl/synth.log"; exit 1; }; \
	end=$$(date +%s.%N); \
	cells=$$(awk '/^ +[0-9]+ +cells$$/ {n = $$1} END {print n}' build/rtl/synth.stat); \
	flops=$$(awk '/\$$_(S)?DFF/ {n += $$1} END {print n + 0}' build/rtl/synth.stat); \
	latches=$$(awk '/LATCH|\$$_SR_|\$$sr$$/ {n += $$1} END {print n + 0}' build/rtl/synth.stat); \
	test -n "$$cells" || { echo "rtl-synth: no cell count in build/rtl/synth.stat"; exit 1; }; \
	awk -v c=$$cells -v f=$$flops -v l=$$latches -v s=$$start -v e=$$end \
	  'BEGIN {printf "rtl-synth: %s cells, %s flip-flops, %s latches, %.1f s\n", c, f, l, e - s}'

build/rtl-unit/prbs7.txt: benches/stimulus.py
	@mkdir -p $(@D)
	$(PYTHON) -c 'from benches.stimulus import prbs7; print("\n".join(str(b) for b in prbs7(254)))' > $@

define UNIT_BUILD
build/rtl-unit/$(1)_tb/$(1)_tb: benches/logic/unit/$(1)_tb.sv $(RTL_FILES)
	@mkdir -p build/rtl-unit
	verilator $(UNIT_FLAGS) --top-module $(1)_tb -Mdir build/rtl-unit/$(1)_tb -o $(1)_tb $$< $(RTL_FILES) \
	  > build/rtl-unit/$(1)_tb.log 2>&1 || { cat build/rtl-unit/$(1)_tb.log; exit 1; }
endef
$(foreach bench,$(UNIT_BENCHES),$(eval $(call UNIT_BUILD,$(bench))))

rtl-unit: build/rtl-unit/prbs7.txt $(foreach b,$(UNIT_BENCHES),build/rtl-unit/$(b)_tb/$(b)_tb)
	@status=0; \
	for bench in $(UNIT_BENCHES); do \
	  build/rtl-unit/$${bench}_tb/$${bench}_tb +prbs7=build/rtl-unit/prbs7.txt > build/rtl-unit/$$bench.log 2>&1 \
	    || { status=1; cat build/rtl-unit/$$bench.log; }; \
	  grep -E '^[a-z_]+_tb: ' build/rtl-unit/$$bench.log || { echo "$$bench: no result line"; status=1; }; \
	done; \
	exit $$status
