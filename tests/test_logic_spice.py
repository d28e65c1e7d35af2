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
