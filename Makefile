PYTHON ?= /usr/bin/python3
CORNER ?= typ
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist lane test signoff plots ring-slow clean

all: netlist

# NETLISTS
netlist:
	tclsh scripts/netlist.tcl

# BENCHES, one corner
lane: netlist
	signoff sim signoff/becil.toml lane --corner $(CORNER) -j 1

sim-%: netlist
	signoff sim signoff/becil.toml $* --corner $(CORNER) -j 1

# TESTS
test:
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
