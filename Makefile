SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := ser2 predrv drv vref dqdly strx gate dline sampler_pair demux
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists clean

all: netlists

# XSCHEM NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $< > $(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

clean:
	rm -rf build
