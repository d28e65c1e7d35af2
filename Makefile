# ----------------------------------------------------------------------------
# Makefile  builds the logic netlist and runs the benches
# ----------------------------------------------------------------------------
PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
HD       = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY  = $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS    = $(HD)/spice/sky130_fd_sc_hd.spice
MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG   = signoff/ruby_burst.toml
CONFIGS  = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN    = $(basename $(notdir $(wildcard layout/*.tcl)))

.PHONY: all logic layout tt test pytest signoff clean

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

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	test -s $@

# Whole converter at the typical corner
tt: logic
	signoff sim $(CONFIG) steady --corner tt --at iload=5m,50m,150m
	signoff sim $(CONFIG) step --corner tt
	signoff sim $(CONFIG) idle --corner tt

# Tests and sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
