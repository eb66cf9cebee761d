"""The layout's helper scripts: finger merging, wiring loads, and the capacitor array's map check."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "layout"))

import capacitors  # noqa: E402
import extracted_loads  # noqa: E402
import merge_fingers  # noqa: E402

EXTRACTED = """\
* cell, extracted by Magic
.subckt cell a b vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.2 ps=1 w=2 l=1
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=3 as=0.4 ps=4 w=2 l=1
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.2 ps=1 w=1 l=1
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.2 ps=1 w=2 l=1
X4 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 vss vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 a b 1e-15
.ends cell
"""


def devices(lines):
    return [line for line in lines if line.startswith("X")]


def test_fingers_of_one_width_merge_with_their_areas():
    merged = devices(merge_fingers.merge(EXTRACTED.splitlines()))
    two = [line for line in merged if "nf=2" in line]
    assert len(two) == 1
    # X1 has its drain and source the other way round, so its areas swap before they add
    assert "w=4" in two[0] and "ad=0.7" in two[0] and "as=0.3" in two[0] and "pd=6" in two[0]


def test_a_finger_of_another_width_stays_apart():
    merged = devices(merge_fingers.merge(EXTRACTED.splitlines()))
    assert sum("w=1 nf=1" in line for line in merged) == 1


def test_shorted_dummies_go_and_units_stay():
    merged = merge_fingers.merge(EXTRACTED.splitlines())
    assert not any(line.startswith("X3 ") or line.startswith("X6 ") for line in merged)
    assert sum("cap_mim" in line for line in merged) == 2
    assert "Cw0 a b 1e-15" in merged


def wiring(extra):
    """Every net of both sides with 1 fF to vss, and the given couplings on top."""
    pairs = {frozenset((net + side, "vss")): 1e-15 for net in extracted_loads.NETS for side in "pn"}
    pairs.update({frozenset(pair): value for pair, value in extra.items()})
    return pairs


def test_loads_leave_out_the_own_bank():
    pairs = wiring({("g1p", "v1p"): 200e-15, ("g1p", "vss"): 30e-15, ("g1n", "vss"): 35e-15,
                    ("g1p", "t12p"): 5e-15})
    loads = extracted_loads.loads(pairs)
    assert loads["g1"] == pytest.approx(35e-15)


def test_a_coupling_between_the_sides_is_its_own_and_not_grounded():
    pairs = wiring({("outp", "outn"): 66e-15, ("b1p", "b2n"): 3e-15, ("b2p", "b1n"): 2e-15,
                    ("outp", "clk"): 4e-15, ("v1n", "g1n"): 9e-15})
    across = extracted_loads.across(pairs)
    assert across == {("outp", "outn"): pytest.approx(66e-15), ("b1p", "b2n"): pytest.approx(3e-15),
                      ("b2p", "b1n"): pytest.approx(2e-15)}
    loads = extracted_loads.loads(pairs)
    # outp keeps its 1 fF to vss and 4 fF to the clock, and the larger side is taken
    assert loads["out"] == pytest.approx(5e-15)
    assert loads["b1"] == pytest.approx(1e-15)
    assert loads["v1"] == pytest.approx(1e-15)


def test_a_missing_net_is_an_error():
    pairs = wiring({})
    del pairs[frozenset(("b4n", "vss"))]
    with pytest.raises(ValueError, match="b4n is not in the extracted netlist"):
        extracted_loads.loads(pairs)


def test_a_net_with_no_wiring_to_ground_is_an_error():
    pairs = wiring({("g1p", "g1n"): 30e-15})
    del pairs[frozenset(("g1p", "vss"))]
    with pytest.raises(ValueError, match="g1p has no wiring to ground"):
        extracted_loads.loads(pairs)


def test_the_written_loads_from_a_netlist(tmp_path, capsys, monkeypatch):
    lines = [f"Cw{number} {first} {second} {value}" for number, ((first, second), value) in enumerate(
        [(("outp", "outn"), 66e-15), (("b1p", "b2n"), 3e-15)] +
        [((net + side, "vss"), 1e-15) for net in extracted_loads.NETS for side in "pn"])]
    netlist = tmp_path / "biquad1.spice"
    netlist.write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(sys, "argv", ["extracted_loads.py", str(netlist)])
    extracted_loads.main()
    written = capsys.readouterr().out
    assert "bq1_wire_outp_outn=66.00f" in written and "bq1_wire_b1p_b2n=3.00f" in written
    assert "coutp_outn outp outn {bq1_wire_outp_outn}" in written
    assert "bq1_wire_out=1.0f" in written


def test_the_array_map_passes_its_own_check():
    assert capacitors.check_placement() == (9, 12)


def test_a_unit_moved_to_another_bank_fails_the_map_check(monkeypatch):
    placement = list(capacitors.PLACEMENT)
    placement[0] = "y" + placement[0][1:]
    monkeypatch.setattr(capacitors, "PLACEMENT", placement)
    with pytest.raises(AssertionError):
        capacitors.check_placement()
