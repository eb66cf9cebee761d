#!/usr/bin/env python3
"""Write .ic lines that start the synthesised sequencer in its ready state."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

CLOCK_PERIOD = 100e-9
RELEASE = 150e-9

DECK = """\
sequencer run to its ready state, hold = {hold}
.option scale=1e-6
.lib "{models}" tt
.include "{netlist}"

.param vddd={vddd}
vddd vddd 0 {{vddd}}
vclk clk 0 pulse(0 {{vddd}} 0 1n 1n 49n 100n)
vpd pd 0 pwl(0 {{vddd}} {release} {{vddd}} {release_end} 0)
{hold_sources}
xseq clk pd hold4 hold3 hold2 hold1 hold0 rst ready vddd 0 sequencer

.tran 0.2n {stop} {start} 0.2n

.control
set num_threads=1
set filetype=ascii
run
write {raw}
.endc
.end
"""


def read_ascii_raw(path):
    """Names and the values at the last time point of an ngspice ASCII raw file."""
    lines = Path(path).read_text().splitlines()
    names = []
    count = None
    values = []
    position = 0
    while position < len(lines):
        line = lines[position]
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for row in lines[position + 1 : position + 1 + count]:
                names.append(row.split()[1])
            position += count
        elif line.startswith("Values:"):
            values = [field for row in lines[position + 1 :] for field in row.split()]
            break
        position += 1

    if count is None or len(names) != count or not values:
        raise SystemExit(f"{path}: not an ngspice ASCII raw file with data")
    if len(values) % (count + 1):
        raise SystemExit(f"{path}: data ends inside a time point")
    last = values[-(count + 1) :]
    return {name: float(value) for name, value in zip(names, last[1:])}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="sequencer subcircuit from scripts/yosys_to_spice.py")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--prefix", default="xdut.xseq", help="hierarchy of the sequencer in the testbenches")
    parser.add_argument("--hold", type=int, default=20)
    parser.add_argument("--vddd", type=float, default=1.8)
    parser.add_argument("--cycles", type=int, default=28, help="clock cycles after the release")
    args = parser.parse_args()

    if not 0 <= args.hold <= 31:
        raise SystemExit("hold must fit in 5 bits")
    if args.cycles < args.hold + 4:
        raise SystemExit(f"{args.cycles} cycles are too few for hold = {args.hold}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("PDK_ROOT is not set")
    models = Path(pdk_root) / "sky130A/libs.tech/ngspice/sky130.lib.spice"
    if not models.is_file():
        raise SystemExit(f"{models} not found")

    output = Path(args.output)
    work = output.parent / "ready_state"
    work.mkdir(parents=True, exist_ok=True)
    raw = work / "ready_state.raw"
    raw.unlink(missing_ok=True)

    # Stop 75 ns into a cycle, with clk low as it is at t = 0 in the testbenches.
    stop = args.cycles * CLOCK_PERIOD + 75e-9
    hold_sources = "\n".join(
        f"vhold{bit} hold{bit} 0 {'{vddd}' if args.hold >> bit & 1 else 0}" for bit in range(4, -1, -1)
    )
    deck = DECK.format(
        hold=args.hold,
        models=models,
        netlist=Path(args.netlist).resolve(),
        vddd=args.vddd,
        release=f"{RELEASE:g}",
        release_end=f"{RELEASE + 1e-9:g}",
        hold_sources=hold_sources,
        stop=f"{stop:g}",
        start=f"{stop - 2e-9:g}",
        raw=raw.resolve(),
    )
    (work / "ready_state.sp").write_text(deck)
    ngspice = os.environ.get("NGSPICE", "ngspice")
    with open(work / "ready_state.log", "w") as log:
        result = subprocess.run([ngspice, "-b", "ready_state.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not raw.is_file():
        raise SystemExit(f"ngspice failed, see {work / 'ready_state.log'}")

    voltages = read_ascii_raw(raw)
    for name, wanted in (("v(clk)", 0), ("v(ready)", 1), ("v(rst)", 0)):
        level = voltages.get(name)
        if level is None:
            raise SystemExit(f"{name} missing from {raw}")
        if abs(level - wanted * args.vddd) > 0.1 * args.vddd:
            raise SystemExit(f"{name} = {level:.3f} V at the end of the run, not in its ready state")

    # Nodes between logic levels (stack nodes, floating series nodes) are left to the operating point.
    lines = []
    skipped = 0
    for name, level in sorted(voltages.items()):
        if not (name.startswith("v(xseq.") and name.endswith(")")):
            continue
        node = args.prefix + name[len("v(xseq") : -1]
        if level < 0.1 * args.vddd:
            lines.append(f".ic v({node})=0")
        elif level > 0.9 * args.vddd:
            lines.append(f".ic v({node})={{vddd}}")
        else:
            skipped += 1
    if not lines:
        raise SystemExit(f"no internal node of the sequencer found in {raw}")

    header = [
        f"* sequencer ready state (hold = {args.hold}, clk low), generated by scripts/ready_state.py"
        f" from {args.netlist}, do not edit",
        f"* {len(lines)} nodes at a logic level, {skipped} between levels left to the operating point",
    ]
    temporary = output.with_suffix(output.suffix + ".tmp")
    temporary.write_text("\n".join(header + lines) + "\n")
    temporary.replace(output)
    print(f"{output}: {len(lines)} nodes, {skipped} left free", file=sys.stderr)


if __name__ == "__main__":
    main()
