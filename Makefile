# ---------------------------------------------------------------------------
# Makefile -- build, benches and tests of the stimulator macro
# ---------------------------------------------------------------------------

PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
HD      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIB  := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CORNER  ?= tt
BUILD   := build
LOGIC   ?= $(BUILD)/logic

# ngspice start-up file: HSPICE compatibility as the kit expects, one thread
SPICEINIT := $(BUILD)/spice/.spiceinit

.PHONY: all rtl logic-power logic-bench flow bench pair crossings records worst-sample layout-png \
        layout-rules capm-rule antenna-rule plots test clean print-hd-lib

all: rtl $(LOGIC)/stim_fsm.syn.v $(SPICEINIT) $(BUILD)/gds/monitor_core.gds \
     $(BUILD)/extracted/monitor_core.reduced.spice

# ---------------------------------------------------------------------------
# Logic
# ---------------------------------------------------------------------------

rtl: $(BUILD)/rtl/stim_fsm.vvp

$(BUILD)/rtl/stim_fsm.vvp: rtl/stim_fsm.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

$(LOGIC)/stim_fsm.syn.v: rtl/stim_fsm.sv
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(LOGIC)/yosys.log -p "read_slang $<; \
	  synth -top stim_fsm -flatten; dfflibmap -liberty $(HD_LIB); \
	  abc -liberty $(HD_LIB) -dont_use *lpflow*; opt_clean; stat -liberty $(HD_LIB); \
	  write_verilog -noattr -noexpr $@"

$(LOGIC)/activity.vcd: $(LOGIC)/stim_fsm.syn.v benches/logic/activity_tb.sv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(LOGIC)/activity.vvp \
	  benches/logic/activity_tb.sv $< $(HD)/verilog/primitives.v $(HD)/verilog/sky130_fd_sc_hd.v
	cd $(LOGIC) && vvp -n activity.vvp > activity.log
	grep -q "cycle done" $(LOGIC)/activity.log

# OpenSTA power with the activity of the gate-level run
logic-power: $(LOGIC)/activity.vcd
	HD_LIB=$(HD_LIB) LOGIC=$(LOGIC) sta -no_init -exit benches/logic/power.tcl > $(LOGIC)/power.rpt 2>&1

# Self-checking bench and reset test of the RTL, and the stock OpenROAD flow
logic-bench:
	$(PYTHON) -m benches.logic bench
	$(PYTHON) -m benches.logic reset

flow:
	$(PYTHON) flow/run.py

# ---------------------------------------------------------------------------
# Drawn core
# ---------------------------------------------------------------------------

