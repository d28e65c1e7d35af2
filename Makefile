# ----------------------------------------------------------------------------
# Makefile  builds the logic netlist and runs the benches
# ----------------------------------------------------------------------------
PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
HD       = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY  = $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS    = $(HD)/spice/sky130_fd_sc_hd.spice
CONFIG   = signoff/ruby_burst.toml

.PHONY: all logic tt test pytest signoff clean

all: logic

# Logic
# abc hangs with a long TMPDIR when TERM is unset, so it gets /tmp.
logic: build/logic/ruby_ctrl.spice

build/logic/ruby_ctrl.json: rtl/ruby_ctrl.sv scripts/ruby_ctrl.tcl
	mkdir -p build/logic
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l build/logic/yosys.log -c scripts/ruby_ctrl.tcl

build/logic/ruby_ctrl.spice: build/logic/ruby_ctrl.json scripts/logic_spice.py
	$(PYTHON) scripts/logic_spice.py $< $(CELLS) $@

# Whole converter at the typical corner
tt: logic
	signoff sim $(CONFIG) steady --corner tt --at iload=5m,50m,150m
	signoff sim $(CONFIG) step --corner tt
	signoff sim $(CONFIG) idle --corner tt

# Tests and sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic
	signoff run $(CONFIG)

clean:
	rm -rf build
