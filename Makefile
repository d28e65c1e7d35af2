# ----------------------------------------------------------------------------
# Makefile  builds the logic netlist and runs the benches
# ----------------------------------------------------------------------------
PYTHON  ?= python3
SHELL    = /bin/bash
.SHELLFLAGS = -o pipefail -c
PDK_ROOT ?= /opt/pdk
HD       = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY  = $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS    = $(HD)/spice/sky130_fd_sc_hd.spice
MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG   = signoff/ruby_burst.toml
CONFIGS  = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN    = $(filter-out rings,$(basename $(notdir $(wildcard layout/*.tcl))))

.PHONY: all logic layout flow tt crossings records test pytest signoff clean

all: logic layout

# Logic
# abc hangs with a long TMPDIR when TERM is unset, so it gets /tmp.
logic: build/logic/ruby_ctrl.spice

build/logic/ruby_ctrl.json: rtl/ruby_ctrl.sv scripts/ruby_ctrl.tcl
	mkdir -p build/logic
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l build/logic/yosys.log -c scripts/ruby_ctrl.tcl

build/logic/ruby_ctrl.spice: build/logic/ruby_ctrl.json scripts/logic_spice.py
	$(PYTHON) scripts/logic_spice.py $< $(CELLS) $@

# Layout
# Each script draws its block from the kit's device generators and writes
# build/layout/CELL.gds; Magic runs from the project root.
layout: $(DRAWN:%=build/layout/%.gds)

# The old GDS is removed first, so a script that stops early is not hidden.
build/layout/%.gds: layout/%.tcl layout/rings.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null >build/layout/$*.log 2>&1
	test -s $@

# Logic, placed and routed
# ruby_ctrl through the ORFS flow on sky130hd, with its work in build/flow.
flow:
	bash flow/run.sh build/flow

# Whole converter at the typical corner
# Each row is judged at its own loads, with the drawn blocks extracted.
tt: logic layout
	signoff sim $(CONFIG) steady step idle --corner tt

# Crossings of the ranges, outside sign-off
# Each block's shortest bench and the whole converter at 5 and 150 mA run at
# the corners of crossings/corners.toml. Rows with mismatch get two samples
# there. The logs are kept in build/crossings.
CROSSINGS = ss_cold_5v5,ff_hot_2v7,sf_cold_5v5,fs_cold_5v5,ff_rc_high,ss_rc_low
CROSSING_BENCHES = bias_check ea_loop floor osc_start cmp_delay mode gate_drv
DRAWN_BENCHES = pwm_cmp:pwm_delay mode_cmp:mode_trip ramp:ramp_swing

crossings: logic layout
	mkdir -p build/crossings
	signoff sim crossings/ruby_burst.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	    --samples 2 -j 4 --out build/crossings/blocks 2>&1 | tee build/crossings/blocks.log
	for pair in $(DRAWN_BENCHES); do \
	    signoff sim crossings/$${pair%%:*}.toml $${pair##*:} --corner $(CROSSINGS) \
	        --samples 2 -j 4 --out build/crossings/$${pair%%:*}; \
	done 2>&1 | tee build/crossings/drawn.log
	signoff sim crossings/ruby_burst.toml steady --corner $(CROSSINGS) --at iload=5m,150m --at mode=0 \
	    -j 4 --out build/crossings/steady 2>&1 | tee build/crossings/steady.log

# Logic testbenches
# The self-checking testbench and the reset test run in Icarus, outside
# sign-off, and leave their logs in build/logic_bench.
.PHONY: logic-bench
logic-bench:
	$(PYTHON) -m verif.run

# Long records of the model
# The model bench runs at tt, ss and ff with VIN 2.7, 3.6 and 5.5 V and
# leaves each corner's block parameters in build/records/blocks. The sweeps
# are then written to doc/records, failed points included, with the plot.
.PHONY: records
records: logic layout
	mkdir -p build/records
	signoff sim $(CONFIG) model --corner tt,ss,ff --at vdd=2.7,3.6,5.5 -j 3 \
	    --out build/records/blocks 2>&1 | tee build/records/blocks.log
	$(PYTHON) -m model.records build/records/blocks doc/records --jobs 4
	$(PYTHON) scripts/plot_efficiency.py doc/records/efficiency.csv doc/plots/efficiency.png

# Tests and sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
