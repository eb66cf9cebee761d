"""The two folded-cascode OTAs (cells ota and ota_fast), each with its CMFB and bias gates, from one set of
drawing steps and a table of sizes."""

from devices import Box, Canvas, mos, tap_ring, mim, grid, SD

TRACK = 400             # met2 track
TRACK_PITCH = 700
RISER = 320             # met1 from a strap or gate pad to its track
TRUNK = 400             # met3
GAP = 1000              # diff to diff between units of a row
SMALL_PITCH = 1700      # small devices, with a met1 riser in each gap
GROUP_STEP = 3000       # room for two gate risers after a group of small devices
MIM_GAP = 1600          # capm to capm, as a bottom plate is unrelated met3 to the next capm (1.34 um)
RAIL = 2000             # power pins and trunks
PIN_HEIGHT = 1600       # pins fill the 1.5 um strip along the lower edge

# Trunks by their x from the centre line. The cell is mirror-symmetric in its wiring: side p (outp, fp, sp,
# tp, bp, inn) is on the left and side n on the right, common nets are on the centre line or split into a
# mirrored pair, and the bias trunks that are neither stay 10 um or more from every p/n trunk.
PIN_X = {"cmc": 0, "outp": -11000, "outn": 11000, "inn": -15200, "inp": 15200, "killb": -18200, "kill": 18200,
         "vbn": -19600, "vbcn": 19600, "vbp": -21000, "vbcp": 21000, "p1": -22400, "p1b": 22400, "p2": -23800,
         "p2b": 23800, "vcm": 25200}
INNER_X = {"fp": -4500, "sp": -4500, "fn": 4500, "sn": 4500, "pcb": 0}
SPLIT_X = {"cmc": 2800, "nb": 12400, "ncb": 13800}
RAILS_X = {"vdda": 31800, "vss": 34500}
MIRROR = {"inp": "inn", "fp": "fn", "sp": "sn", "outp": "outn", "tp": "tn", "bp": "bn", "vbp": "vbcp", "vbn": "vbcn",
          "dp": "dn"}
MIRROR.update({value: key for key, value in MIRROR.items()})

# Each cell's sizes, as drawn from design/ota.spice and design/ota_fast.spice. A device of the schematic is
# one or more units here, each unit a row entry of fingers x finger width (nm). The matched rows list their
# units left to right, and each is the mirror image of itself with p and n exchanged. Both source rows hold
# fp and fn alternately, one the other's mirror, so each side has its centroid on the block's centre.
CELLS = {
    "ota": {
        "half_width": 36000,            # substrate ring, inner edge from the centre line
        "well_half_width": 33100,       # well ring, inner edge
        "pair": ["dummy"] + ["inp", "inn", "inn", "inp", "inn", "inp", "inp", "inn"] * 2 + ["dummy"],
        "pair_unit": (2, 12500, 1000),  # 8 x 25/1 a side
        "tail": (20, 4500, 1000),       # 2 x 45/1
        "sources": ["fp", "fn", "fp", "fn"],
        "source_unit": (12, 9375),      # 4 x 112.5/0.75 a side
        "pcascode": (20, 6900),         # 2 x 69/0.5 a side
        "ncascode": (20, 9450),         # 189/0.75 a side
        "sink_unit": (2, 7875),         # 31.5/1, two units a device
        "mims": [("xccp", 10000, "cmc", "outp"), ("xcsp", 7000, "bp", "tp"),
                 ("xcsn", 7000, "bn", "tn"), ("xccn", 10000, "cmc", "outn")],
        "load": None,
        "small_tracks": 14,
        "small_order": None,
        "pb_x": -25400,                 # pb's trunk, inside the source rows' gate pads
    },
    "ota_fast": {
        "half_width": 43000,
        "well_half_width": 40100,
        "pair": ["dummy", "inp", "inn", "inn", "inp", "inn", "inp", "inp", "inn", "dummy"],
        "pair_unit": (4, 6250, 500),    # 4 x 25/0.5 a side
        "tail": (20, 8100, 1000),       # 2 x 81/1
        "sources": ["fp", "fn", "fp", "fn", "fp", "fn"],
        "source_unit": (10, 13125),     # 6 x 131.25/0.75 a side
        "pcascode": (32, 7500),         # 4 x 60/0.5 a side
        "ncascode": (30, 10800),        # 2 x 162/0.75 a side
        "sink_unit": (2, 13500),        # 54/1, two units a device
        "mims": [("xcd1", 9850, "dp", "dn"), ("xccp", 10000, "cmc", "outp"), ("xcsp", 7000, "bp", "tp"),
                 ("xcsn", 7000, "bn", "tn"), ("xccn", 10000, "cmc", "outn"), ("xcd2", 9850, "dn", "dp")],
        # xdn1/xdp1 (4/0.15 and 14.4/0.35) as 4 fingers of 1 um and 16 of 0.9 um
        "load": ("tgate", ("p1", "p1b"), ((4, 1000), (16, 900)), [("dp", "outp")]),
        "small_tracks": 17,
        # dp and dn side by side between two static lines, away from the clocks, because either plate
        # floats once p1 falls and a clock beside one of them only would kick the two apart
        "small_order": [["pb", "nb"], ["killb"], ["vbp", "vbcp", "cmc"], ["pcb"], ["vbn", "vbcn"], ["ncb"], ["dp"],
                        ["dn"], ["kill"], ["vcm"], ["tp", "tn"], ["p2"], ["p2b"], ["bp", "bn"], ["p1"], ["p1b"],
                        ["outp", "outn"]],
        "pb_x": -36500,                 # outside the gate pads, as the rows reach past the bias trunks
    },
}

