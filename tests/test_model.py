import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path[:0] = [str(ROOT), str(ROOT / "scripts"), str(ROOT / "benches" / "post")]

import zdesign  # noqa: E402
from measure import MeasureError, printed_figures  # noqa: E402
from model import build  # noqa: E402
from model.filter import Filter, Section  # noqa: E402
from model.netlist import NetlistError, subcircuits  # noqa: E402

UNIT = 200e-15
TONES = (0.0, 50e3, 250e3, 500e3, 1e6, 2e6, 4.9e6)


def drawn_section(name, **extra):
    counts = zdesign.SECTIONS[name]
    return Section(c1=counts["k12"] * UNIT, c2=counts["k12"] * UNIT, ca=counts["c_a"] * UNIT,
                   c3=counts["k3"] * UNIT, c4=counts["k4"] * UNIT, cb=counts["c_b"] * UNIT, **extra)


def zdomain_db(frequency, names=("biquad1", "biquad2"), scale=1.0, scale3=1.0):
    response = 1.0
    for name in names:
        k1, k2, k3, k4 = zdesign.realised(name)
        k1, k2, k3 = k1 * scale, k2 * scale, k3 * scale3
        response = response * zdesign.section_response(frequency, k1, k2, k3, k4)[0]
    return 20 * math.log10(abs(response))


# charge equations against the z-domain design

@pytest.mark.parametrize("frequency", TONES)
def test_ideal_cascade_is_the_zdomain_design(frequency):
    model = Filter([drawn_section("biquad1"), drawn_section("biquad2")])
    assert model.gain_db(frequency) == pytest.approx(zdomain_db(frequency), abs=0.01)


@pytest.mark.parametrize("name", ["biquad1", "biquad2"])
def test_ideal_section_is_the_zdomain_biquad(name):
    model = Filter([drawn_section(name)])
    for frequency in TONES:
        assert model.gain_db(frequency) == pytest.approx(zdomain_db(frequency, (name,)), abs=0.01)


def test_wrong_ratio_is_seen():
    # one unit less of K4 in biquad2 must move the corner by far more than the tolerance
    counts = dict(zdesign.SECTIONS["biquad2"])
    slipped = Section(c1=4 * UNIT, c2=4 * UNIT, ca=17 * UNIT, c3=12 * UNIT, c4=6 * UNIT, cb=26 * UNIT)
    model = Filter([drawn_section("biquad1"), slipped])
    assert counts["k4"] == 7
    assert model.gain_db(500e3) - zdomain_db(500e3) > 0.5


# finite gain: DC gain of one section is -C1 / (C2 + (C1 + C2) C4 / (C3 A1)) with A2 infinite

@pytest.mark.parametrize("gain", [1000.0, 500.0])
def test_finite_gain_known_answer(gain):
    section = drawn_section("biquad1", a1=gain, cp1=50e-15)
    expected = section.c1 / (section.c2 + (section.c1 + section.c2) * section.c4 / (section.c3 * gain))
    assert Filter([section]).dc_gain_db() == pytest.approx(20 * math.log10(expected), abs=1e-6)


def test_halving_the_gain_doubles_the_gain_error():
    errors = []
    for gain in (2000.0, 1000.0):
        errors.append(Filter([drawn_section("biquad1", a1=gain, a2=gain)]).dc_gain_db())
    assert errors[0] < 0 and errors[1] < 0
    assert errors[1] / errors[0] == pytest.approx(2.0, rel=0.01)


# settling: a first-integrator residue eps scales K1 and K2 by 1 - eps, and the hold residue K3

