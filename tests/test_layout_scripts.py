"""The layout's helper scripts: finger merging, wiring loads, mirrored couplings, harmonics, the capacitor
array's map check, the OTAs' matched rows and the section's mirrored routing."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "layout"))

import biquad1  # noqa: E402
import capacitors  # noqa: E402
import extracted_loads  # noqa: E402
import harmonics  # noqa: E402
import merge_fingers  # noqa: E402
import mirror_pairs  # noqa: E402
import numpy as np  # noqa: E402
import ota  # noqa: E402
from devices import Box  # noqa: E402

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


@pytest.mark.parametrize("name", sorted(ota.CELLS))
def test_each_otas_matched_rows_are_their_own_mirror_images(name):
    spec = ota.CELLS[name]
    pair = spec["pair"]
    assert [ota.MIRROR.get(unit, unit) for unit in reversed(pair)] == pair
    low = spec["sources"]
    high = [ota.MIRROR[net] for net in low]
    for net in ("fp", "fn"):
        places = [place for row in (low, high) for place, unit in enumerate(row) if unit == net]
        assert sum(places) / len(places) == pytest.approx((len(low) - 1) / 2)


def test_ota_fast_alone_has_the_switched_load():
    assert ota.CELLS["ota"]["load"] is None
    assert {name for name, *_ in ota.CELLS["ota_fast"]["mims"]} >= {"xcd1", "xcd2"}


def stub(net, left, side):
    return (net, Box(left, 0, left + 400, 1000), side)


def mirrored_stub(net, left, side):
    return (net, Box(-left - 400, 0, -left, 1000), side)


def test_mirrored_nets_share_a_track_and_crossing_ones_twist():
    stubs = [stub("b1p", -9000, "below"), mirrored_stub("b1n", -9000, "below"),
             stub("b1p", -12000, "above"), mirrored_stub("b1n", -12000, "above"),
             stub("v1p", -15000, "above"), mirrored_stub("v1n", -15000, "above"),
             stub("v1n", -20000, "above"), mirrored_stub("v1p", -20000, "above"),
             stub("p1", -25000, "above")]
    route = biquad1.Route(stubs, -30000, 0)
    units = {unit[1]: unit for unit in route.units}
    assert units["b1p"] == ("pair", "b1p", "b1n")
    assert units["v1n"][0] == "twist"
    assert units["p1"] == ("whole", "p1")
    pieces = route.tracks(route.layout())
    lengths = {}
    for net, box in pieces:
        lengths[net] = lengths.get(net, 0) + box.width
    assert lengths["v1p"] == lengths["v1n"] and lengths["b1p"] == lengths["b1n"]


def test_a_stub_over_a_higher_groups_stub_is_refused():
    stubs = [stub("t12p", -9000, "above"), mirrored_stub("t12n", -9000, "above"),
             stub("b1p", -9000, "below"), mirrored_stub("b1n", -9000, "below")]
    with pytest.raises(ValueError, match="stubs cross"):
        biquad1.Route(stubs, -30000, 0)


def test_mirrored_couplings_pair_up_and_differ_past_both_bounds():
    lines = ["C0 fp outn 1.0e-15", "C1 fn outp 0.4e-15", "C2 fp fn 3e-15", "C3 sp vss 2.0e-15",
             "C4 sn vss 1.8e-15", "X0 a b c d model w=1 l=1"]
    rows = mirror_pairs.mirrored_pairs(mirror_pairs.couplings(lines))
    assert len(rows) == 2
    apart = [row for row in rows if mirror_pairs.differs(row[2], row[3])]
    assert [sorted(row[0]) for row in apart] == [["fn", "outp"]]


def test_harmonics_read_a_known_second_harmonic():
    period = 100e-9
    time = np.arange(0, 20e-6, 2e-9)
    clk = np.where((time % period) < period / 2, 1.8, 0.0)
    tone = 2 * np.pi * 125e3 * (time - 3e-6)
    output = 0.5 * np.sin(tone) + 0.5e-4 * np.sin(2 * tone)
    data = {"time": time, "clk": clk, "voutp": 0.9 + output / 2, "voutn": 0.9 - output / 2}
    levels = harmonics.harmonics(data)
    assert levels[2] == pytest.approx(-80, abs=0.2)
    assert levels[3] < -150
