SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= /usr/bin/python3
CORNER ?= typ
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps netlist lane test signoff plots ring ring-slow ring-drift ilo-alone ilo-phase ring-span phase-plot clean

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

# ring alone at every corner (ilo_lock), and the phase sweep with its lock bands and
# coverage (R4, R8, R13); the recorded figures name the command that made them
ilo-alone: netlist
	for corner in typ slow fast; do \
	  { echo "\$$ signoff sim signoff/ilo.toml ilo_alone --corner $$corner -j 1"; \
	    signoff sim signoff/ilo.toml ilo_alone --corner $$corner -j 1; } | tee runs/ilo_alone_$$corner.txt; \
	done

ilo-phase: netlist
	echo "\$$ signoff sim signoff/becil.toml ilo_phase --corner $(CORNER) -j 1" > runs/ilo_phase_$(CORNER).txt
	signoff sim signoff/becil.toml ilo_phase --corner $(CORNER) -j 1 >> runs/ilo_phase_$(CORNER).txt
	{ echo; echo 'As the bench printed it:'; \
	  cat build/signoff/becil.sim.ilo_phase/spec/ilo_phase/$(CORNER)/command.log; } >> runs/ilo_phase_$(CORNER).txt

ring-span: netlist
	for corner in typ slow fast; do \
	  { echo "\$$ signoff sim signoff/becil.toml ring_span --corner $$corner -j 1"; \
	    signoff sim signoff/becil.toml ring_span --corner $$corner -j 1; } | tee runs/ring_span_$$corner.txt; \
	done

phase-plot:
	$(PYTHON) scripts/plot_phase.py runs/ilo_phase_typ.txt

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