BLOCKS = {
    "switch_ron_ohm": 2000.0, "switch_nmos_cgg_f": 0.8e-15, "switch_pmos_cgg_f": 9e-15, "mim_unit_f": UNIT,
    "switch_nmos_w_um": 1.0, "switch_nmos_l_um": 0.15, "switch_pmos_w_um": 3.6, "switch_pmos_l_um": 0.35,
    "ota_dc_gain_db": 200.0, "fast_dc_gain_db": 200.0, "ota_gm_s": 1e-3, "fast_gm_s": 1e-3,
    "ota_slew_a": 1.0, "fast_slew_a": 1.0, "ota_pair_c_f": 0.0, "fast_pair_c_f": 0.0,
    "ota_sens_xa": 1.0, "fast_sens_xb": 1.0,
}
DEVICES = {"ota": [("xa", "sky130_fd_pr__nfet_01v8_lvt", 10.0, 1.0)],
           "fast": [("xb", "sky130_fd_pr__nfet_01v8_lvt", 10.0, 1.0)]}
MISMATCH = {"sky130_fd_pr__nfet_01v8_lvt": 5e-3, "sky130_fd_pr__pfet_01v8_lvt": 1e-2}
WIDTHS = {"ws12": 1e6, "ws3": 1e6, "ws4": 1e6, "wt12": 1e6, "wt34": 1e6}
FLAT_NOISE = (np.logspace(3, 13, 50), np.full(50, 1e-16))


def section_caps(name):
    counts = zdesign.SECTIONS[name]
    caps = {"c1": counts["k12"] * UNIT, "c2": counts["k12"] * UNIT, "ca": counts["c_a"] * UNIT,
            "c3": counts["k3"] * UNIT, "c4": counts["k4"] * UNIT, "cb": counts["c_b"] * UNIT}
    caps.update(cp1=0.0, cp2=0.0, wire_v1=0.0, wire_out=0.0)
    return caps


def one_section(gm, window):
    blocks = dict(BLOCKS, ota_gm_s=gm, fast_gm_s=1.0)
    model, derived = build.build(blocks, {"ota": FLAT_NOISE, "fast": FLAT_NOISE}, [section_caps("biquad1")],
                                 [WIDTHS], 27.0, DEVICES, MISMATCH, window=window)
    return model, derived


@pytest.mark.parametrize("gm", [1e-3, 0.5e-3])
def test_settling_residue_known_answer(gm):
    caps = section_caps("biquad1")
    window = 6e-9
    model, derived = one_section(gm, window)
    beta = caps["ca"] / (caps["ca"] + caps["c1"] + caps["c2"])
    load = caps["ca"] * (1 - beta)
    tau = load / (beta * gm) + 2000.0 * 2 / 1e6 * caps["c1"]
    eps = math.exp(-window / tau)
    assert derived["bq1_eps1"] == pytest.approx(eps, rel=1e-9)
    expected = zdomain_db(500e3, ("biquad1",), scale=1 - eps, scale3=1 - derived["bq1_eps_hold"])
    assert model.gain_db(500e3) == pytest.approx(expected, abs=1e-4)


def test_halving_the_bandwidth_moves_the_gain_as_the_equations_say():
    full, full_derived = one_section(1e-3, 6e-9)
    half, half_derived = one_section(0.5e-3, 6e-9)
    # tau doubles, so the residue is the square root of the first one (switch RC negligible here)
    assert half_derived["bq1_eps1"] == pytest.approx(math.sqrt(full_derived["bq1_eps1"]), rel=1e-4)
    assert half.gain_db(500e3) != pytest.approx(full.gain_db(500e3), abs=1e-3)


def test_slewing_shortens_the_window():
    assert build.settling(40e-9, 2e-9, 1e9, 0.01) == pytest.approx(math.exp(-20), rel=1e-9)
    # a 0.5 V step at 0.05 V/ns slews for 10 ns less one tau, then settles from slew_rate tau
    residue = build.settling(40e-9, 2e-9, 5e7, 0.5)
    assert residue == pytest.approx(0.1 / 0.5 * math.exp(-(40e-9 - 8e-9) / 2e-9), rel=1e-9)
    assert build.settling(40e-9, 2e-9, 1e6, 0.5) == 1.0


# offsets and noise

