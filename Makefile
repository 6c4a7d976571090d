SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= /usr/bin/python3
CORNER ?= typ
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps netlist layout layout-plot lane lane-isolate test signoff plots ring ring-slow ring-drift clean
.PHONY: model-tables model-cpu logic logic-mutants train logic-tables logic-cells
.PHONY: slicer-trim demux-corners
.PHONY: ilo-alone lane-lock ilo-phase ring-span ring-span-wiring phase-plot
.PHONY: crossed crossed-ring
.PHONY: drift

all: netlist layout

# PACKAGES, installed once on a fresh machine
deps:
	@$(PYTHON) -c 'import numpy, scipy, pytest, matplotlib' 2>/dev/null && echo 'package require tcltest 2' | tclsh 2>/dev/null || \
	    (apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq tcl8.6 tcllib python3 python3-numpy python3-scipy python3-pytest \
	     python3-matplotlib >/dev/null)

# NETLISTS
netlist:
	tclsh scripts/netlist.tcl

# LAYOUT of the ilo, drawn from its netlist; Magic reads the script from the
# command line and would wait at its prompt after an error, hence /dev/null
MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: netlist
	mkdir -p build/layout && rm -f build/layout/ilo.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ilo.tcl </dev/null > build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	@grep -E '^ilo: [0-9.]+ x' build/layout.log
	@test -s build/layout/ilo.gds || { cat build/layout.log; echo 'layout: no build/layout/ilo.gds' >&2; exit 1; }

layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/ilo.gds doc/plots/ilo_layout.png

# BENCHES, one corner
lane: deps layout
	signoff sim signoff/becil.toml lane --corner $(CORNER) -j 1

# lane with the behavioural stand-ins of bench/behavioural.sp for the cells in
# STAND_IN, to isolate a failing block; never signed off
STAND_IN ?= clk_amp
lane-isolate: layout
	signoff sim bench/isolate.toml lane --corner $(CORNER) -j 1 -D stand_in="$(STAND_IN)"

sim-%: layout
	signoff sim signoff/becil.toml $* --corner $(CORNER) -j 1

# RECORDED SWEEPS
# ring bench at typ (findings R1, R4, R5) and the detune extremes at slow (R4)
ring: layout
	signoff sim signoff/becil.toml ring --corner typ -j 1 | tee runs/ring_typ.txt
	{ echo; echo 'All figures as the bench printed them:'; \
	  grep -E '^[a-z_0-9]+ = ' build/signoff/becil.sim.ring/spec/ring/typ/command.log; } >> runs/ring_typ.txt

ring-slow: layout
	signoff sim signoff/becil.toml ring_slow --corner slow -j 1 | tee runs/ring_slow.txt

# free-running ring over supply and temperature at typical process (case S2)
ring-drift: layout
	signoff sim signoff/becil.toml ring_free --corner typ --at vdd=1.14,1.2,1.26 -j 1 | tee runs/ring_drift.txt
	signoff sim signoff/becil.toml ring_free --corner typ --at temp=-40,25,105 -j 1 | tee -a runs/ring_drift.txt

# BENCH MODEL at one corner with the CPU of each deck (model-cpu-typ, -slow, -fast);
# each corner has its own run folder, so corners can run side by side
model-cpu: model-cpu-typ

model-cpu-%: layout
	@command="signoff sim signoff/becil.toml model --corner $* -j 1 --out build/model_$*"; \
	echo "\$$ $$command" > runs/model_cpu_$*.txt; \
	/usr/bin/time -f 'CPU %U s user, %S s system' $$command >> runs/model_cpu_$*.txt 2>&1; status=$$?; \
	{ echo; echo 'All figures as the bench printed them:'; \
	  grep -E '^[a-z_0-9]+ = ' build/model_$*/spec/model/$*/command.log; } >> runs/model_cpu_$*.txt; \
	cat runs/model_cpu_$*.txt; exit $$status

# BENCH LANE at one corner, recorded with every figure (lane-record-typ, -slow, -fast),
# or at a crossing of the range (lane-record-slow_cold, -fast_hot); each record has
# its own run folder, so records can run side by side
lane_at_slow_cold := --corner slow --at temp=-40
lane_at_fast_hot := --corner fast_hot
lane_config_fast_hot := bench/crossed.toml

