"""The filter's model from block simulations and the capacitors of its netlists."""

import math
import re

import numpy as np

from .filter import BOLTZMANN, Filter, Section
from .netlist import capacitors

FS = 10e6
# Settling window of a transfer: half a period less the non-overlap and the advance, as at ss_cold
WINDOW = 38e-9
FULL_SCALE = 0.6
# each output of the macro drives up to 1 pF, as in the benches
OUTPUT_LOAD = 1e-12
LOWEST_NOISE_HZ = 1e3

# figures that the block deck prints, each needed
BLOCK_FIGURES = (
    "switch_ron_ohm", "switch_nmos_cgg_f", "switch_pmos_cgg_f", "switch_nmos_w_um", "switch_nmos_l_um",
    "switch_pmos_w_um", "switch_pmos_l_um", "mim_unit_f",
    "ota_dc_gain_db", "fast_dc_gain_db", "ota_gm_s", "fast_gm_s", "ota_slew_a", "fast_slew_a",
    "ota_pair_c_f", "fast_pair_c_f",
)


class ModelError(Exception):
    pass


def check_figures(figures, required=BLOCK_FIGURES):
    """Every required block figure is there."""
    missing = [name for name in required if name not in figures]
    if missing:
        raise ModelError("block results missing: " + ", ".join(missing))
    return figures


def input_noise(frequency_gain, gain, frequency_noise, output_noise):
    """Input-referred noise density (V^2/Hz, differential) against frequency, from an OTA's output noise
    and its open-loop gain, which is interpolated onto the noise run's frequencies."""
    if np.any(gain <= 0) or np.any(frequency_gain <= 0) or np.any(frequency_noise <= 0):
        raise ModelError("a zero frequency or open-loop gain")
    if frequency_noise[0] < frequency_gain[0] * (1 - 1e-6) or frequency_noise[-1] > frequency_gain[-1] * (1 + 1e-6):
        raise ModelError("the noise run reaches beyond the gain run")
    magnitude = np.exp(np.interp(np.log(frequency_noise), np.log(frequency_gain), np.log(gain)))
    return frequency_noise, (output_noise / magnitude) ** 2


def band_variance(frequencies, density, upper):
    """Integral of a density from the lowest noise frequency to upper, on a log grid."""
    if upper <= frequencies[0] or upper > frequencies[-1]:
        raise ModelError(f"noise band edge {upper:.3g} Hz outside the .noise run")
    grid = np.logspace(np.log10(LOWEST_NOISE_HZ), np.log10(upper), 400)
    values = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(density)))
    return float(np.trapezoid(values, grid))


def mim_value(units, unit_farad):
    """Capacitance of a list of unit MIM devices, all of the measured unit's size."""
    for width, length in units:
        if abs(width - 10) > 1e-6 or abs(length - 10) > 1e-6:
            raise ModelError(f"a {width} x {length} um MIM device is not a bank unit")
    return len(units) * unit_farad


def node_sum(found, node, exclude=()):
    """All plain capacitance at one net, apart from the pairs with the excluded nets."""
    total = 0.0
    for key, entry in found.items():
        if node in key and not (key - {node}) & set(exclude):
            total += entry["farad"]
    return total


def section_capacitors(cell, banks, unit_farad, side="p"):
    """The six capacitors of one side of a biquad, with its wiring at the summing nodes and outputs.

    The units of a bank and any capacitance drawn straight across them add up. Everything else at a
    summing node or a shared top plate counts as parasitic capacitance there.
    """
    found = capacitors(cell, banks)
    out = "out" + side

    def bank(top, bottom):
        entry = found.get(frozenset((top, bottom)))
        if entry is None or not entry["units"]:
            raise ModelError(f"{cell['name']} has no bank from {top} to {bottom}")
        return mim_value(entry["units"], unit_farad) + entry["farad"]

    t12, t34, g1, g2, v1 = ("t12" + side, "t34" + side, "g1" + side, "g2" + side, "v1" + side)
    values = {
        "c1": bank(t12, "b1" + side), "c2": bank(t12, "b2" + side), "ca": bank(g1, v1),
        "c3": bank(t34, "b3" + side), "c4": bank(t34, "b4" + side), "cb": bank(g2, out),
    }
    values["cp1"] = node_sum(found, g1, exclude=(v1,)) + node_sum(found, t12, exclude=("b1" + side, "b2" + side))
    values["cp2"] = node_sum(found, g2, exclude=(out,)) + node_sum(found, t34, exclude=("b3" + side, "b4" + side))
    values["wire_v1"] = node_sum(found, v1, exclude=(g1,))
    values["wire_out"] = node_sum(found, out, exclude=(g2,))
    return values


def settling(window, tau, slew_rate, step):
    """Residue of a transfer: linear settling, after slewing if the step needs more than slew_rate tau."""
    if step <= 0:
        return math.exp(-window / tau)
    slewing = max(0.0, step / slew_rate - tau)
    if slewing >= window:
        return 1.0
    return min(step, slew_rate * tau) / step * math.exp(-(window - slewing) / tau)


