#!/usr/bin/env python3
"""The model testbench: block simulations, the model, and the filter's 500 kHz tone on transistors."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "post"), str(ROOT / "scripts")]

from measure import MeasureError, printed_figures, read_data  # noqa: E402
import response  # noqa: E402
from model import build as model_build  # noqa: E402
from model.netlist import NetlistError, subcircuits, transistors, switch_widths  # noqa: E402
from yosys_to_spice import read_cells  # noqa: E402

# each OTA kind: its cell, its instance in the block deck, its inputs and its servo sources' prefix
DEVICE_KINDS = {
    "ota": ("ota", "xdut", "inp", "inn", "servo"),
    "fast": ("ota_fast", "xfast", "fastinp", "fastinn", "fastservo"),
}


def fail(message):
    print(f"model bench: {message}", file=sys.stderr)
    sys.exit(1)


def inlined(path, defined, seen=()):
    """A project file's lines with its project includes inlined and the netlist's subcircuits dropped,
    so that signoff's copy of every listed cell is the one simulated."""
    lines = []
    skipping = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".include" and not words[1].startswith("/"):
            included = ROOT / words[1]
            if included in seen:
                fail(f"{included} includes itself")
            lines += inlined(included, defined, (*seen, included))
            continue
        if keyword == ".subckt" and words[1].lower() in defined:
            skipping = True
        if not skipping:
            lines.append(line)
        if keyword == ".ends" and skipping:
            skipping = False
    return lines