lane-record-%: layout
	@command="signoff sim $(or $(lane_config_$*),signoff/becil.toml) lane $(or $(lane_at_$*),--corner $*) -j 1 --out build/lane_$*"; \
	echo "\$$ $$command" > runs/lane_$*.txt; \
	/usr/bin/time -f 'CPU %U s user, %S s system' $$command >> runs/lane_$*.txt 2>&1; status=$$?; \
	{ echo; echo 'All figures as the bench printed them:'; \
	  grep -hE '^[a-z_0-9]+ = ' build/lane_$*/spec/lane/*/command.log; } >> runs/lane_$*.txt; \
	cat runs/lane_$*.txt; exit $$status

# MODEL TABLES for the logic bench, one corner (model-tables-typ, -slow, -fast)
model-tables: model-tables-typ model-tables-slow model-tables-fast

model-tables-%: layout
	signoff sim signoff/becil.toml model_blocks --corner $* -j 1 --out build/signoff/model_$* | tee runs/model_$*.txt
	{ echo; echo 'All figures as the bench printed them:'; \
	  grep -E '^[a-z_0-9]+ = ' build/signoff/model_$*/spec/model_blocks/$*/command.log; } >> runs/model_$*.txt
	rm -rf tests/cases/model_$*
	mkdir -p tests/cases
	cp -r build/signoff/model_$*/spec/model_blocks/$*/tables tests/cases/model_$*

# LOGIC
# bench logic at its one corner; training of lane 0 on one folder of tables
TABLES ?= tests/cases/model_typ

logic:
	signoff sim signoff/becil.toml logic --corner typ -j 1 | tee runs/logic_typ.txt
	{ echo; echo 'Cases and figures as the bench printed them:'; \
	  grep -E '^(case |unknown |[a-z_]+ = )' build/signoff/becil.sim.logic/spec/logic/typ/command.log; } >> runs/logic_typ.txt

train:
	mkdir -p build/train
	tclsh tb/train.tcl $(TABLES) build/train/codes.txt build/train/trace.csv
	$(PYTHON) scripts/plot_training.py build/train/trace.csv

# Each logic mutant of tests/faults is planted in a copy of rtl, tb and the
# cases, and the whole bench runs on it; the record names the cases that
# caught it. A mutant that no case catches, or a bench that stops, fails.
LOGIC_MUTANTS = $(sort $(wildcard tests/faults/logic_*.patch))

logic-mutants:
	@record=runs/logic_mutants.txt; status=0; \
	echo '$$ make logic-mutants (tclsh tb/logic.tcl on a patched copy of rtl, tb and tests/cases)' > $$record; \
	for patch in $(LOGIC_MUTANTS); do \
	  name=$$(basename $$patch .patch); copy=build/mutants/$$name; \
	  rm -rf $$copy && mkdir -p $$copy/tests && cp -r rtl tb $$copy && cp -r tests/cases $$copy/tests; \
	  patch -s -p1 -d $$copy < $$patch || { echo "$$name: patch does not apply" | tee -a $$record; status=1; continue; }; \
	  env -u SIGNOFF_DIR tclsh $$copy/tb/logic.tcl > $$copy/logic.txt 2>&1; \
	  failures=$$(sed -n 's/^failures = //p' $$copy/logic.txt); \
	  cpu=$$(sed -n 's/^cpu_s = //p' $$copy/logic.txt); \
	  caught=$$(sed -n 's/^case \([^ ]*\) MISS.*/\1/p' $$copy/logic.txt | paste -sd' '); \
	  if [ -z "$$failures" ]; then result="bench stopped, not caught"; status=1; \
	  elif [ "$$failures" = 0 ]; then result="MISSED by every case"; status=1; \
	  else result="caught by $$failures cases: $$caught"; fi; \
	  echo "$$name: $$result (cpu_s = $$cpu)" | tee -a $$record; \
	done; \
	echo >> $$record; echo 'Failing cases as the bench printed them:' >> $$record; \
	for patch in $(LOGIC_MUTANTS); do \
	  name=$$(basename $$patch .patch); \
	  sed -n "s/^case .* MISS .*/$$name: &/p" build/mutants/$$name/logic.txt >> $$record; \
	done; \
	exit $$status

logic-tables:
	tclsh tests/cases/logic/make_tables.tcl tests/cases/model_typ tests/cases/logic

