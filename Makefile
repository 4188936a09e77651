# ==============================================================================
# Makefile   Build, simulate and sign off Tolvan
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CORNER  ?= tt_1v80_27
KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

CONFIGS = $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build ctrl layout dacs test check typical corners plots modes ringdown-low powerup notch-record model-maps model-thd clean

# ------------------------------------------------------------------------------
# Whole circuit at typical
# ------------------------------------------------------------------------------

all: typical

typical: build
	$(SIGNOFF) sim signoff/tolvan.toml lp_tran lp_ac supply --corner $(CORNER)

# ------------------------------------------------------------------------------
# Logic as kit cells
# ------------------------------------------------------------------------------

build: ctrl layout build/model/tolvan.osdi

ctrl: build/tolvan_ctrl.spice

build/ctrl/tolvan_ctrl.json: rtl/tolvan_ctrl.sv scripts/ctrl_synth.tcl
	mkdir -p build/ctrl
	yosys -q -l build/ctrl/synth.log -c scripts/ctrl_synth.tcl

build/tolvan_ctrl.spice: build/ctrl/tolvan_ctrl.json scripts/ctrl_netlist.py
	$(PYTHON) scripts/ctrl_netlist.py $< $(KIT_SPICE) $@

# Logic benches in Icarus on the RTL and both netlists
.PHONY: ctrl-sim ctrl-flow

ctrl-sim: ctrl
	$(SIGNOFF) sim signoff/tolvan.toml ctrl_sim ctrl_reset --corner tt_1v80_27

# Placed and routed by the stock OpenROAD flow, timed at slow and fast
ctrl-flow: ctrl
	$(SIGNOFF) sim signoff/tolvan.toml ctrl_flow --corner tt_1v80_27

# ------------------------------------------------------------------------------
# Core layout
# ------------------------------------------------------------------------------

layout: build/layout/tolvan_core.gds

build/layout/tolvan_core.gds: layout/core.py spice/tolvan_core.spice spice/tolvan_otra.spice spice/tolvan_pair.spice
	$(PYTHON) layout/core.py

# Layout picture for the datasheet
doc/core_layout.png: build/layout/tolvan_core.gds layout/picture.py
	$(PYTHON) layout/picture.py

# ------------------------------------------------------------------------------
# Behavioural model
# ------------------------------------------------------------------------------

build/model/tolvan.osdi: model/tolvan.va model/tolvan_taps.va
	mkdir -p build/model
	openvaf model/tolvan.va -o $@

# ------------------------------------------------------------------------------
# Generated tuning strings, committed beside their generator
# ------------------------------------------------------------------------------

dacs:
	$(PYTHON) scripts/dac_strings.py --dv16 0.1025 --idac 10.8e-6 --span 4.2
	$(PYTHON) scripts/model_taps.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

check: build test
	@for config in $(SIGNOFF_CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Longer runs, outside CI
# ------------------------------------------------------------------------------

corners: build
	$(SIGNOFF) sim signoff/tolvan.toml lp_ac lp_tran thd bp_q loops startup \
	    --corner tt_1v80_27,ss_1v62_m40,ss_1v62_85,ff_1v98_m40,ff_1v98_85

# Datasheet curves from a typical run of lp_ac, q_sweep, notch and thd. signoff sim exits
# non-zero on a missed row, and plots.py fails on any record it lacks.
plots: build doc/core_layout.png
	-$(SIGNOFF) sim signoff/tolvan.toml lp_ac q_sweep notch thd --corner tt_1v80_27 --out build/plots
	$(PYTHON) scripts/plots.py build/plots/spec --corner tt_1v80_27 --out doc

# Largest input per mode and Q code at typical: AC sweeps one mode a run, the
# derated drive written from them, then the node swings at that drive
MODES_RUN = build/modes

modes: build
	rm -rf $(MODES_RUN) && mkdir -p $(MODES_RUN)/ac
	for select in 0 1 2 3 4; do \
	    $(SIGNOFF) sim records/modes.toml modes_ac --corner $(CORNER) -j 1 --at select=$$select \
	        --out $(MODES_RUN)/ac_$$select > $(MODES_RUN)/ac_$$select.log 2>&1 & \
	done; wait
	find $(MODES_RUN)/ac_* -name 'modes_ac_*.txt' -exec cp {} $(MODES_RUN)/ac \;
	$(PYTHON) scripts/modes.py $(MODES_RUN)/ac --write benches/modes_drive.inc > $(MODES_RUN)/ac.txt
	for select in 0 1 2 3 4; do \
	    $(SIGNOFF) sim records/modes.toml modes_tran --corner $(CORNER) -j 1 --at select=$$select \
	        --out $(MODES_RUN)/tran_$$select > $(MODES_RUN)/tran_$$select.log 2>&1 & \
	done; wait
	cat $$(find $(MODES_RUN)/tran_* -name modes_tran.txt | sort) > $(MODES_RUN)/modes_tran.txt
	$(PYTHON) scripts/modes.py --tran $(MODES_RUN)/modes_tran.txt > $(MODES_RUN)/tran.txt
	cat $(MODES_RUN)/ac.txt $(MODES_RUN)/tran.txt

# Band-pass at F0 = 0 and Q code 15 with 40 mismatch samples at the two cold
# corners; a negative Q is a ring that grows
ringdown-low: build
	$(SIGNOFF) sim records/ringdown_low.toml ringdown_low --corner ss_1v62_m40,ff_1v98_m40 \
	    --out build/ringdown_low

# Supply ramp of 10 us, band-pass at F0 = 0 and Q code 15: every corner
# without mismatch, then 40 samples at the two cold corners
ALL_CORNERS = tt_1v80_27,ss_1v62_m40,ss_1v62_85,ff_1v98_m40,ff_1v98_85

powerup: build
	-$(SIGNOFF) sim records/powerup.toml powerup --corner $(ALL_CORNERS) --samples 0 \
	    --out build/powerup_corners
	$(SIGNOFF) sim records/powerup.toml powerup --corner ss_1v62_m40,ff_1v98_m40 --samples 40 \
	    --out build/powerup_mismatch

# Notch depth and all-pass gain at f0 and spread, Q codes 0, 7 and 15, at
# every corner
notch-record: build
	-$(SIGNOFF) sim records/notch.toml notch allpass \
	    --corner $(ALL_CORNERS) -j 2 --out build/notch_record

# Model f0 and Q over every code and mode at typical, with the parameters
# that the model bench fits there
MAPS_RUN = build/model_maps

model-maps: build
	-$(SIGNOFF) sim signoff/tolvan.toml model --corner tt_1v80_27 -j 1 --out $(MAPS_RUN)
	$(PYTHON) scripts/model_maps.py $(MAPS_RUN)/spec/model/tt_1v80_27 --out records/model_maps.toml

# Long spectrum of the model at 100 kHz, with the pairs' terms from bench
# pair_hd2 at the same corner
THD_RUN = build/model_thd

model-thd: build
	-$(SIGNOFF) sim signoff/tolvan.toml model pair_hd2 --corner tt_1v80_27 -j 2 --out $(THD_RUN)
	$(PYTHON) scripts/model_thd.py $(THD_RUN)/spec/model/tt_1v80_27 $(THD_RUN)/spec/pair_hd2/tt_1v80_27 \
	    --out records/model_thd.toml

clean:
	rm -rf build
