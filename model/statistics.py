"""DC gain and output offset of the model over the kit's mismatch, drawn with a fixed seed."""

import dataclasses

import numpy as np

from .filter import Filter

MIM = "sky130_fd_pr__cap_mim_m3_1"


def monte_carlo(model, unit_farad, mismatch, samples=2000, seed=1):
    """DC gain (dB) and output offset (V) of each sample.

    K1 and K2 of each side are drawn unit by unit from the MIM's mismatch, which sets the DC gain; each
    OTA's offset and each summing node's injection residue are drawn from the model's sigmas.
    """
    if MIM not in mismatch:
        raise ValueError("no MIM mismatch coefficient")
    rng = np.random.default_rng(seed)
    unit_sigma = mismatch[MIM] / 10.0
    sensitivity = model.offset_sensitivity()
    gains = np.empty(samples)
    offsets = np.empty(samples)
    for sample in range(samples):
        sections = []
        offset = 0.0
        for index, section in enumerate(model.sections):
            drawn = {}
            for name in ("c1", "c2"):
                units = int(round(getattr(section, name) / unit_farad))
                sides = [unit_farad * np.sum(1 + unit_sigma * rng.standard_normal(units)) for _ in range(2)]
                drawn[name] = getattr(section, name) * np.mean(sides) / (units * unit_farad)
            sections.append(dataclasses.replace(section, **drawn))
            for name, sigma in section.offset.items():
                offset += sensitivity[f"{name}{index}"] * sigma * rng.standard_normal()
        gains[sample] = Filter(sections, model.fs).dc_gain_db()
        offsets[sample] = offset
    return gains, offsets
