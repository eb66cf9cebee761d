"""SKY130 device and wiring shapes for the hand-drawn layouts, in nm on the 5 nm grid."""

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44),
}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size, cut spacing, lower and upper metal enclosure (the larger, two-sided one)
CUTS = {
    "licon": ("diff", "li", 170, 170, 40, 80),
    "mcon": ("li", "met1", 170, 190, 0, 60),
    "via1": ("met1", "met2", 150, 170, 85, 85),
    "via2": ("met2", "met3", 200, 200, 85, 65),
    "via3": ("met3", "met4", 200, 200, 90, 65),
}
METALS = ["li", "met1", "met2", "met3", "met4"]
VIAS = {"met1": "mcon", "met2": "via1", "met3": "via2", "met4": "via3"}

SD = 290          # contact strip between gates: 60 licon to gate, 170 licon, 60
ENDCAP = 130      # poly past diff
LICON = 170
LICON_PITCH = 340


def grid(value):
    return int(round(value / 5.0)) * 5


class Box:
    """Rectangle in nm with the few operations the layouts need."""

    def __init__(self, left, bottom, right, top):
        self.left, self.bottom, self.right, self.top = left, bottom, right, top

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def xmid(self):
        return grid((self.left + self.right) / 2)

    @property
    def ymid(self):
        return grid((self.bottom + self.top) / 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def moved(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def joined(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))

    def __repr__(self):
        return f"Box({self.left}, {self.bottom}, {self.right}, {self.top})"


class Canvas:
    """One cell of a layout, drawn in nm."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.indices = {}

    def layer(self, spec):
        if spec not in self.indices:
            self.indices[spec] = self.layout.layer(*spec)
        return self.indices[spec]

    def rect(self, name, box):
        spec = LAYERS[name] if isinstance(name, str) else name
        self.cell.shapes(self.layer(spec)).insert(db.Box(box.left, box.bottom, box.right, box.top))
        return box

    def label(self, metal, box, net, pin=True):
        if pin:
            self.rect(PIN[metal], box)
        text = db.Text(net, db.Trans(db.Vector(box.xmid, box.ymid)))
        self.cell.shapes(self.layer(LABEL[metal])).insert(text)

    def place(self, other, x, y, mirror_x=False, rotate=0):
        trans = db.Trans(rotate, mirror_x, db.Vector(x, y))
        self.cell.insert(db.CellInstArray(other.cell.cell_index(), trans))

    def cuts(self, cut, box):
        """An array of cuts centred in box, and the box's own metal below and above."""
        size, space, _, _ = CUTS[cut][2:]
        pitch = size + space
        columns = max(1, (box.width - size) // pitch + 1)
        rows = max(1, (box.height - size) // pitch + 1)
        x0 = grid(box.xmid - ((columns - 1) * pitch + size) / 2)
        y0 = grid(box.ymid - ((rows - 1) * pitch + size) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.rect(cut, Box(x, y, x + size, y + size))
        return Box(x0, y0, x0 + (columns - 1) * pitch + size, y0 + (rows - 1) * pitch + size)

    def via(self, lower, upper, box):
        """Stacked vias from metal lower to metal upper over box, which each metal covers."""
        start, stop = METALS.index(lower), METALS.index(upper)
        for metal in METALS[start + 1:stop + 1]:
            cut = VIAS[metal]
            below, above, size, _, enc_below, enc_above = CUTS[cut]
            inner = box.grown(-max(enc_below, enc_above))
            if inner.width < size or inner.height < size:
                inner = Box(box.xmid - size // 2, box.ymid - size // 2,
                            box.xmid + size // 2, box.ymid + size // 2)
            placed = self.cuts(cut, inner)
            self.rect(below, box.joined(placed.grown(enc_below)))
            self.rect(above, box.joined(placed.grown(enc_above)))
        return box


def mos(canvas, x, y, kind, width, length, fingers, gate_side="top", strap=300, pad=None):
    """A multi-finger MOS with its diff's lower left corner at (x, y).

    kind is nfet, nfet_lvt, pfet, pfet_lvt or pfet_hvt. Even-numbered strips are sources, odd ones drains.
    Sources meet on a met1 strap below the device and drains on one above; the gates join on a poly
    strap on gate_side and come out on li; pad "left" or "right" takes that li past the diff to a met1 pad.
    Returns the terminals' boxes."""
    pitch = length + SD
    diff = Box(x, y, x + fingers * pitch + SD, y + width)
    canvas.rect("diff", diff)
    p_type = kind.startswith("pfet")
    canvas.rect("psdm" if p_type else "nsdm", diff.grown(125))
    if kind.endswith("lvt"):
        canvas.rect("lvtn", diff.grown(180))
    if kind.endswith("hvt"):
        canvas.rect("hvtp", diff.grown(180))

    # gates and their strap
    above = gate_side == "top"
    strap_y = diff.top + 250 if above else diff.bottom - 250 - 350
    gate_strap = Box(diff.left + SD - 0, strap_y, diff.right - SD, strap_y + 350)
    gates = []
    for i in range(fingers):
        gx = x + SD + i * pitch
        if above:
            finger = Box(gx, diff.bottom - ENDCAP, gx + length, gate_strap.top)
        else:
            finger = Box(gx, gate_strap.bottom, gx + length, diff.top + ENDCAP)
        canvas.rect("poly", finger)
        gates.append(finger)
    gate_strap = Box(gates[0].left, gate_strap.bottom, gates[-1].right, gate_strap.top)
    if gate_strap.width < LICON + 160:
        gate_strap = Box(gate_strap.xmid - 165, gate_strap.bottom, gate_strap.xmid + 165, gate_strap.top)
    canvas.rect("poly", gate_strap)
    contacts = Box(gate_strap.left + 80, gate_strap.ymid - 85, gate_strap.right - 80, gate_strap.ymid + 85)
    if contacts.width < LICON:
        contacts = Box(gate_strap.xmid - 85, contacts.bottom, gate_strap.xmid + 85, contacts.top)
    placed = canvas.cuts("licon", contacts)
    canvas.rect("npc", placed.grown(100))
    gate_li = canvas.rect("li", placed.grown(80))
    gate_pad = None
    if pad:
        reach = Box(gate_li.left, gate_li.bottom, diff.right + 700, gate_li.top) if pad == "right" else \
            Box(diff.left - 700, gate_li.bottom, gate_li.right, gate_li.top)
        canvas.rect("li", reach)
        end = Box(reach.right - 170, reach.ymid - 85, reach.right, reach.ymid + 85) if pad == "right" else \
            Box(reach.left, reach.ymid - 85, reach.left + 170, reach.ymid + 85)
        canvas.rect("mcon", end)
        gate_pad = canvas.rect("met1", end.grown(60))

    # source and drain strips
    count = max(1, (width - 120 - LICON) // LICON_PITCH + 1)
    strips = []
    for i in range(fingers + 1):
        sx = x + i * pitch + 60
        column = Box(sx, y + 60, sx + LICON, y + width - 60)
        placed = canvas.cuts("licon", Box(column.left, column.ymid - ((count - 1) * LICON_PITCH + LICON) // 2,
                                          column.right, column.ymid + ((count - 1) * LICON_PITCH + LICON) // 2))
        li = canvas.rect("li", placed.grown(0, 80))
        strips.append(li)

    # met1 columns to the straps, sources away from the gate strap
    gap = 250 + 350 + 250
    if above:
        source_strap = Box(diff.left, diff.bottom - ENDCAP - 250 - strap, diff.right, diff.bottom - ENDCAP - 250)
        drain_strap = Box(diff.left, diff.top + gap, diff.right, diff.top + gap + strap)
    else:
        drain_strap = Box(diff.left, diff.bottom - gap - strap, diff.right, diff.bottom - gap)
        source_strap = Box(diff.left, diff.top + ENDCAP + 250, diff.right, diff.top + ENDCAP + 250 + strap)
    for i, li in enumerate(strips):
        canvas.cuts("mcon", li)
        target = source_strap if i % 2 == 0 else drain_strap
        column = Box(li.xmid - 115, min(li.bottom - 60, target.bottom), li.xmid + 115, max(li.top + 60, target.top))
        canvas.rect("met1", column)
    canvas.rect("met1", source_strap)
    canvas.rect("met1", drain_strap)
    extent = diff.grown(125).joined(source_strap).joined(drain_strap).joined(gate_strap)
    if gate_pad:
        extent = extent.joined(gate_pad)
    return {"source": source_strap, "drain": drain_strap, "gate": gate_li, "gate_pad": gate_pad, "diff": diff,
            "box": extent}


def tap_ring(canvas, box, kind, width=340, metal_across=True):
    """A ring of substrate (ptap) or well (ntap) taps just outside box, with li over it and met1 on every
    side, or with metal_across false on its left and right sides only, so that risers can cross the others."""
    inner = box
    outer = box.grown(width)
    sides = [Box(outer.left, outer.bottom, outer.right, inner.bottom),
             Box(outer.left, inner.top, outer.right, outer.top),
             Box(outer.left, inner.bottom, inner.left, inner.top),
             Box(inner.right, inner.bottom, outer.right, inner.top)]
    implant = "nsdm" if kind == "ntap" else "psdm"
    for number, side in enumerate(sides):
        canvas.rect("tap", side)
        canvas.rect("li", side)
        # contacts 0.2 um short of the ring's corners, where licon.7 wants 0.12 um of tap one way
        inset = side.grown(-200, -85) if number < 2 else side.grown(-85, -300)
        canvas.cuts("licon", inset)
        if metal_across or number >= 2:
            canvas.rect("met1", side)
            canvas.cuts("mcon", inset)
        canvas.rect(implant, side.grown(125))
    return outer


def mim(canvas, x, y, width, length, plate=140):
    """A MIM unit: capm with its lower left corner at (x, y), met3 bottom plate around it and a met4 top
    plate over its via3 array. Returns the capm box."""
    capm = Box(x, y, x + width, y + length)
    canvas.rect("capm", capm)
    canvas.rect("met3", capm.grown(plate))
    cuts = canvas.cuts("via3", capm.grown(-200))
    canvas.rect("met4", cuts.grown(65).joined(capm.grown(-140)))
    return capm
