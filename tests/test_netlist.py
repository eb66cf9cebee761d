"""The sequencer's SPICE writer: cell copies with junction areas, and wire estimates."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import yosys_to_spice  # noqa: E402

CELLS = """\
* two cells in the kit's form
.subckt kit_inv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt kit_buf A VGND VNB VPB VPWR X
+ extra=1
X0 VGND A X VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
"""


def netlist(cells):
    """A Yosys JSON module: port a drives two inverters in a chain to port y."""
    return {
        "modules": {
            "top": {
                "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
                "netnames": {"a": {"bits": [2]}, "y": {"bits": [3]}, "mid": {"bits": [4], "hide_name": 1}},
                "cells": {
                    "$1": {"type": cells[0], "hide_name": 1, "connections": {"A": [2], "Y": [4]}},
                    "$2": {"type": cells[1], "hide_name": 1, "connections": {"A": [4], "Y": [3]}},
                },
            }
        }
    }


@pytest.fixture
def cell_file(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    return path


def test_junction_areas_follow_each_width():
    line = "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    fields = dict(field.split("=") for field in yosys_to_spice.with_junctions(line, "kit_inv").split() if "=" in field)
    assert float(fields["ad"]) == pytest.approx(0.29 * 0.65)
    assert float(fields["as"]) == pytest.approx(0.29 * 0.65)
    assert float(fields["pd"]) == pytest.approx(2 * (0.65 + 0.29))
    assert float(fields["ps"]) == pytest.approx(2 * (0.65 + 0.29))
    wide = "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u"
    fields = dict(field.split("=") for field in yosys_to_spice.with_junctions(wide, "kit_inv").split() if "=" in field)
    assert float(fields["ad"]) == pytest.approx(0.29)


def test_line_without_width_fails():
    with pytest.raises(SystemExit, match="not a transistor line"):
        yosys_to_spice.with_junctions("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 l=150000u", "kit_inv")


def test_garbled_width_fails():
    with pytest.raises(SystemExit, match="cannot read the number"):
        yosys_to_spice.with_junctions("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=6.5.0u l=150000u", "kit_inv")


def test_line_with_areas_already_fails():
    with pytest.raises(SystemExit, match="already has junction areas"):
        yosys_to_spice.with_junctions("X0 D G S B nfet w=1 l=0.15 ad=0.29", "kit_inv")


def test_convert_copies_used_cells_and_loads_every_net(cell_file):
    order, instances, copies, wires = yosys_to_spice.convert(netlist(["kit_inv", "kit_inv"]), cell_file, "top")
    assert order == ["a", "y"]
    assert instances == ["xu1 a vss vss vddd vddd n1 kit_inv", "xu2 n1 vss vss vddd vddd y kit_inv"]
    # one copy of the inverter, none of the unused buffer
    assert sum(line.startswith(".subckt") for line in copies) == 1
    assert not any("kit_buf" in line for line in copies)
    assert all("ad=" in line for line in copies if line.startswith("X"))
    assert wires == ["cw_a a vss 1f", "cw_n1 n1 vss 1f", "cw_y y vss 1f"]


def test_continuation_lines_join(cell_file):
    cells = yosys_to_spice.read_cells(cell_file)
    assert cells["kit_buf"]["pins"] == ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert len(cells["kit_buf"]["lines"]) == 3


def test_unknown_cell_fails(cell_file):
    with pytest.raises(SystemExit, match="not in"):
        yosys_to_spice.convert(netlist(["kit_inv", "kit_nand"]), cell_file, "top")