SINKS = ["dummy", "bp", "mn", "mp", "bn", "bn", "mp", "mn", "bp", "dummy"]
SINK_NETS = {"bp": ("sp", "nb"), "bn": ("sn", "nb"), "mp": ("sp", "cmc"), "mn": ("sn", "cmc")}

# Small devices of the left half, outer group first, as groups that share a gate line. Each group gives its
# kind, its gate nets (NMOS, PMOS), its width and the drain and source of each device. A tgate has both
# halves, and a pull has only one. The right half is the mirror image with its own nets, and the kill pull
# of cmc sits on the centre line.
SMALL_SIDES = {
    -1: [
        ("well pull", (None, "killb"), 420, [("pb", "vdda")]),
        ("tgate", ("killb", "kill"), 420, [("pb", "vbp"), ("nb", "vbn")]),
        ("kill pull", ("kill", None), 420, [("nb", "vss")]),
        ("tgate", ("p2", "p2b"), 1000, [("tp", "vcm"), ("bp", "nb")]),
        ("tgate", ("p1", "p1b"), 1000, [("tp", "outp"), ("bp", "cmc")]),
        ("kill pull", ("kill", None), 420, [("outp", "vss")]),
    ],
    1: [
        ("well pull", (None, "killb"), 420, [("pcb", "vdda")]),
        ("tgate", ("killb", "kill"), 420, [("pcb", "vbcp"), ("ncb", "vbcn")]),
        ("kill pull", ("kill", None), 420, [("ncb", "vss")]),
        ("tgate", ("p2", "p2b"), 1000, [("tn", "vcm"), ("bn", "nb")]),
        ("tgate", ("p1", "p1b"), 1000, [("tn", "outn"), ("bn", "cmc")]),
        ("kill pull", ("kill", None), 420, [("outn", "vss")]),
    ],
}
KINDS = {"well pull": (None, "pfet_hvt"), "kill pull": ("nfet", None), "tgate": ("nfet_lvt", "pfet_lvt")}

# Track order of the channels where a pair of nets both run the full width, bottom track first. A pair
# shares a track where its halves do not meet, and X@L and X@R are the halves of a split net. In the sink
# channel the halves of nb and ncb change tracks at the centre line, so that outp and outn see the same
# two, and cmc takes the top track alone, where its stubs from the MIM row end above every output track.
# Keep cmc's coupling to the two outputs equal, since any difference turns a differential output into a
# signal on cmc, which the sinks return to both sides.
ORDERS = {
    "lower": [["pb", "fp"], ["fn"]],
    "middle": [["pb", "fn"], ["fp"]],
    "upper": [["fp"], ["fn"], ["inn"], ["outp", "pcb", "outn"], ["inp"]],
    "tail": [["sp", "sn"], ["nb@L", "nb@R"]],
    "sink": [["nb@L", "ncb@R"], ["sp"], ["sn"], ["outp", "outn"], ["ncb@L", "nb@R"], ["cmc@L", "cmc@R"]],
}