def amplifier(blocks, kind):
    """Gain, transconductance, slew current and pair capacitance of one OTA kind."""
    return {
        "gain": 10 ** (blocks[f"{kind}_dc_gain_db"] / 20),
        "gm": blocks[f"{kind}_gm_s"],
        "slew": blocks[f"{kind}_slew_a"],
        "pair": blocks[f"{kind}_pair_c_f"],
    }


def offset_sigma(blocks, kind, devices, mismatch):
    """Input-referred offset sigma of one OTA from each transistor's sensitivity and area."""
    total = 0.0
    for name, model, width, length in devices:
        key = f"{kind}_sens_{name}"
        if key not in blocks:
            raise ModelError(f"no offset sensitivity for {kind} {name}")
        if model not in mismatch:
            raise ModelError(f"no mismatch coefficient for {model}")
        total += (blocks[key] * mismatch[model] / math.sqrt(width * length)) ** 2
    return math.sqrt(total)


def sampled_noise(noise, amplifier_figures, beta, load):
    """An OTA's input noise as a phase ends: its density up to the closed loop's noise bandwidth."""
    frequencies, density = noise
    unity = beta * amplifier_figures["gm"] / (2 * math.pi * load)
    return band_variance(frequencies, density, math.pi / 2 * unity)


def injection_sigma(blocks, mismatch, nmos_width):
    """Spread of the charge-injection residue at a summing node, between the two sides.

    Two top-plate gates a side each leave half their channel charge there. A gate's charge spreads by its
    gate capacitance times its threshold's sigma; the unit switch of the block deck gives both devices'
    capacitance and size, and a switch of another NMOS width scales both of its devices alike.
    """
    scale = nmos_width / blocks["switch_nmos_w_um"]
    total = 0.0
    for device, model in (("nmos", "sky130_fd_pr__nfet_01v8_lvt"), ("pmos", "sky130_fd_pr__pfet_01v8_lvt")):
        area = scale * blocks[f"switch_{device}_w_um"] * blocks[f"switch_{device}_l_um"]
        total += (scale * blocks[f"switch_{device}_cgg_f"] * mismatch[model] / math.sqrt(area)) ** 2
    one_side = math.sqrt(2 * total) / 2
    return math.sqrt(2) * one_side


def build(blocks, noise, sections, widths, temperature, devices, mismatch, window=WINDOW):
    """The filter's model.

    blocks: the block deck's figures; noise: {"ota": (f, S), "fast": (f, S)} input-referred;
    sections: per biquad the capacitors of section_capacitors; widths: per biquad its switch widths;
    devices: {"ota": [...], "fast": [...]} as (name, model, w, l); mismatch: threshold coefficient in V um
    by model name. Returns the Filter and a dictionary of derived figures.
    """
    kt = BOLTZMANN * (temperature + 273.15)
    amps = {"ota": amplifier(blocks, "ota"), "fast": amplifier(blocks, "fast")}
    def switch_ohm(nmos_width):
        return blocks["switch_ron_ohm"] * blocks["switch_nmos_w_um"] / nmos_width

    sigma = {kind: offset_sigma(blocks, kind, devices[kind], mismatch) for kind in ("ota", "fast")}
    derived = {f"{kind}_offset_sigma_v": sigma[kind] for kind in sigma}

    # first pass for the full-scale steps of each integrator at 500 kHz
    ideal = Filter([Section(**{k: c[k] for k in ("c1", "c2", "ca", "c3", "c4", "cb")}) for c in sections])
    steps = full_scale_steps(ideal, 500e3)

    first, second = amps["ota"], amps["fast"]
    built = []
    for index, (caps, width) in enumerate(zip(sections, widths)):
        cp1 = caps["cp1"] + first["pair"]
        cp2 = caps["cp2"] + second["pair"]
        next_c1 = sections[index + 1]["c1"] if index + 1 < len(sections) else OUTPUT_LOAD

        # p1: the first OTA integrates K1 and K2
        beta1 = caps["ca"] / (caps["ca"] + caps["c1"] + caps["c2"] + cp1)
        load1 = caps["wire_v1"] + caps["ca"] * (1 - beta1)
        tau1 = load1 / (beta1 * first["gm"]) + (switch_ohm(width["ws12"]) + switch_ohm(width["wt12"])) * caps["c1"]
        eps1 = settling(window, tau1, 2 * first["slew"] / load1, steps[2 * index])

        # p2: the first OTA holds v1 while K3 samples it
        beta_hold = caps["ca"] / (caps["ca"] + cp1)
        load_hold = caps["wire_v1"] + caps["c3"] + caps["ca"] * (1 - beta_hold)
        tau_hold = load_hold / (beta_hold * first["gm"]) + (switch_ohm(width["ws3"]) + switch_ohm(width["wt34"])) * caps["c3"]
        kick = caps["c3"] / (caps["c3"] + caps["ca"] + caps["wire_v1"])
        eps_hold = kick * math.exp(-window / tau_hold)

        # p2: the second OTA integrates K3 with K4 across C_B, loaded by its own K2 and the next input
        feedback = caps["cb"] + caps["c4"]
        beta2 = feedback / (feedback + caps["c3"] + cp2)
        load2 = caps["wire_out"] + caps["c2"] + next_c1 + feedback * (1 - beta2)
        tau2 = load2 / (beta2 * second["gm"]) + (switch_ohm(width["ws3"]) + switch_ohm(width["wt34"])) * caps["c3"]
        eps2 = settling(window, tau2, 2 * second["slew"] / load2, steps[2 * index + 1])

        section_noise = {
            "q1": 2 * 2 * kt * (caps["c1"] + caps["c2"]),
            "q2": 2 * 2 * kt * (caps["c3"] + caps["c4"]),
            "n1": sampled_noise(noise["ota"], first, beta1, load1),
            "n1h": sampled_noise(noise["ota"], first, beta_hold, load_hold),
            "n2": sampled_noise(noise["fast"], second, beta2, load2),
        }
        section_offset = {"vos1": sigma["ota"], "vos2": sigma["fast"],
                          "qinj1": injection_sigma(blocks, mismatch, width["wt12"]),
                          "qinj2": injection_sigma(blocks, mismatch, width["wt34"])}

        built.append(Section(c1=caps["c1"], c2=caps["c2"], ca=caps["ca"], c3=caps["c3"], c4=caps["c4"],
                             cb=caps["cb"], cp1=cp1, cp2=cp2, a1=first["gain"], a2=second["gain"],
                             eps1=eps1, eps1_hold=eps_hold, eps2=eps2, noise=section_noise,
                             offset=section_offset))
        derived.update({f"bq{index + 1}_eps1": eps1, f"bq{index + 1}_eps_hold": eps_hold,
                        f"bq{index + 1}_eps2": eps2, f"bq{index + 1}_tau1_ns": tau1 * 1e9,
                        f"bq{index + 1}_tau2_ns": tau2 * 1e9,
                        f"bq{index + 1}_gbw1_mhz": first["gm"] / (2 * math.pi * load1) / 1e6,
                        f"bq{index + 1}_gbw2_mhz": second["gm"] / (2 * math.pi * load2) / 1e6})
    return Filter(built, fs=FS), derived


