SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= /usr/bin/python3
CORNER ?= typ
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps netlist lane test signoff plots ring ring-slow ring-drift crossed clean

all: netlist

# PACKAGES, installed once on a fresh machine
deps:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null && echo 'package require tcltest 2' | tclsh 2>/dev/null || \
	    (apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq tcl8.6 tcllib python3 python3-numpy python3-pytest >/dev/null)

# NETLISTS
netlist:
	tclsh scripts/netlist.tcl

# BENCHES, one corner
lane: deps netlist
	signoff sim signoff/becil.toml lane --corner $(CORNER) -j 1

sim-%: netlist
	signoff sim signoff/becil.toml $* --corner $(CORNER) -j 1

# RECORDED SWEEPS
# ring bench at typ (findings R1, R4, R5) and the detune extremes at slow (R4)
ring: netlist
	signoff sim signoff/becil.toml ring --corner typ -j 1 | tee runs/ring_typ.txt
	{ echo; echo 'All figures as the bench printed them:'; \
	  grep -E '^[a-z_0-9]+ = ' build/signoff/becil.sim.ring/spec/ring/typ/command.log; } >> runs/ring_typ.txt

ring-slow: netlist
	signoff sim signoff/becil.toml ring_slow --corner slow -j 1 | tee runs/ring_slow.txt

# free-running ring over supply and temperature at typical process (case S2)
ring-drift: netlist
	signoff sim signoff/becil.toml ring_free --corner typ --at vdd=1.14,1.2,1.26 -j 1 | tee runs/ring_drift.txt
	signoff sim signoff/becil.toml ring_free --corner typ --at temp=-40,25,105 -j 1 | tee -a runs/ring_drift.txt

# CROSSED CORNERS
# each block's shortest bench at the crossings of the specified range (bench/crossed.toml), failures kept
CROSSED := channel tx slicer_speed demux clk_front clk_trim slicer_offset
CROSSED_CORNERS := slow_cold,fast_hot,slow_bcs,fast_wcs
# mismatch samples: a few for the offset bench, none elsewhere
samples_slicer_offset := 2

crossed: $(addprefix crossed-,$(CROSSED))

crossed-%: netlist
	@command="signoff sim bench/crossed.toml $* --corner $(CROSSED_CORNERS) --samples $(or $(samples_$*),0) -j 1 --out build/crossed/$*"; \
	{ echo "$$command"; echo; } > runs/crossed_$*.txt; \
	/usr/bin/time -f 'CPU %U s user, %S s system' $$command 2>&1 | tee -a runs/crossed_$*.txt; \
	echo "exit status $${PIPESTATUS[0]}" | tee -a runs/crossed_$*.txt

# TESTS
test: deps
	tclsh tests/all.tcl
	$(PYTHON) -m pytest -q tests

# SIGN-OFF, every configuration
signoff: netlist
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# PLOTS
plots:
	$(PYTHON) scripts/plot_channel.py
	$(PYTHON) scripts/plot_eye.py

clean:
	rm -rf build
