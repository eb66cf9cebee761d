"""What the model reads from SPICE netlists: subcircuits, transistors and capacitor banks."""

import re

MIM = "sky130_fd_pr__cap_mim_m3_1"


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with their continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Each subcircuit's ports, parameters and body lines, by lower-case name."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} inside {current['name']}")
            ports = [w for w in words[2:] if "=" not in w]
            current = {"name": words[1].lower(), "ports": [p.lower() for p in ports], "body": []}
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            found[current["name"]] = current
            current = None
        elif current is not None:
            current["body"].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current['name']} has no .ends")
    return found


def parameters(words):
    """name=value pairs of an instance line, lower-case names."""
    values = {}
    for word in words:
        if "=" in word:
            name, value = word.split("=", 1)
            values[name.lower()] = value
    return values


def number(text):
    """A SPICE number with its scale suffix."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def transistors(cell):
    """(instance, model, drain, gate, source, width, length) of each MOSFET of a flat subcircuit."""
    found = []
    for line in cell["body"]:
        words = line.split()
        if words[0][0].lower() != "x" or len(words) < 6 or "fet" not in words[5].lower():
            continue
        values = parameters(words[6:])
        try:
            width, length = number(values["w"]), number(values["l"])
        except KeyError as missing:
            raise NetlistError(f"{words[0]} has no {missing}") from None
        found.append((words[0].lower(), words[5].lower(), words[1].lower(), words[2].lower(),
                      words[3].lower(), width, length))
    if not found:
        raise NetlistError(f"no transistor in {cell['name']}")
    return found


def bank_units(cells, name):
    """Unit MIM capacitors of a bank subcircuit, as a list of (w, l)."""
    bank = cells.get(name)
    if bank is None:
        raise NetlistError(f"capacitor bank {name} is not defined")
    units = []
    for line in bank["body"]:
        words = line.split()
        if len(words) >= 4 and words[3].lower() == MIM:
            values = parameters(words[4:])
            units.append((number(values["w"]), number(values["l"])))
    if not units:
        raise NetlistError(f"bank {name} holds no MIM capacitor")
    return units


def capacitors(section, banks):
    """MIM units and other capacitance between each pair of nets of one biquad.

    Returns {frozenset(nets): {"units": [(w, l), ...], "farad": extra}}. A MIM device or a bank
    instance counts as units between its two nets; a plain capacitor adds farads. Hierarchical
    schematics place banks as instances of cuN; a flat extraction places the MIM devices directly.
    """
    found = {}

    def entry(a, b):
        key = frozenset((a.lower(), b.lower()))
        return found.setdefault(key, {"units": [], "farad": 0.0})

    for line in section["body"]:
        words = line.split()
        first = words[0][0].lower()
        if first == "c" and len(words) >= 4:
            entry(words[1], words[2])["farad"] += number(words[3])
        elif first == "x" and len(words) >= 4 and words[3].lower() == MIM:
            values = parameters(words[4:])
            entry(words[1], words[2])["units"].append((number(values["w"]), number(values["l"])))
        elif first == "x" and len(words) == 4 and re.fullmatch(r"cu\d+", words[3].lower()):
            entry(words[1], words[2])["units"].extend(bank_units(banks, words[3].lower()))
    return found


def switch_widths(section):
    """NMOS widths of a section's switch groups, from its bqcore instance."""
    for line in section["body"]:
        words = line.split()
        if words[0].lower().startswith("x") and "bqcore" in (w.lower() for w in words):
            values = parameters(words)
            try:
                return {name: number(values[name]) for name in ("ws12", "ws3", "ws4", "wt12", "wt34")}
            except KeyError as missing:
                raise NetlistError(f"{section['name']} sets no switch width {missing}") from None
    raise NetlistError(f"{section['name']} has no bqcore instance")