def full_scale_steps(ideal, frequency):
    """Largest change of each integrator's output in one period for a full-scale tone."""
    size = len(ideal.a)
    steps = []
    column = ideal.b[:, 0]
    z = np.exp(2j * np.pi * frequency / ideal.fs)
    states = np.linalg.solve(z * np.eye(size) - ideal.a, column) * FULL_SCALE
    for index in range(0, size, 3):
        steps += [float(abs(states[index] * (z - 1))), float(abs(states[index + 1] * (z - 1)))]
    return steps


def output_offset_sigma(model):
    """Sigma of the output offset from every section's offset sources, each independent."""
    sensitivity = model.offset_sensitivity()
    total = 0.0
    for index, section in enumerate(model.sections):
        for name, sigma in section.offset.items():
            total += (sensitivity[f"{name}{index}"] * sigma) ** 2
    return math.sqrt(total)


def dynamic_range_db(model):
    """Full-scale sine against the model's total output noise, in dB."""
    total = sum(model.noise_budget().values())
    if total <= 0:
        raise ModelError("no output noise in the model")
    return 10 * math.log10((FULL_SCALE**2 / 2) / total)


def kit_mismatch(models_global_text):
    """Mismatch coefficients of the kit's devices from its models_global file: the threshold's in V um
    by transistor model, and the MIM capacitor's relative one in um under its own model name."""
    found = {}
    for match in re.finditer(r"sw_mm_vth0_(sky130_fd_pr__[a-z0-9_]+)\s*=\s*([-+0-9.eE]+)", models_global_text):
        found[match.group(1).lower()] = float(match.group(2))
    if not found:
        raise ModelError("no threshold mismatch coefficient in the kit's models")
    capacitor = re.search(r"sw_mm_cmim\s*=\s*([-+0-9.eE]+)", models_global_text)
    if capacitor:
        found["sky130_fd_pr__cap_mim_m3_1"] = float(capacitor.group(1))
    return found


def from_record(record):
    """The model again from the parameters that the model bench recorded."""
    try:
        noise = {kind: (np.array(values[0]), np.array(values[1])) for kind, values in record["noise"].items()}
        devices = {kind: [tuple(device) for device in values] for kind, values in record["devices"].items()}
        return build(record["blocks"], noise, record["caps"], record["widths"], record["temperature"],
                     devices, record["mismatch"])
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise ModelError(f"the recorded parameters are incomplete: {error}") from None