class Channel:
    """Met2 tracks between two rows, joined to the met1 risers of both rows and to the met3 trunks across.

    A net named in split has a track of its own on each side of the centre line, and one named in whole
    runs as far to each side, so that both halves of the amplifier see it alike."""

    def __init__(self, canvas, bottom, tracks, centre, order=None, split=(), whole=()):
        self.canvas = canvas
        self.bottom = bottom
        self.top = bottom + tracks * TRACK_PITCH + 300
        self.tracks = tracks
        self.centre = centre
        self.order = order
        self.split = split
        self.whole = whole
        self.risers = []
        self.movable = []
        self.crossings = []
        self.after = {}
        self.y = {}

    def key(self, net, x):
        if net not in self.split:
            return net
        return net + ("@L" if x < self.centre else "@R")

    def mirror(self, key):
        if "@" in key:
            net, side = key.split("@")
            return net + ("@R" if side == "L" else "@L")
        return MIRROR.get(key)

    def riser(self, net, x, y):
        self.risers.append((self.key(net, x), grid(x), y))

    def strap_riser(self, net, x, y, strap):
        """A riser that may slide along its strap, away from the other row's risers."""
        self.movable.append((net, grid(x), y, strap))

    def place_movable(self):
        """Moves each sliding riser by the least distance that clears the risers coming from the other
        side. The distance from the centre line decides, so mirrored risers stay mirrored."""
        fixed = list(self.risers)
        for net, x, y, strap in self.movable:
            side = 1 if x > self.centre else -1
            distance = abs(x - self.centre)
            below = y < self.bottom
            others = [x2 for other, x2, y2 in fixed if other != self.key(net, x) and (y2 < self.bottom) != below]
            for step in range(200):
                trial = distance + (step + 1) // 2 * 50 * (1 if step % 2 else -1)
                x_new = self.centre + side * trial
                inside = strap.left + 200 <= x_new <= strap.right - 200
                if inside and all(abs(x_new - x2) >= RISER + 180 for x2 in others):
                    break
            else:
                raise ValueError(f"no place for a riser of {net} near {x}")
            self.risers.append((self.key(net, x_new), grid(x_new), y))
        self.movable = []

    def cross(self, net, x):
        self.crossings.append((self.key(net, x), x))

    def above(self, upper, lower):
        """Keeps the track of upper above that of lower, where two trunks at one x meet end to end."""
        self.after.setdefault(upper, set()).add(lower)

    def pack(self):
        """Mirrored nets share a track where their spans do not meet, so every track is symmetric about the
        centre line. Where risers from below and from above meet at one x, the net from below needs the
        lower track, so a net waits until the nets it must clear are placed."""
        self.place_movable()
        spans = {}
        for net, x, _ in self.risers:
            left, right = spans.get(net, (x, x))
            spans[net] = (min(left, x - RISER // 2), max(right, x + RISER // 2))
        for net, x in self.crossings:
            left, right = spans.get(net, (x, x))
            spans[net] = (min(left, x - TRUNK // 2), max(right, x + TRUNK // 2))
        for net in self.whole:
            left, right = spans[net]
            spans[net] = (min(left, 2 * self.centre - right), max(right, 2 * self.centre - left))
        under = {net: set(self.after.get(net, ())) for net in spans}
        for net, x, y in self.risers:
            for other, x2, y2 in self.risers:
                if other != net and abs(x - x2) < RISER + 140 and y < self.bottom < self.top < y2:
                    under[other].add(net)

        def clear(first, second):
            return first[1] + 300 <= second[0] or second[1] + 300 <= first[0]

        if self.order:
            groups = self.order
            if sorted(net for group in groups for net in group) != sorted(spans):
                raise ValueError(f"channel at {self.bottom} orders {groups}, its nets are {sorted(spans)}")
        else:
            groups, seen = [], set()
            for net in sorted(spans, key=lambda net: spans[net]):
                if net in seen:
                    continue
                partner = self.mirror(net)
                group = [net, partner] if partner in spans and clear(spans[net], spans[partner]) else [net]
                seen.update(group)
                groups.append(group)

        track = 0
        waiting = list(groups)
        while waiting:
            taken = []
            placed = []
            y = self.bottom + 300 + track * TRACK_PITCH
            for group in waiting:
                ready = all(self.y.get(below, self.top) < y for net in group for below in under[net])
                fits = all(clear(spans[net], span) for net in group for span in taken)
                if ready and fits:
                    for net in group:
                        self.y[net] = y
                        taken.append(spans[net])
                    placed.append(group)
                    if self.order:
                        break
                elif self.order:
                    raise ValueError(f"channel at {self.bottom} can't take {group} on track {track}")
            if not placed:
                raise ValueError(f"risers cross in the channel at {self.bottom}")
            waiting = [group for group in waiting if group not in placed]
            track += 1
        if track > self.tracks:
            raise ValueError(f"channel at {self.bottom} needs {track} tracks")
        return spans

    def draw(self):
        spans = self.pack()
        for net, (left, right) in spans.items():
            self.canvas.rect("met2", Box(left, self.y[net], right, self.y[net] + TRACK))
        for net, x, y in self.risers:
            track = Box(x - RISER // 2, self.y[net], x + RISER // 2, self.y[net] + TRACK)
            self.canvas.rect("met1", track.joined(Box(track.left, y, track.right, y)))
            self.canvas.via("met1", "met2", track)
        for net, x in self.crossings:
            self.canvas.via("met2", "met3", Box(x - TRUNK // 2, self.y[net], x + TRUNK // 2, self.y[net] + TRACK))


class Trunks:
    """Met3 verticals, each at its own x, from a pin or its lowest track up to its highest."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.entries = {}

    def add(self, key, x, net=None, bottom=None, width=TRUNK):
        self.entries[key] = [net or key, x, width, bottom, bottom, []]

    def reach(self, key, low, high):
        entry = self.entries[key]
        entry[3] = low if entry[3] is None else min(entry[3], low)
        entry[4] = high if entry[4] is None else max(entry[4], high)

    def serve(self, channel, *keys):
        for key in keys:
            net, x = self.entries[key][:2]
            channel.cross(net, x)
            self.entries[key][5].append(channel)

    def draw(self):
        for key, (net, x, _, _, _, channels) in self.entries.items():
            for channel in channels:
                y = channel.y[channel.key(net, x)]
                self.reach(key, y, y + TRACK)
        drawn = []
        for key, (net, x, width, bottom, top, _) in self.entries.items():
            box = Box(x - width // 2, bottom, x + width // 2, top)
            for other, seen in drawn:
                if other != net and seen.left - 300 < box.right and box.left < seen.right + 300 \
                        and seen.bottom - 300 < box.top and box.bottom < seen.top + 300:
                    raise ValueError(f"trunks {key} and {other} collide")
            drawn.append((net, box))
            self.canvas.rect("met3", box)


def unit_length(fingers, length):
    return fingers * (length + SD) + SD


def row(canvas, centre, y, kind, width, length, units, gate_side, strap=300):
    total = sum(unit_length(fingers, length) for _, fingers in units) + GAP * (len(units) - 1)
    x = grid(centre - total / 2)
    devices = []
    for name, fingers in units:
        device = mos(canvas, x, y, kind, width, length, fingers, gate_side, strap)
        device["name"] = name
        devices.append(device)
        x += unit_length(fingers, length) + GAP
    return devices


def gate_pad(canvas, gate, x):
    y = gate.ymid
    canvas.rect("li", Box(min(x - 165, gate.left), gate.bottom, max(x + 165, gate.right), gate.top))
    canvas.cuts("mcon", Box(x - 85, y - 85, x + 85, y + 85))
    return canvas.rect("met1", Box(x - 160, y - 145, x + 160, y + 145))


def join_gates(canvas, devices):
    gates = [device["gate"] for device in devices]
    canvas.rect("li", Box(min(gate.left for gate in gates), gates[0].bottom, max(gate.right for gate in gates),
                          gates[0].top))


def tie_dummy(canvas, device, side):
    """Joins a dummy's gate, drain and source on its outer side (-1 left, +1 right)."""
    diff = device["diff"]
    x = diff.left - GAP // 2 if side < 0 else diff.right + GAP // 2
    gate_pad(canvas, device["gate"], x)
    straps = [device["source"], device["drain"]]
    for strap in straps:
        canvas.rect("met1", Box(min(x - 160, strap.left), strap.bottom, max(x + 160, strap.right), strap.top))
    low = min(strap.bottom for strap in straps)
    high = max(strap.top for strap in straps)
    canvas.rect("met1", Box(x - 160, low, x + 160, high))


def strap_risers(channel, net, strap, places):
    """Risers at the given fractions of the strap from its inner end, placed clear of the other row's."""
    for place in places:
        x = strap.left + place * strap.width if strap.xmid > channel.centre else strap.right - place * strap.width
        channel.strap_riser(net, grid(x), strap.ymid, strap)


def tap_stripe(canvas, box, kind, contacts=None):
    """A line of taps on li, with mcons to the met1 above it within contacts."""
    canvas.rect("tap", box)
    canvas.rect("li", box)
    canvas.cuts("licon", box.grown(-500, -85))
    canvas.rect("psdm" if kind == "ptap" else "nsdm", box.grown(125))
    if contacts:
        canvas.cuts("mcon", contacts.grown(-500, -85))


def rail_stack(canvas, x, bottom, top):
    canvas.via("met1", "met3", Box(x - RAIL // 2, bottom, x + RAIL // 2, top))


def small_groups(spec, side):
    """This side's groups of small devices, the load's switch (ota_fast) innermost."""
    groups = list(SMALL_SIDES[side])
    if spec["load"]:
        kind, gates, sizes, nets = spec["load"]
        if side > 0:
            nets = [(MIRROR.get(drain, drain), MIRROR.get(source, source)) for drain, source in nets]
        groups.append((kind, gates, sizes, nets))
    return groups


def device_sizes(kind, width):
    """Fingers and finger width of each half, and how far past its offset the device reaches."""
    if isinstance(width, tuple):
        (fingers_n, width_n), (fingers_p, width_p) = width
    else:
        fingers_n, width_n, fingers_p, width_p = 1, width, 1, width
    length_p = 350 if KINDS[kind][1] == "pfet_lvt" else 150
    shift_p = -200 if length_p == 350 else 0
    end = max(fingers_n * (150 + SD) + SD, shift_p + fingers_p * (length_p + SD) + SD)
    return (fingers_n, width_n), (fingers_p, width_p, length_p, shift_p), end


def group_length(kind, width, count):
    end = device_sizes(kind, width)[2]
    return (count - 1) * (SMALL_PITCH + end - 730) + end + 2270


def small_devices(canvas, spec, centre, y_n, channel, y_p):
    """NMOS below the small channel and PMOS above it. The two halves of a tgate share one drain riser,
    and their sources meet on a riser in the gap on the outer side."""
    well_edge = spec["well_half_width"] + 340
    for side in SMALL_SIDES:
        groups = small_groups(spec, side)

        def place(offset, width):
            return centre + offset if side < 0 else centre - offset - width

        def at(offset):
            return centre + offset if side < 0 else centre - offset

        offset = -530 - sum(group_length(kind, width, len(nets)) for kind, _, width, nets in groups)
        for kind, (gate_n, gate_p), width, nets in groups:
            kind_n, kind_p = KINDS[kind]
            (fingers_n, width_n), (fingers_p, width_p, length_p, shift_p), end = device_sizes(kind, width)
            group_n, group_p = [], []
            for drain, source in nets:
                drain_x = at(offset + 150 + SD + 145)  # first drain contacts of an L 0.15
                if kind_n:
                    lower = mos(canvas, place(offset, fingers_n * (150 + SD) + SD), y_n, kind_n, width_n, 150,
                                fingers_n, "top")
                    channel.riser(drain, drain_x, lower["drain"].ymid)
                    group_n.append(lower)
                if kind_p:
                    upper = mos(canvas, place(offset + shift_p, fingers_p * (length_p + SD) + SD), y_p, kind_p,
                                width_p, length_p, fingers_p, "bottom")
                    channel.riser(drain, drain_x, upper["drain"].ymid)
                    group_p.append(upper)

                if kind == "tgate":
                    through = at(offset - 550)
                    for device in (lower, upper):
                        strap = device["source"]
                        canvas.rect("met1", Box(min(through - RISER // 2, strap.left), strap.bottom,
                                                max(through + RISER // 2, strap.right), strap.top))
                        channel.riser(source, through, strap.ymid)
                elif kind == "kill pull":
                    strap = lower["source"]
                    canvas.rect("met1", Box(strap.left, 200, strap.right, strap.top))
                else:
                    strap = upper["source"]
                    edge = centre + side * well_edge
                    canvas.rect("met1", Box(min(edge, strap.left), strap.bottom, max(edge, strap.right), strap.top))
                offset += SMALL_PITCH + end - 730

            # gate lines, out past the group towards the centre
            last = offset - (SMALL_PITCH + end - 730)
            nmos_end = fingers_n * (150 + SD) + SD
            for gate_net, group, pad_offset in ((gate_n, group_n, last + nmos_end + 500),
                                                (gate_p, group_p, last + end + 1200)):
                if group:
                    join_gates(canvas, group)
                    pad = gate_pad(canvas, group[-1]["gate"], at(pad_offset))
                    channel.riser(gate_net, at(pad_offset), pad.ymid)
            offset = last + end + 2270

    # kill pull of cmc on the centre line
    pull = mos(canvas, centre + 700 - 150 - SD - 145, y_n, "nfet", 420, 150, 1, "top")
    channel.riser("cmc", centre + 700, pull["drain"].ymid)
    strap = pull["source"]
    canvas.rect("met1", Box(strap.left, 200, strap.right, strap.top))
    pad = gate_pad(canvas, pull["gate"], centre - 700)
    channel.riser("kill", centre - 700, pad.ymid)


def mim_places(spec, centre):
    """Left edge of each capm and the x of its two plate stubs, the right half's mirrored."""
    mims = spec["mims"]
    total = sum(side for _, side, _, _ in mims) + MIM_GAP * (len(mims) - 1)
    x = centre - total // 2
    places = []
    for name, side, top_net, bottom_net in mims:
        inner, outer = x + 600, x + side - 600
        if x > centre:
            inner, outer = outer, inner
        places.append((name, side, top_net, bottom_net, x, inner, outer))
        x += side + MIM_GAP
    return places


def mim_row(canvas, spec, trunks, centre, bottom):
    capms = {}
    for name, side, _, _, x, bottom_stub, top_stub in mim_places(spec, centre):
        capm = mim(canvas, x, bottom, side, side)
        capms[name] = capm
        trunks.reach(name + ".bottom", capm.bottom - 140, capm.bottom - 140)

        # top plate out on met4, down to met3 1.34 um clear of the capm
        pad = Box(top_stub - 250, capm.bottom - 1900, top_stub + 250, capm.bottom - 1400)
        canvas.rect("met4", Box(pad.left, pad.bottom, pad.right, capm.bottom + 600))
        canvas.via("met3", "met4", pad)
        trunks.reach(name + ".top", pad.bottom, pad.top)
    return max(capm.top for capm in capms.values()) + 140


def draw(layout, name="ota"):
    spec = CELLS[name]
    half_width, well_half_width = spec["half_width"], spec["well_half_width"]
    canvas = Canvas(layout, name)
    trunks = Trunks(canvas)
    centre = half_width + 465  # ring implant edges at x = 0 and y = 0
    ring_top = 465

    # pins and trunks
    pins = {}
    for net, offset in PIN_X.items():
        x = centre + offset
        trunks.add(net, x, bottom=0)
        pins[net] = [Box(x - TRUNK // 2, 0, x + TRUNK // 2, PIN_HEIGHT)]
    for net, offset in INNER_X.items():
        trunks.add(net, centre + offset)
    trunks.add("pb", centre + spec["pb_x"])
    for net, offset in SPLIT_X.items():
        for side in (-1, 1):
            trunks.add(f"{net}{side}", centre + side * offset, net)
    for mim_name, _, top_net, bottom_net, _, bottom_stub, top_stub in mim_places(spec, centre):
        trunks.add(mim_name + ".bottom", bottom_stub, bottom_net)
        trunks.add(mim_name + ".top", top_stub, top_net)
    for net, offset in RAILS_X.items():
        pins[net] = []
        for side in (-1, 1):
            x = centre + side * offset
            trunks.add(f"{net}{side}", x, net, bottom=0, width=RAIL)
            pins[net].append(Box(x - RAIL // 2, 0, x + RAIL // 2, PIN_HEIGHT))
    split = ("cmc-1", "cmc1", "nb-1", "nb1", "ncb-1", "ncb1")

    # small devices
    y_small_n = ring_top + 300 + 680
    small = Channel(canvas, y_small_n + 1000 + 1150, spec["small_tracks"], centre, spec["small_order"],
                    whole=("kill", "killb", "p1", "p1b", "p2", "p2b", "vcm", "cmc", "nb", "ncb", "pcb"))
    well_bottom = small.bottom + 100
    y_small_p = small.top + 1150
    small_devices(canvas, spec, centre, y_small_n, small, y_small_p)
    small.above("pcb", "cmc")
    loads = [mim + part for mim in ("xcd1", "xcd2") for part in (".bottom", ".top")] if spec["load"] else []
    trunks.serve(small, "kill", "killb", "vbn", "vbcn", "vbp", "vbcp", "vcm", "p1", "p1b", "p2", "p2b",
                 "cmc", "outp", "outn", "pb", "pcb", *split,
                 "xcsp.bottom", "xcsp.top", "xcsn.bottom", "xcsn.top", *loads)

    # PMOS sources on a shared vdda strap
    lower_channel = Channel(canvas, y_small_p + 1000 + 680, 2, centre, ORDERS["lower"])
    y_low = lower_channel.top + 1150
    source_fingers, source_width = spec["source_unit"]
    sources = spec["sources"]
    units = [(name, 2 if name == "dummy" else source_fingers) for name in ["dummy"] + sources + ["dummy"]]
    low = row(canvas, centre, y_low, "pfet", source_width, 750, units, "bottom", strap=600)
    y_high = y_low + source_width + 1960 + 700
    units = [(name, 2 if name == "dummy" else source_fingers)
             for name in ["dummy"] + [MIRROR[net] for net in sources] + ["dummy"]]
    high = row(canvas, centre, y_high, "pfet", source_width, 750, units, "top", strap=600)
    vdda_bus = Box(centre - well_half_width - 340, low[0]["source"].bottom,
                   centre + well_half_width + 340, high[0]["source"].top)
    canvas.rect("met1", vdda_bus)
    taps = Box(centre - well_half_width, low[0]["source"].top + 150, centre + well_half_width,
               low[0]["source"].top + 550)
    tap_stripe(canvas, taps, "ntap", taps)
    middle_channel = Channel(canvas, high[0]["drain"].top, 2, centre, ORDERS["middle"])
    for devices, channel in ((low, lower_channel), (high, middle_channel)):
        tie_dummy(canvas, devices[0], -1)
        tie_dummy(canvas, devices[-1], 1)
        join_gates(canvas, devices[1:-1])
        pad = gate_pad(canvas, devices[1]["gate"], devices[1]["diff"].left - GAP // 2)
        channel.riser("pb", pad.xmid, pad.ymid)
        for device in devices[1:-1]:
            channel.riser(device["name"], device["diff"].xmid, device["drain"].ymid)
    trunks.serve(lower_channel, "fp", "fn", "pb")
    trunks.serve(middle_channel, "fp", "fn", "pb")

    # PMOS cascodes
    y_cascode = middle_channel.top + 680
    fingers, width = spec["pcascode"]
    cascodes = row(canvas, centre, y_cascode, "pfet", width, 500, [("p", fingers), ("n", fingers)], "top")
    upper_channel = Channel(canvas, cascodes[0]["drain"].top, 5, centre, ORDERS["upper"])
    for device in cascodes:
        strap_risers(middle_channel, "f" + device["name"], device["source"], (1 / 6, 1 / 2, 5 / 6))
        strap_risers(upper_channel, "out" + device["name"], device["drain"], (0.22, 0.55, 0.88))
    join_gates(canvas, cascodes)
    pad = gate_pad(canvas, cascodes[0]["gate"], cascodes[0]["diff"].right + GAP // 2)
    upper_channel.riser("pcb", pad.xmid, pad.ymid)

    # the well and its ring
    well = Box(centre - well_half_width, well_bottom + 340, centre + well_half_width, upper_channel.top - 440)
    canvas.rect("nwell", tap_ring(canvas, well, "ntap", metal_across=False).grown(400))

    # input pair and tail. Taps run along these rows and under the vdda and vss straps, because every
    # diff must lie within 15 um of a tap (LU.2, LU.3).
    tap_stripe(canvas, Box(centre - half_width, upper_channel.top + 500, centre + half_width,
                           upper_channel.top + 900), "ptap")
    y_pair = upper_channel.top + 1700
    fingers, width, length = spec["pair_unit"]
    units = [(name, 2 if name == "dummy" else fingers) for name in spec["pair"]]
    pair = row(canvas, centre, y_pair, "nfet_lvt", width, length, units, "bottom", strap=400)
    for device in pair[1:-1]:
        diff = device["diff"]
        pad = gate_pad(canvas, device["gate"], diff.left - GAP // 2 if diff.xmid < centre else diff.right + GAP // 2)
        upper_channel.riser(device["name"], pad.xmid, pad.ymid)
        upper_channel.riser("fn" if device["name"] == "inp" else "fp", diff.xmid, device["drain"].ymid)
    canvas.rect("met1", pair[1]["source"].joined(pair[-2]["source"]))
    for device, side in ((pair[0], -1), (pair[-1], 1)):
        tie_dummy(canvas, device, side)
        source = device["source"]
        edge = centre + side * half_width
        canvas.rect("met1", Box(min(edge, source.left), source.bottom, max(edge, source.right), source.top))
    trunks.serve(upper_channel, "fp", "fn", "inp", "inn", "outp", "outn", "pcb")

    y_tail = pair[0]["source"].top + 850
    fingers, width, length = spec["tail"]
    tail = row(canvas, centre, y_tail, "nfet", width, length, [("tail", fingers)], "bottom", strap=600)[0]
    source = tail["source"]
    canvas.rect("met1", Box(source.left, source.bottom, centre + half_width, source.top + 700))
    tap_stripe(canvas, Box(centre - half_width, source.top + 150, centre + half_width, source.top + 550), "ptap",
               Box(source.left, source.top + 150, centre + half_width, source.top + 550))
    tail_channel = Channel(canvas, source.top + 700, 2, centre, ORDERS["tail"], split=("nb",))
    pad = gate_pad(canvas, tail["gate"], tail["diff"].left - GAP // 2)
    tail_channel.riser("nb", pad.xmid, pad.ymid)

    # NMOS cascodes
    y_cascode = tail_channel.top + 680
    fingers, width = spec["ncascode"]
    cascodes = row(canvas, centre, y_cascode, "nfet", width, 750, [("p", fingers), ("n", fingers)], "top")
    sink_channel = Channel(canvas, cascodes[0]["drain"].top, 7, centre, ORDERS["sink"], split=("cmc", "nb", "ncb"))
    for device in cascodes:
        strap_risers(tail_channel, "s" + device["name"], device["source"], (1 / 6, 1 / 2, 5 / 6))
        strap_risers(sink_channel, "out" + device["name"], device["drain"], (0.09, 0.46, 0.80))
    join_gates(canvas, cascodes)
    for device, side in ((cascodes[0], -1), (cascodes[1], 1)):
        diff = device["diff"]
        pad = gate_pad(canvas, device["gate"], diff.left - GAP // 2 if side < 0 else diff.right + GAP // 2)
        sink_channel.riser("ncb", pad.xmid, pad.ymid)
    trunks.serve(tail_channel, "nb-1", "nb1", "sp", "sn")

    # NMOS sinks, 0.3 um higher than the channel alone needs, as outn's risers from below end on the top track
    y_sink = sink_channel.top + 1450
    fingers, width = spec["sink_unit"]
    units = [(name, fingers) for name in SINKS]
    sinks = row(canvas, centre, y_sink, "nfet", width, 1000, units, "bottom", strap=600)
    source = sinks[0]["source"]
    vss_bus = Box(centre - half_width, source.bottom, centre + half_width, source.top + 700)
    canvas.rect("met1", vss_bus)
    taps = Box(vss_bus.left, source.top + 150, vss_bus.right, source.top + 550)
    tap_stripe(canvas, taps, "ptap", taps)
    tie_dummy(canvas, sinks[0], -1)
    tie_dummy(canvas, sinks[-1], 1)
    for device in sinks[1:-1]:
        drain, gate = SINK_NETS[device["name"]]
        diff = device["diff"]
        pad = gate_pad(canvas, device["gate"], diff.left - GAP // 2 if diff.xmid < centre else diff.right + GAP // 2)
        sink_channel.riser(gate, pad.xmid, pad.ymid)
        sink_channel.riser(drain, diff.xmid, device["drain"].ymid)

    # capacitors on top
    top = mim_row(canvas, spec, trunks, centre, vss_bus.top + 1000)
    trunks.serve(sink_channel, "outp", "outn", *split, "sp", "sn",
                 *[mim + part for mim in ("xccp", "xccn") for part in (".bottom", ".top")])

    # substrate ring and power
    ring = Box(centre - half_width, ring_top, centre + half_width, top + 300)
    tap_ring(canvas, ring, "ptap")
    for side in (-1, 1):
        vss_x = centre + side * RAILS_X["vss"]
        vdda_x = centre + side * RAILS_X["vdda"]
        rail_stack(canvas, vss_x, ring_top - 340, ring_top)
        rail_stack(canvas, vss_x, vss_bus.bottom, vss_bus.top)
        rail_stack(canvas, vdda_x, vdda_bus.bottom, vdda_bus.top)
        trunks.reach(f"vss{side}", 0, vss_bus.top)
        trunks.reach(f"vdda{side}", 0, vdda_bus.top)

    for channel in (small, lower_channel, middle_channel, upper_channel, tail_channel, sink_channel):
        channel.draw()
    trunks.draw()
    return canvas, pins
