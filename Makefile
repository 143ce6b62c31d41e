SHELL := /bin/bash
PYTHON ?= python3
export TMPDIR ?= /tmp

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
VERILOGA := $(wildcard veriloga/*.va)
OSDI := $(patsubst veriloga/%.va,build/osdi/%.osdi,$(VERILOGA))

.PHONY: all deps netlists osdi rtl test lock plots signoff results flow flow-plot mux-full ring-convergence ring-crossings steps-sensitivity steps-edges clean

all: deps netlists osdi rtl

deps: build/requirements.stamp

build/requirements.stamp: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

# xschem wants a writable ~/.xschem, and parallel starts share no undo files
build/netlist/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/devices/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile xschem/xschemrc -o $(@D) -N $(@F) $<
	@test -s $@

osdi: $(OSDI)

build/osdi/%.osdi: veriloga/%.va
	@mkdir -p $(@D)
	openvaf -o $@ $<

rtl:
	$(MAKE) -C rtl

test: all
	$(PYTHON) -m pytest -q tests

# the model bench at the typical corner, with the settling run's lock transient plot
lock: all
	$(PYTHON) bench/loop.py model --corner tt --plot doc/plots/lock_tt.png

# the datasheet's plots at tt, wire 1: tuning curves (ring bench at 25 C), phase noise by source (noise bench at
# 25 C), the lock transient (make lock) and the routed controller (make flow-plot)
plots: lock flow-plot
	$(PYTHON) bench/blocks.py ring --corner tt --temp 25 --wire 1 --plot doc/plots/tuning_tt.png
	$(PYTHON) bench/blocks.py noise --corner tt --temp 25 --wire 1 --plot doc/plots/phase_noise_tt.png

signoff: all
	signoff run signoff/spreadclock.toml

# the datasheet's and README's results tables from the last sign-off run, with a copy of its table in doc/results/
results:
	$(PYTHON) doc/results.py --take build/signoff/spreadclock

# the controller through the stock OpenROAD flow on asap7, in build/flow
flow:
	$(PYTHON) bench/flow.py

# the routed layout for the datasheet, drawn by klayout from the flow's final GDS
flow-plot: flow
	$$PYTHON_EXE flow/plot.py build/flow/orfs/results/asap7/spreadclock_ctrl/base/6_final.gds doc/plots/ctrl_layout.png

clean:
	rm -rf build

# every jump from every phase at 2.5 and 5.0 GHz with the pointer arrival swept, and the decoder case at N = 12, in
# 21 decks that run four at a time: about 2.6 CPU hours and 40 minutes at tt wire 1, so it runs outside CI
mux-full: all
	$(PYTHON) bench/blocks.py mux_full --corner tt

# the loaded ring at band 0 and 15 at the window's ends with maximum time steps of 0.5 to 3 ps, each frequency
# against the finest step's: about six CPU minutes a corner, outside CI
ring-convergence: all
	$(PYTHON) bench/blocks.py ring_convergence --corner tt
	$(PYTHON) bench/blocks.py ring_convergence --corner ff

# the band crossings with the bank capacitors scaled against the devices (ff devices with cscale 1.15, ss devices with
# cscale 0.85) at both temperature ends: about four CPU minutes a run, outside CI
ring-crossings: all
	$(PYTHON) bench/blocks.py ring --corner ff --cscale 1.15 --temp -40
	$(PYTHON) bench/blocks.py ring --corner ff --cscale 1.15 --temp 125
	$(PYTHON) bench/blocks.py ring --corner ss --cscale 0.85 --temp -40
	$(PYTHON) bench/blocks.py ring --corner ss --cscale 0.85 --temp 125

# each device position of the steps bench's deck with +15 mV / sqrt(m) of delvtrand alone, and the seed-free even and
# odd step errors, at the typical corner: about 80 runs from the seed-free state, outside CI
steps-sensitivity: all
	$(PYTHON) bench/blocks.py steps_sensitivity --corner tt

# the seed-free steps with the interpolators driven from copies of the taps, as they are, sharpened to 0.7 of their
# 20 to 80 % rise time and slowed to about 1.3 of it, beside each even and odd error, at tt wire 1: a few CPU minutes
# a shape, outside CI
steps-edges: all
	$(PYTHON) bench/blocks.py steps_edges --corner tt --wire 1