def kit_cells(lines, header):
    """Definitions of the kit's standard cells that the lines place and nothing defines, taken from
    the cell library of the kit that the header loads."""
    wanted = set()
    for line in lines:
        for word in line.split():
            if word.lower().startswith("sky130_fd_sc_hd__"):
                wanted.add(word.lower())
    defined = {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt")}
    wanted -= defined
    if not wanted:
        return []
    kit = re.search(r"^\.include\s+(\S*/sky130A)/libs\.tech/", header, re.M)
    if not kit:
        fail("the header names no sky130A kit")
    library = read_cells(Path(kit.group(1), "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    library = {name.lower(): cell for name, cell in library.items()}
    cells = []
    for name in sorted(wanted):
        if name not in library:
            fail(f"the kit has no cell {name}")
        cells += library[name]["lines"]
    return cells


def compose(deck, header, netlist, defined, replacements=None):
    """A deck with signoff's header and netlist, the project's includes inlined."""
    lines = inlined(deck, defined)
    body = []
    for line in lines[1:]:
        if replacements and line.strip() in replacements:
            body.extend(replacements.pop(line.strip()))
        else:
            body.append(line)
    if replacements:
        fail(f"{deck} has no line {sorted(replacements)}")
    body = kit_cells(body, header) + body
    return "\n".join([lines[0], header.rstrip(), f".include {netlist}", *body]) + "\n"


def simulate(directory, name, text):
    """Runs one deck in the bench's folder; a non-zero exit fails the bench."""
    path = directory / f"{name}.sp"
    path.write_text(text)
    log = directory / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", str(path)], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        fail(f"ngspice failed on {name} (see {log})")
    return log.read_text()


def pair_lines(devices):
    """Gate capacitance of each OTA's input pair on its inp side."""
    lines = []
    for kind, (_, instance, *_) in DEVICE_KINDS.items():
        lines.append("let pair = 0")
        gates = [d for d in devices[kind] if d[3] == "inp"]
        if not gates:
            fail(f"no transistor of {kind} has its gate on inp")
        for name, model, *_ in gates:
            lines.append(f"let pair = pair + @m.{instance}.{name}.m{model}[cgg]")
        lines.append(f'echo "{kind}_pair_c_f = $&pair"')
    return lines


def sensitivity_lines(devices):
    """Offset change of each OTA for 1 mV more threshold on each of its transistors, one at a time.
    Vectors belong to the plot of their analysis, so values kept across an op are variables."""
    lines = []
    for kind, (_, instance, plus, minus, servo) in DEVICE_KINDS.items():
        lines += [f"let base = v({plus}) - v({minus})", 'set base = "$&base"']
        for name, model, *_ in devices[kind]:
            parameter = f"@m.{instance}.{name}.m{model}[delvto]"
            lines += [f"let shifted = {parameter} + 1e-3",
                      f"let restored = {parameter}",
                      'set restored = "$&restored"',
                      f"alter {parameter} = $&shifted",
                      "op",
                      f"if abs(v({plus}) - v({servo}p)) + abs(v({minus}) - v({servo}n)) > 1e-4",
                      f'  echo "no operating point with {name} of {kind} shifted"',
                      "  quit 1",
                      "end",
                      f"let sens = (v({plus}) - v({minus}) - ($base))/1e-3",
                      f'echo "{kind}_sens_{name} = $&sens"',
                      f"alter {parameter} = $restored"]
    return lines


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        fail(f"{missing} is not set")

    temperature = re.search(r"^\.temp\s+(\S+)", header, re.M)
    kit_models = re.search(r"^\.include\s+(\S*models_global\.spice)", header, re.M)
    if not temperature or not kit_models:
        fail("the header gives no .temp or no models_global include")
    try:
        mismatch = model_build.kit_mismatch(Path(kit_models.group(1)).read_text())
    except model_build.ModelError as error:
        fail(str(error))

    try:
        cells = subcircuits(netlist.read_text())
        banks = subcircuits((ROOT / "design" / "capbanks.spice").read_text())
        devices = {kind: transistors(cells[cell]) for kind, (cell, *_) in DEVICE_KINDS.items()}
        second = subcircuits((ROOT / "design" / "biquad2.spice").read_text())["biquad2"]
        first = cells["biquad1"]
        widths = [switch_widths(subcircuits((ROOT / "design" / f"biquad{n}.spice").read_text())[f"biquad{n}"])
                  for n in (1, 2)]
    except (NetlistError, KeyError) as error:
        fail(f"netlist: {error}")

    # block simulations
    replacements = {"* pair capacitance": pair_lines(devices), "* sensitivities": sensitivity_lines(devices)}
    log = simulate(directory, "model_blocks", compose(ROOT / "benches" / "model_blocks.sp", header, netlist,
                                                      set(cells), replacements))
    required = model_build.BLOCK_FIGURES + tuple(f"{kind}_sens_{d[0]}" for kind in devices for d in devices[kind])
    sizes = {kind: [(d[0], d[1], d[5], d[6]) for d in devices[kind]] for kind in devices}
    try:
        blocks = model_build.check_figures(printed_figures(log, "model_blocks.log"), required)
        gain = read_data(directory / "model_gain.dat", ("frequency", "gain_ota_mag", "gain_fast_mag"))
        noise = {}
        for kind in DEVICE_KINDS:
            output = read_data(directory / f"model_{kind}_noise.dat", ("frequency", f"{kind}_onoise"))
            noise[kind] = model_build.input_noise(gain["frequency"], gain[f"gain_{kind}_mag"],
                                                  output["frequency"], output[f"{kind}_onoise"])
    except (MeasureError, model_build.ModelError) as error:
        fail(str(error))
    try:
        caps = [model_build.section_capacitors(cell, {**banks, **cells}, blocks["mim_unit_f"])
                for cell in (first, second)]
        filter_model, derived = model_build.build(
            blocks, noise, caps, widths, float(temperature.group(1)), sizes, mismatch)
        model_gain = filter_model.gain_db(500e3)
        offset_sigma = model_build.output_offset_sigma(filter_model)
        dynamic_range = model_build.dynamic_range_db(filter_model)
    except model_build.ModelError as error:
        fail(str(error))

    # the whole filter's tone on transistors, as the response bench runs it
    simulate(directory, "response", compose(ROOT / "benches" / "response.sp", header, netlist, set(cells)))
    try:
        transistors_gain = response.measure(directory)["gain_500k_db"]
    except MeasureError as error:
        fail(f"tone: {error}")

    record = {"blocks": blocks, "derived": derived, "caps": caps, "widths": widths,
              "temperature": float(temperature.group(1)), "mismatch": mismatch,
              "devices": sizes,
              "noise": {k: [list(v[0]), list(v[1])] for k, v in noise.items()}}
    (directory / "model_parameters.json").write_text(json.dumps(record, indent=1))

    figures = {
        "error_500k_db": model_gain - transistors_gain,
        "dr_db": dynamic_range,
        "model_gain_500k_db": model_gain,
        "tone_gain_500k_db": transistors_gain,
        "model_dc_gain_db": filter_model.dc_gain_db(),
        "model_offset_sigma_mv": offset_sigma * 1e3,
        "model_noise_uv": 1e6 * sum(filter_model.noise_budget().values()) ** 0.5,
    }
    for name, value in {**figures, **{k: v for k, v in derived.items()}}.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