$(BUILD)/gds/monitor_core.gds: $(wildcard layout/*.py)
	@mkdir -p $(@D)
	$(PYTHON) layout/monitor_core.py $@

# Picture of the drawn core for the documents, committed with its generator
layout-png: $(BUILD)/gds/monitor_core.gds
	$(PYTHON) layout/render.py $< doc/monitor_core.png

# ---------------------------------------------------------------------------
# Layout rules that the sign-off's decks leave out
# ---------------------------------------------------------------------------

# Every drawn GDS; a further drawn cell is one more entry
DRAWN := $(BUILD)/gds/monitor_core.gds

layout-rules: capm-rule antenna-rule

# capm.10, no MIM plate over an edge of nwell, diff, tap, poly, li1 or met1
capm-rule: $(DRAWN)
	$(PYTHON) layout/check_capm.py $(DRAWN)

# Magic's antenna ratios against the kit's limit, about 90 s a cell
antenna-rule: $(DRAWN)
	$(PYTHON) layout/check_antenna.py --work $(BUILD)/antenna $(DRAWN)

# Datasheet plots from the last sign-off run, outside CI because of matplotlib
PLOT_VENV := $(BUILD)/plot-venv

$(PLOT_VENV)/bin/python:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install --quiet --disable-pip-version-check numpy matplotlib

plots: $(PLOT_VENV)/bin/python
	$(PLOT_VENV)/bin/python doc/plots.py --run $(BUILD)/signoff/stimulator --out doc

# Magic's extraction with parallel units merged, the netlist the benches simulate
$(BUILD)/extracted/monitor_core.reduced.spice: $(BUILD)/gds/monitor_core.gds $(wildcard cells/*.spice) \
                                             layout/reduce_extraction.py
	signoff extract signoff/monitor_core.toml monitor_core
	$(PYTHON) layout/reduce_extraction.py $(BUILD)/extracted/monitor_core.spice $@

# ---------------------------------------------------------------------------
# Benches while designing
# ---------------------------------------------------------------------------

$(SPICEINIT):
	@mkdir -p $(@D)
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $@

# make bench B=step_loop CORNER=ss_cold runs one bench at one corner of the lock
bench: all
	@test -n "$(B)" || { echo "make bench: set B=<bench name>" >&2; exit 1; }
	signoff sim signoff/stimulator.toml $(B) --corner $(CORNER) -j 1 --out $(BUILD)/bench/$(B)

# Code-7 pair at the typical corner, at the trim code that its search finds.
# signoff prints the bench's figures only, so the charge of both phases and
# the CPU time are taken from the bench's own log.
PAIR_LOG := $(BUILD)/pair/spec/trim/tt/command.log

pair: all
	signoff sim signoff/stimulator.toml trim --corner tt -j 1 --out $(BUILD)/pair
	@grep "^held trim" $(PAIR_LOG) || { echo "make pair: no held pair in $(PAIR_LOG)" >&2; exit 1; }
	@grep "^ngspice CPU time" $(PAIR_LOG)

# Crossings of the operating ranges, outside CI; results go to the design notes
CROSSINGS := ss_hot_low,ff_cold_high,ff_hot_low,ss_passives_low,ff_passives_high

crossings: all
	signoff sim crossings/crossings.toml mirror_chain hbridge level_shifter trim_capacitor \
	  reset_switch step_loop codes --corner $(CROSSINGS) -j 8 --out $(BUILD)/crossings

# Records outside CI: transfer of codes 0 to 7 across storage voltage, held
# trim across temperature and the held trim at 0 C and 70 C over the
# mismatch run, from the model, and the first pair after a power-up with
# START at once. Results go to the design notes and the datasheet.
records: all
	signoff sim records/records.toml transfer temperature first_pair_at_once \
	  --corner tt,ss_cold,ff_hot -j 8 --out $(BUILD)/records
	signoff sim records/records.toml model_mc_temperature --corner tt --samples 20 -j 8 \
	  --out $(BUILD)/records_mc

# Transistor rerun of model_mc's worst sample of the last sign-off run, in
# the same configuration and netlist, checked to be the same chip.
# signoff reruns samples 1 to K, and takes at least two.
MODEL_MC := $(BUILD)/signoff/stimulator/spec/model_mc

worst-sample: all
	K=$$($(PYTHON) -m records.worst_sample --model $(MODEL_MC) | sed -n 's/^worst_sample = //p'); \
	test -n "$$K" && { [ $$K -ge 2 ] || K=2; } && \
	signoff sim signoff/stimulator.toml trim --samples $$K --corner tt -j 8 \
	  --out $(BUILD)/worst_sample
	$(PYTHON) -m records.worst_sample --model $(MODEL_MC) --rerun $(BUILD)/worst_sample/spec/trim

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

# Layout rules and unit tests, then signoff on every configuration, side by
# side; only SIGNOFF FAIL or ERROR stops the run, and the pending list is
# printed either way. Each bench runs at most two pairs at once unless
# PAIR_JOBS says otherwise, because with every pair started at once the load
# reached about 20 on 8 cores and a wake-up run took up to 1.6 times its CPU.
test: all layout-rules
	$(PYTHON) -m pytest -q tests
	@configs=$$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); \
	for config in $$configs; do \
	  name=$$(basename $$config .toml); \
	  ( PAIR_JOBS=$${PAIR_JOBS:-2} signoff run $$config > $(BUILD)/signoff-$$name.log 2>&1; \
	    echo $$? > $(BUILD)/signoff-$$name.code ) & \
	done; wait; \
	status=0; for config in $$configs; do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat $(BUILD)/signoff-$$name.log; \
	  tail -n 1 $(BUILD)/signoff-$$name.log | grep -q "^SIGNOFF \(PASS\|OPEN\)" || status=1; \
	  [ "$$(cat $(BUILD)/signoff-$$name.code)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)

print-hd-lib:
	@echo $(HD_LIB)