# Yosys cells of becil_top, generic and mapped to the kit's typical Liberty
# (no buffering or placement), recorded with the commands that made them
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_SYNTH = read_slang $(addprefix ../../,$(wildcard rtl/*.sv)); hierarchy -top becil_top; synth -top becil_top; \
	tee -o generic.txt stat; dfflibmap -liberty $(STDCELL_LIB); abc -liberty $(STDCELL_LIB); opt_clean; \
	tee -o sg13g2.txt stat -liberty $(STDCELL_LIB)

logic-cells:
	mkdir -p build/yosys
	cd build/yosys && TMPDIR=/tmp yosys -q -p '$(LOGIC_SYNTH)' >/dev/null
	{ echo "cd build/yosys && yosys -q -p '$(LOGIC_SYNTH)'"; echo; echo 'Generic cells:'; \
	  grep -E '^ +[0-9]+ +(cells|[$$]_)' build/yosys/generic.txt; echo; echo 'SG13G2 cells:'; \
	  grep -E '^ +[0-9]+ +[0-9.E+]+ +(cells|sg13g2_)' build/yosys/sg13g2.txt; } > runs/logic_cells.txt
	cat runs/logic_cells.txt

# slicer trim reach and step at every corner and crossing, and the demux behind the slicers
slicer-trim: layout
	@command="signoff sim bench/crossed.toml slicer_trim --corner typ,slow,fast,$(CROSSED_CORNERS) --samples 0 -j 1 --out build/slicer_trim"; \
	{ echo "$$command"; echo; } > runs/slicer_trim.txt; \
	/usr/bin/time -f 'CPU %U s user, %S s system' $$command >> runs/slicer_trim.txt 2>&1; \
	status=$$?; echo "exit status $$status" >> runs/slicer_trim.txt; cat runs/slicer_trim.txt; exit $$status

# one bench at the three corners, recorded as runs/BENCH_corners.txt (slicer_speed, tx)
corners-%: layout
	@command="signoff sim signoff/becil.toml $* --corner typ,slow,fast -j 1 --out build/$*_corners"; \
	{ echo "$$command"; echo; } > runs/$*_corners.txt; \
	/usr/bin/time -f 'CPU %U s user, %S s system' $$command >> runs/$*_corners.txt 2>&1; \
	status=$$?; echo "exit status $$status" >> runs/$*_corners.txt; cat runs/$*_corners.txt; exit $$status

demux-corners: layout
	for corner in typ slow fast; do signoff sim signoff/becil.toml demux --corner $$corner -j 1 || exit 1; done | tee runs/demux.txt

# ring alone at every corner (ilo_lock), and the phase sweep with its lock bands and
# coverage (R4, R8, R13); the recorded figures name the command that made them
ilo-alone: ilo-alone-typ ilo-alone-slow ilo-alone-fast

ilo-alone-%: layout
	@command="signoff sim signoff/ilo.toml ilo_alone --corner $* -j 1 --out build/ilo_alone/$*"; \
	echo "\$$ $$command" > runs/ilo_alone_$*.txt; \
	/usr/bin/time -f 'CPU %U s user, %S s system' $$command >> runs/ilo_alone_$*.txt 2>&1; status=$$?; \
	{ echo; echo 'As the bench printed it:'; cat build/ilo_alone/$*/spec/ilo_alone/$*/command.log; } >> runs/ilo_alone_$*.txt; \
	cat runs/ilo_alone_$*.txt; exit $$status

# lock range of the ring through the pad, clk_amp and pulse_inj (no row reads it)
lane-lock: lane-lock-typ lane-lock-slow lane-lock-fast

lane-lock-%: layout
	@command="signoff sim signoff/becil.toml lane_lock --corner $* -j 1 --out build/lane_lock/$*"; \
	echo "\$$ $$command" > runs/lane_lock_$*.txt; \
	/usr/bin/time -f 'CPU %U s user, %S s system' $$command >> runs/lane_lock_$*.txt 2>&1; status=$$?; \
	{ echo; echo 'As the bench printed it:'; cat build/lane_lock/$*/spec/lane_lock/$*/command.log; } >> runs/lane_lock_$*.txt; \
	cat runs/lane_lock_$*.txt; exit $$status

# CORNER=typ|slow|fast; each corner has its own run folder, so corners can run side by side.
# The bench runs ilo_phase_jobs decks at a time (2). JOBS=N runs N at once through the variable
# ilo_phase_jobs of the configuration, which its command passes as --jobs.
CORNER ?= typ
ilo-phase: layout
	@command="signoff sim signoff/becil.toml ilo_phase --corner $(CORNER) -j 1 --out build/ilo_phase/$(CORNER)$(if $(JOBS), -D ilo_phase_jobs=$(JOBS))"; \
	echo "\$$ $$command" > runs/ilo_phase_$(CORNER).txt; \
	status=0; /usr/bin/time -f 'CPU %U s user, %S s system' $$command >> runs/ilo_phase_$(CORNER).txt 2>&1 || status=$$?; \
	{ echo; echo 'As the bench printed it:'; \
	  cat build/ilo_phase/$(CORNER)/spec/ilo_phase/$(CORNER)/command.log; } >> runs/ilo_phase_$(CORNER).txt; \
	cat runs/ilo_phase_$(CORNER).txt; exit $$status

ring-span: layout
	@for corner in typ slow fast; do \
	  command="signoff sim signoff/becil.toml ring_span --corner $$corner -j 1"; \
	  echo "\$$ $$command" > runs/ring_span_$$corner.txt; \
	  /usr/bin/time -f 'CPU %U s user, %S s system' $$command 2>&1 | tee -a runs/ring_span_$$corner.txt; \
	  echo "exit status $${PIPESTATUS[0]}" | tee -a runs/ring_span_$$corner.txt; \
	done

# the span with every ring node's wiring scaled by 1.1, at the point of row
# zero_detune_cold only: a crossing of bench/crossed.toml would run at that row's
# temperature rather than its own
ring-span-wiring: layout
	@command="signoff sim signoff/becil.toml ring_span_wiring --corner slow --at temp=-40 -j 1 --out build/wiring_cold"; \
	echo "\$$ $$command" > runs/ring_span_wiring_cold.txt; \
	/usr/bin/time -f 'CPU %U s user, %S s system' $$command >> runs/ring_span_wiring_cold.txt 2>&1; status=$$?; \
	echo "exit status $$status" >> runs/ring_span_wiring_cold.txt; \
	{ echo; echo 'As the bench printed it:'; cat build/wiring_cold/spec/ring_span_wiring/*/command.log; } >> runs/ring_span_wiring_cold.txt; \
	cat runs/ring_span_wiring_cold.txt; exit $$status

phase-plot:
	$(PYTHON) scripts/plot_phase.py runs/ilo_phase_typ.txt

# trained clock phase at +-15 C and +-5 % supply about the corner, within the
# specified range, and the drift a trained lane tolerates (findings L2, R10);
# each corner has its own run folder, so corners can run side by side
drift: drift-typ drift-slow drift-fast

drift-%: layout
	@command="signoff sim signoff/becil.toml drift --corner $* -j 1 --out build/drift_$*"; \
	echo "\$$ $$command" > runs/drift_$*.txt; \
	$$command >> runs/drift_$*.txt 2>&1; status=$$?; \
	{ echo; echo 'As the bench printed it:'; cat build/drift_$*/spec/drift/$*/command.log; } >> runs/drift_$*.txt; \
	cat runs/drift_$*.txt; exit $$status

# CROSSED CORNERS
# each block's shortest bench at the crossings of the specified range (bench/crossed.toml), failures kept
CROSSED := channel tx slicer_speed demux clk_front clk_trim slicer_offset
CROSSED_CORNERS := slow_cold,fast_hot,slow_bcs,fast_wcs
# mismatch samples: a few for the offset bench, none elsewhere
samples_slicer_offset := 2

crossed: $(addprefix crossed-,$(CROSSED)) crossed-ring

# ring alone (ilo_lock) and the DAC span at the same crossings
crossed-ring: layout
	@for pair in ilo_alone:ilo_alone ring_span:ilo_span; do \
	  bench=$${pair%%:*}; record=runs/crossed_$${pair##*:}.txt; \
	  command="signoff sim bench/crossed.toml $$bench --corner $(CROSSED_CORNERS) -j 1 --out build/crossed/$$bench"; \
	  { echo "$$command"; echo; } > $$record; \
	  /usr/bin/time -f 'CPU %U s user, %S s system' $$command 2>&1 | tee -a $$record; \
	  echo "exit status $${PIPESTATUS[0]}" | tee -a $$record; \
	done

crossed-%: layout
	@command="signoff sim bench/crossed.toml $* --corner $(CROSSED_CORNERS) --samples $(or $(samples_$*),0) -j 1 --out build/crossed/$*"; \
	{ echo "$$command"; echo; } > runs/crossed_$*.txt; \
	/usr/bin/time -f 'CPU %U s user, %S s system' $$command 2>&1 | tee -a runs/crossed_$*.txt; \
	echo "exit status $${PIPESTATUS[0]}" | tee -a runs/crossed_$*.txt

# TESTS
test: deps
	tclsh tests/all.tcl
	$(PYTHON) -m pytest -q tests

# SIGN-OFF, every configuration
signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# PLOTS
plots:
	$(PYTHON) scripts/plot_channel.py
	$(PYTHON) scripts/plot_eye.py
	$(PYTHON) scripts/plot_model.py

clean:
	rm -rf build
