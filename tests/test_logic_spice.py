# ----------------------------------------------------------------------------
# test_logic_spice.py  junction estimates of the logic's transistor netlist
# ----------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import logic_spice  # noqa: E402

CELL = """.subckt inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends"""


def test_every_transistor_gets_areas_from_its_width():
    lines = logic_spice.with_junctions(CELL).splitlines()
    assert lines[1].endswith("ad=0.1885 as=0.1885 pd=1.88 ps=1.88")
    assert lines[2].endswith("ad=0.29 as=0.29 pd=2.58 ps=2.58")
    assert lines[0] == CELL.splitlines()[0]


def test_existing_areas_are_kept():
    line = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=1 as=1 pd=4 ps=4"
    assert logic_spice.with_junctions(line) == line


def test_transistor_without_width_fails():
    with pytest.raises(SystemExit):
        logic_spice.with_junctions("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=150000u")


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

BUFFER = """.subckt buf A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends"""

PORTS = ["clk", "pwm_off", "heavy", "mode", "ce", "bias_ok", "ov", "gate_on", "osc_en", "hold"]


def module_with_ports():
    """Every output is a buffer of the input that the test names for it."""
    ports = {name: {"direction": "output" if name in ("gate_on", "osc_en", "hold") else "input",
                    "bits": [bit]} for bit, name in enumerate(PORTS, start=2)}
    netnames = {name: {"hide_name": 0, "bits": [bit]} for bit, name in enumerate(PORTS, start=2)}
    cells = {
        f"buffer_{output}": {"type": "buf", "connections": {"A": [ports[source]["bits"][0]],
                                                            "X": [ports[output]["bits"][0]]}}
        for output, source in (("gate_on", "clk"), ("osc_en", "ov"), ("hold", "ce"))
    }
    return {"ports": ports, "netnames": netnames, "cells": cells}


def test_ports_keep_the_module_order_with_supplies_last(tmp_path):
    kit = tmp_path / "cells.spice"
    kit.write_text(BUFFER + "\n")
    text, count = logic_spice.convert(module_with_ports(), logic_spice.read_cells(str(kit)), "ruby_ctrl")
    assert text.splitlines()[0] == (".subckt ruby_ctrl CLK PWM_OFF HEAVY MODE CE BIAS_OK OV "
                                    "GATE_ON OSC_EN HOLD VDD18 GND")
    assert count == 3
    assert "X2 OV GND GND VDD18 VDD18 OSC_EN buf" in text.splitlines()