def test_first_ota_offset_reaches_the_output_twice():
    model = Filter([drawn_section("biquad1"), drawn_section("biquad2")])
    sensitivity = model.offset_sensitivity()
    assert abs(sensitivity["vos10"]) == pytest.approx(2.0, rel=1e-9)
    assert abs(sensitivity["vos11"]) == pytest.approx(2.0, rel=1e-9)
    assert sensitivity["vos20"] == pytest.approx(0.0, abs=1e-12)


def test_ktc_noise_of_a_lone_charge():
    # one charge of unit variance per period into g1 of a single section gives, at the output, the
    # sum of squares of that input's impulse response
    model = Filter([drawn_section("biquad1", noise={"q1": 1.0})])
    size = len(model.a)
    state = model.b[:, model.inputs.index("q10")]
    total = 0.0
    for _ in range(4000):
        total += float(model.c @ state) ** 2
        state = model.a @ state
    assert model.noise_budget()["q10"] == pytest.approx(total, rel=1e-6)
    assert size == 3


# block results that are missing or garbled

def block_figures(text):
    return build.check_figures(printed_figures(text, "model_blocks.log"))


def test_missing_block_result_fails():
    text = (CASES / "model_blocks.log").read_text()
    assert block_figures(text)["ota_gm_s"] == pytest.approx(1.57083e-3)
    with pytest.raises(build.ModelError, match="missing: ota_gm_s"):
        block_figures(text.replace("ota_gm_s = 0.00157083\n", ""))


def test_garbled_block_result_fails():
    text = (CASES / "model_blocks.log").read_text()
    with pytest.raises(MeasureError, match="not a number"):
        block_figures(text.replace("fast_gm_s = 0.00254088", "fast_gm_s = 0.0025x4088"))
    with pytest.raises(MeasureError, match="not finite"):
        block_figures(text.replace("ota_slew_a = 7.72815E-05", "ota_slew_a = nan"))
    with pytest.raises(MeasureError, match="twice"):
        block_figures(text + "mim_unit_f = 2.1e-13\n")


def test_input_noise_referred_by_the_gain():
    frequency = np.array([1e3, 1e6])
    gain = np.array([100.0, 10.0])
    _, density = build.input_noise(frequency, gain, frequency, np.array([1e-6, 1e-7]))
    assert density == pytest.approx([1e-16, 1e-16])
    # the gain is interpolated on log axes between its points
    _, density = build.input_noise(frequency, gain, np.array([10**4.5]), np.array([10**-6.5]))
    assert density[0] == pytest.approx(1e-16)
    with pytest.raises(build.ModelError, match="beyond"):
        build.input_noise(frequency, gain, np.array([1e7]), np.array([1e-7]))
    with pytest.raises(build.ModelError, match="zero"):
        build.input_noise(frequency, np.array([100.0, 0.0]), frequency, np.array([1e-6, 1e-7]))


# capacitors from the netlists

def test_schematic_capacitors_of_biquad2():
    banks = subcircuits((ROOT / "design" / "capbanks.spice").read_text())
    cell = subcircuits((ROOT / "design" / "biquad2.spice").read_text())["biquad2"]
    caps = build.section_capacitors(cell, banks, UNIT)
    assert caps["c1"] == pytest.approx(4 * UNIT)
    assert caps["ca"] == pytest.approx(17 * UNIT)
    assert caps["c4"] == pytest.approx(7 * UNIT)
    assert caps["cb"] == pytest.approx(26 * UNIT)
    # wire estimates at g1 and t12
    assert caps["cp1"] == pytest.approx(50e-15)


def test_missing_bank_fails():
    cell = subcircuits((ROOT / "design" / "biquad2.spice").read_text())["biquad2"]
    with pytest.raises(NetlistError, match="bank cu4 is not defined"):
        build.section_capacitors(cell, {}, UNIT)


def test_kit_mismatch_coefficients():
    text = "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT\n"
    assert build.kit_mismatch(text) == {"sky130_fd_pr__nfet_01v8_lvt": 5.456e-3}
    with pytest.raises(build.ModelError):
        build.kit_mismatch("nothing here")
