# Gyrel build and benches

# a bench piped into tee fails its target when the bench fails
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CELLS := gyrel_pfd gyrel_cp gyrel_lf gyrel_reg gyrel_ring gyrel_div2 gyrel_divn gyrel_bias gyrel_buf
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/gyrel_ptat.spice
XSCHEM_HOME := $(CURDIR)/build/xschem-home

BENCHES := loop pump pump_offsets vco model loop_gain loop_gain_ends logic
CORNER ?= tt

.PHONY: all netlists check test lock tuning noise margins crossings rejection load-step settle-table hot-from-cold ptat datasheet flow logic-layout clean $(BENCHES)

all: netlists

netlists: $(NETLISTS)

# xschem wants a ~/.xschem, and runs that start together need the undo buffer in memory
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc $(wildcard xschem/asap7/*.sym)
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# gyrel_ptat is written in SPICE by hand, with no schematic
build/netlist/gyrel_ptat.spice: spice/gyrel_ptat.spice
	@mkdir -p $(@D)
	cp $< $@
	@grep -qi '^\.subckt gyrel_ptat ' $@ || { echo "netlist of gyrel_ptat has no .subckt line"; rm -f $@; exit 1; }

# measurement code and netlists
check: netlists
	python3 -m pytest -q

# what CI runs after installing
test: check
	@status=0; signoff run signoff/gyrel.toml || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# one bench at one corner while designing (make pump CORNER=ss)
$(BENCHES): netlists
	signoff sim signoff/gyrel.toml $@ --corner $(CORNER)

# closed loop at typical, with its lock transient
LOOP_TT := build/signoff/gyrel.sim.loop/spec/loop/tt

# The bench's progress.txt is shown on stderr while it runs, so stdout and build/lock_tt.txt stay as signoff prints them.
LOCK_SIM := signoff sim signoff/gyrel.toml loop --corner tt

lock: netlists
	@echo "$(LOCK_SIM) | tee build/lock_tt.txt"
	@python3 benches/progress.py --label "loop, tt: " $(LOOP_TT) & watcher=$$!; \
	$(LOCK_SIM) | tee build/lock_tt.txt; status=$$?; \
	kill $$watcher 2>/dev/null; exit $$status
	@mkdir -p doc/plots
	# the kept run: lock_n16, or its last longer run where the tail had not settled
	python3 benches/plot_lock.py $$(ls $(LOOP_TT)/lock_n16.raw $(LOOP_TT)/lock_n16_longer*.raw 2>/dev/null | tail -1) doc/plots/lock_tt.png "Acquisition at tt, N = 16, then 20 mV of 100 MHz on vdd"

# tuning curves at tt, both temperature ends, from the vco bench
VCO_TT := build/signoff/gyrel.sim.vco/spec/vco
tuning: netlists
	signoff sim signoff/gyrel.toml vco --corner tt | tee build/vco_tt.txt
	python3 benches/plot_tuning.py doc/plots/tuning_tt.png $(VCO_TT)/tt_temp_-40/tuning_tt_-40.csv $(VCO_TT)/tt_temp_125/tuning_tt_125.csv

# phase noise by source at tt, an estimate from the model bench
MODEL_TT := build/signoff/gyrel.sim.model/spec/model/tt
noise: netlists
	signoff sim signoff/gyrel.toml model --corner tt | tee build/model_tt.txt
	python3 benches/plot_noise.py $(MODEL_TT)/phase_noise.json doc/plots/phase_noise_tt.png "Phase noise at 6.4 GHz by source, tt (model bench, estimate)"

# every transistor bench at tt, ss and ff with wire loads at 1 and 2 times (about 330 CPU-minutes)
# MARGIN_BENCHES=pump MARGIN_CORNERS=tt narrows it while working
MARGIN_JOBS ?= 3
MARGIN_BENCHES ?= loop vco model loop_gain pump pump_offsets
MARGIN_CORNERS ?= tt ss ff

margins: netlists
	python3 benches/margins.py --jobs $(MARGIN_JOBS) --benches "$(MARGIN_BENCHES)" --corners "$(MARGIN_CORNERS)"

# TIE under a neighbouring tensor array's load step (tests/cases/load_step.toml), from the model, the
# rejection sweep and the model and vco benches' run folders that make test leaves
LOAD_STEP_RUNS ?= build/signoff/gyrel/spec

load-step:
	python3 benches/load_step.py --runs $(LOAD_STEP_RUNS)

# the model's worst settle from the middle and the predicted preset at every corner, ratio, temperature
# end and passive end, from a whole run's loop, loop_gain and vco folders (3.6 CPU-minutes from the CI run of 8f3d1df)
SETTLE_RUNS ?= build/signoff/gyrel/spec
SETTLE_NAME ?= $(SETTLE_RUNS)

settle-table:
	python3 benches/settle_table.py --runs $(SETTLE_RUNS) --name "$(SETTLE_NAME)"

# datasheet tables from the whole run that make test leaves (make datasheet COMMIT=abc1234 DATE=2026-12-24);
# LOGIC_AREA names the flow's result when the run has no flow bench
RUNS ?= build/signoff/gyrel

datasheet:
	python3 benches/datasheet.py --runs $(RUNS) $(if $(COMMIT),--commit $(COMMIT)) $(if $(DATE),--date $(DATE)) \
		$(if $(LOGIC_AREA),--logic-area $(LOGIC_AREA))

# each block's shortest bench and the loop bench at ss, -40 C and ff, 125 C at 0.665 V, and with the
# passives against the transistors (24 runs, 250 CPU-minutes at 2917f4e, 163 of them the loop bench's)
CROSSING_JOBS ?= 2

crossings: netlists
	python3 benches/crossings.py --jobs $(CROSSING_JOBS)

# the loop bench at ff, 125 C from the logic's band, pump code and preset picked on the ring at -40 C,
# into doc/hot_from_cold.csv (one loop bench run, 87 CPU-minutes at bfabc98 with both longer runs); --gather reads it again
hot-from-cold: netlists
	python3 benches/hot_from_cold.py

# the logic through the stock ASAP7 OpenROAD flow in build/flow, then a picture of its layout
LOGIC_GDS := build/flow/results/asap7/gyrel_ctrl/base/6_final.gds
PYTHON_EXE ?= /opt/eda/bin/python3

flow:
	signoff sim signoff/gyrel.toml flow
	$(MAKE) logic-layout

logic-layout:
	$(PYTHON_EXE) benches/plot_layout.py $(LOGIC_GDS) doc/plots/logic_layout.png

# regulator rejection from 1 MHz to 1 GHz, outside CI: every corner at both temperature ends, three runs at a time
rejection: netlists
	signoff sim sweeps/gyrel.sweeps.toml rejection --corner tt,ss,ff --at temp=-40,125 -j 3 --out build/rejection
	python3 benches/rejection.py --gather build/rejection doc/rejection.csv doc/plots/rejection.png

# gyrel_ptat's pump reference and span at every corner, -40, 25 and 125 C, with 20 seeds of mismatch a run
# (outside CI); the gather reads the temperature ends into doc/ptat.csv
ptat: netlists
	signoff sim sweeps/gyrel.sweeps.toml ptat --corner tt,ss,ff --at temp=-40,25,125 -j 3 --out build/ptat
	python3 benches/ptat.py --gather build/ptat doc/ptat.csv

clean:
	rm -rf build
