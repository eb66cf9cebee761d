#!/usr/bin/env python3
"""biquad1 as drawn, mirror-symmetric about x = 0: the capacitor array below one routing channel, and above
it ota_fast (xota2) between the two switch rows, with ota (xota1) on top of ota_fast behind a second channel."""

import argparse
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import capacitors  # noqa: E402
import ota  # noqa: E402
import switches  # noqa: E402
from devices import Box, Canvas  # noqa: E402

PORTS = ["inp", "inn", "outp", "outn", "vcm", "p1", "p1b", "p1a", "p1ab", "p2", "p2b", "p2a", "p2ab",
         "rst", "rstb", "kill", "killb", "vbn", "vbp", "vbcn", "vbcp", "vdda", "vss"]

# OTA pin -> biquad1 net, as in bqcore's xota1 and xota2
OTA_NETS = {
    "ota1": {"inp": "g1n", "inn": "g1p", "outp": "v1p", "outn": "v1n", "cmc": "cmc1"},
    "ota2": {"inp": "g2n", "inn": "g2p", "outp": "outp", "outn": "outn", "cmc": "cmc2"},
}

TRACK = 400             # met2 track width
TRACK_PITCH = 800
RAIL = 3000             # vdda and vss tracks
GAP = 1500              # between the channel's tracks and the blocks
RISER = 400             # xota1's nets down past xota2, on met3
RISER_PITCH = 1200
SUPPLY_RISER = 1000
RISER_CLEARANCE = 2000  # from xota2's edge to the first riser
ROW_CLEARANCE = 2500    # from the last riser to a switch row
TWIST = 1000            # a crossing pair changes tracks at x = -TWIST and x = +TWIST
CMC_STUB = 1000

# xota1's nets whose risers on the right mirror those on the left
RIGHT_RISERS = {"g1p": "g1n", "v1p": "v1n", "killb": "kill", "vbn": "vbcn", "vbp": "vbcp", "p1": "p1b", "p2": "p2b"}

# Track groups, bottom (array side) to top. The top plates and virtual grounds keep to their own group,
# with vss shields between groups: a bottom plate or a clock beside a top plate adds charge to one side's
# integrator, which showed as a gain error of 0.06 dB in the section's first extraction.
TOP_PLATES = ["t12", "g1", "t34", "g2"]
CLOCKS = ["p1", "p1b", "p1a", "p1ab", "p2", "p2b", "p2a", "p2ab", "rst", "rstb", "kill", "killb"]
SHIELD = "shield"


def group(net):
    if net == "vss":
        return 0
    if net[:-1] in TOP_PLATES:
        return 1
    if net in CLOCKS:
        return 5
    if net == "vdda":
        return 6
    return 3


def mirrored(box):
    return Box(-box.right, box.bottom, -box.left, box.top)


def overlap(first, second, space=300):
    return first.left < second.right + space and second.left < first.right + space \
        and first.bottom < second.top + space and second.bottom < first.top + space


class Route:
    """Tracks between y = bottom and y = top for every net of stubs, mirror-symmetric about x = 0.

    stubs holds (net, pin, side): side "below" for a pin on a block's top edge at y = bottom, "above" for
    one on a block's bottom edge at y = top. A met3 stub as wide as its pin runs from each pin to its
    net's met2 track. A net whose stubs mirror another's shares a track with it, each on its own side. If
    both of such a pair cross the centre line, they take two tracks and change tracks at the centre, the
    one on met3 and the other on met1 in the mirror image, so that each sees what the other does. Any
    other net takes a track that reaches as far to each side. Shields are vss tracks that every vss stub
    from above crosses and lands on."""

    def __init__(self, stubs, bottom, top, shields=True):
        self.stubs = stubs
        self.bottom = bottom
        self.top = top
        self.nets = {}
        for net, pin, side in stubs:
            self.nets.setdefault(net, []).append((pin, side))
        self.units = self.pair_up()
        self.rows = self.order(shields)

    def span(self, net):
        pins = [pin for pin, _ in self.nets[net]]
        return min(pin.left for pin in pins) - TRACK, max(pin.right for pin in pins) + TRACK

    def pair_up(self):
        """Each net's unit: ("pair", left net, right net), ("twist", net, twin) or ("whole", net)."""
        def key(net):
            return sorted((pin.left, pin.bottom, pin.right, pin.top, side) for pin, side in self.nets[net])

        shapes = {net: key(net) for net in self.nets}
        units, seen = [], set()
        for net in sorted(self.nets, key=lambda net: self.span(net)):
            if net in seen:
                continue
            image = sorted((-right, bottom, -left, top, side) for left, bottom, right, top, side in shapes[net])
            partner = next((other for other in self.nets if other != net and other not in seen
                            and shapes[other] == image), None)
            left, right = self.span(net)
            if partner is None or net in ("vss", "vdda"):
                units.append(("whole", net))
                seen.add(net)
            elif right <= -TWIST - 300:
                units.append(("pair", net, partner))
                seen.update((net, partner))
            elif left < -TWIST - 300 and right > TWIST + 300:
                units.append(("twist", net, partner))
                seen.update((net, partner))
            else:
                raise ValueError(f"{net} and {partner} meet at the centre line")
        return units

    def row_of(self, net, x):
        """The row that holds net at x, once the rows are known."""
        for number, unit in enumerate(self.rows):
            if unit[0] == "twist":
                first, second = unit[1], unit[2]
                if net == first:
                    return number if x < 0 else number + 1
                if net == second:
                    return number + 1 if x < 0 else number
            elif unit[0] != "twist+" and net in unit[1:]:
                return number
        raise KeyError(net)

    def order(self, shields):
        """Rows bottom first: groups in their fixed order, and inside a group every net whose stub comes
        down over another's stub from below takes the higher row."""
        owner = {}
        for unit in self.units:
            for net in unit[1:]:
                owner[net] = unit
        needs = {unit: set() for unit in self.units}
        for net, stubs in self.nets.items():
            for pin, side in stubs:
                if side != "above":
                    continue
                for other, others in self.nets.items():
                    if other == net:
                        continue
                    for second, second_side in others:
                        if second_side == "below" and pin.left < second.right + 300 and second.left < pin.right + 300:
                            if owner[net] != owner[other]:
                                needs[owner[net]].add(owner[other])

        def level(unit):
            return group(unit[1])

        rows = []
        for number in sorted({level(unit) for unit in self.units} | ({2, 4} if shields else set())):
            if number in (2, 4):
                rows.append((SHIELD,))
                continue
            waiting = [unit for unit in self.units if level(unit) == number]
            waiting.sort(key=lambda unit: (-len(unit), self.span(unit[1])))
            while waiting:
                ready = [unit for unit in waiting
                         if all(level(below) < number or below in rows for below in needs[unit])]
                if not ready:
                    raise ValueError(f"stubs cross in group {number}: {[unit[1] for unit in waiting]}")
                rows.append(ready[0])
                if ready[0][0] == "twist":
                    rows.append(("twist+",))
                waiting.remove(ready[0])
        return rows

    def layout(self):
        """Each row's y, and the boxes of every net on met2."""
        ys, y = [], self.bottom + GAP
        for unit in self.rows:
            width = RAIL if unit[0] == "whole" and unit[1] in ("vss", "vdda") else TRACK
            ys.append((y, width))
            y += width + TRACK_PITCH - TRACK
        if y + GAP > self.top:
            raise ValueError(f"the channel needs {y + GAP - self.bottom} nm, it has {self.top - self.bottom}")
        return ys

    def tracks(self, ys):
        """(net, box) of every met2 piece."""
        pieces = []
        for number, unit in enumerate(self.rows):
            y, width = ys[number]
            if unit[0] == "whole":
                left, right = self.span(unit[1])
                reach = max(-left, right)
                pieces.append((unit[1], Box(-reach, y, reach, y + width)))
            elif unit[0] == "pair":
                left, right = self.span(unit[1])
                pieces.append((unit[1], Box(left, y, right, y + width)))
                pieces.append((unit[2], Box(-right, y, -left, y + width)))
            elif unit[0] == "twist":
                first, second = unit[1], unit[2]
                upper = ys[number + 1][0]
                left, _ = self.span(first)
                pieces.append((first, Box(left, y, -TWIST + TRACK // 2, y + TRACK)))
                pieces.append((first, Box(TWIST - TRACK // 2, upper, -left, upper + TRACK)))
                pieces.append((second, Box(left, upper, -TWIST + TRACK // 2, upper + TRACK)))
                pieces.append((second, Box(TWIST - TRACK // 2, y, -left, y + TRACK)))
            elif unit[0] == SHIELD:
                reach = max(max(-self.span(net)[0], self.span(net)[1]) for net in self.nets)
                pieces.append(("vss", Box(-reach, y, reach, y + TRACK)))
        return pieces

    def draw(self, canvas):
        ys = self.layout()
        pieces = self.tracks(ys)
        for _, box in pieces:
            canvas.rect("met2", box)

        # stubs, and one via array where stubs of a net overlap
        spans = []
        landings = {}
        for net, pin, side in sorted(self.stubs, key=lambda stub: stub[1].left):
            y, width = ys[self.row_of(net, pin.xmid)]
            span = Box(pin.left, self.bottom, pin.right, y + width) if side == "below" else \
                Box(pin.left, y, pin.right, self.top)
            spans.append((net, span))
            canvas.rect("met3", span)
            rows = [(y, width)] + ([ys[n] for n, unit in enumerate(self.rows) if unit[0] == SHIELD]
                                   if net == "vss" else [])
            for row_y, row_width in rows:
                if span.bottom > row_y or span.top < row_y + row_width:
                    continue
                landing = Box(span.left, row_y, span.right, row_y + row_width)
                previous = landings.setdefault((net, row_y), [])
                if previous and previous[-1].right >= landing.left:
                    previous[-1] = previous[-1].joined(landing)
                else:
                    previous.append(landing)
        for boxes in landings.values():
            for landing in boxes:
                canvas.via("met2", "met3", landing)
        for i, (net, span) in enumerate(spans):
            for other, second in spans[i + 1:]:
                if net != other and overlap(span, second):
                    raise ValueError(f"stubs of {net} and {other} meet at x = {span.xmid}")
            if -TWIST - 700 < span.right and span.left < TWIST + 700 and any(u[0] == "twist" for u in self.rows):
                raise ValueError(f"a stub of {net} lands in the crossing")

        # the crossings: the first net on met3, its twin on met1 in the mirror image
        for number, unit in enumerate(self.rows):
            if unit[0] != "twist":
                continue
            low, high = ys[number][0], ys[number + 1][0]
            half = TRACK // 2
            canvas.rect("met3", Box(-TWIST - half, low, -TWIST + half, high + TRACK))
            canvas.rect("met3", Box(-TWIST - half, high, TWIST + half, high + TRACK))
            canvas.via("met2", "met3", Box(-TWIST - half, low, -TWIST + half, low + TRACK))
            canvas.via("met2", "met3", Box(TWIST - half, high, TWIST + half, high + TRACK))
            canvas.rect("met1", Box(TWIST - half, low, TWIST + half, high + TRACK))
            canvas.rect("met1", Box(-TWIST - half, high, TWIST + half, high + TRACK))
            canvas.via("met1", "met2", Box(TWIST - half, low, TWIST + half, low + TRACK))
            canvas.via("met1", "met2", Box(-TWIST - half, high, -TWIST + half, high + TRACK))
        return pieces


def cell_box(canvas):
    box = canvas.cell.bbox()
    return Box(box.left, box.bottom, box.right, box.top)


def riser_places(names, start):
    """Distance from the centre line of xota1's risers on the left, from the inside out, and the outer
    edge of the last. The supplies are wider."""
    places, x = {}, start
    for net in names:
        width = SUPPLY_RISER if net in ("vdda", "vss") else RISER
        x += width // 2
        places[net] = (x, width)
        x += width // 2 + RISER_PITCH - RISER
    return places, x - (RISER_PITCH - RISER)


def draw(layout):
    top = Canvas(layout, "biquad1")
    first, first_pins = ota.draw(layout, "ota")
    second, second_pins = ota.draw(layout, "ota_fast")
    row, row_pins = switches.draw(layout)
    array, array_pins = capacitors.draw(layout)
    first_box, second_box, row_box, array_box = (cell_box(canvas) for canvas in (first, second, row, array))

    # xota2 centred on x = 0 above the main channel, its bottom edge at y = 0
    stubs = []
    x2 = -second_box.left - second_box.width // 2
    top.place(second, x2, -second_box.bottom)
    labels = []
    for pin, boxes in second_pins.items():
        net = OTA_NETS["ota2"].get(pin, pin)
        for box in boxes:
            box = box.moved(x2, -second_box.bottom)
            if net == "cmc2":
                labels.append((net, top.rect("met3", Box(box.left, -CMC_STUB, box.right, box.top))))
            else:
                stubs.append((net, box, "above"))

    # xota1's pins down to a second channel on top of xota2, and from there down both sides on met3. vcm,
    # which xota1 has on its right only, comes down both sides like the rest.
    left_pins = sorted(((OTA_NETS["ota1"].get(pin, pin), box) for pin, boxes in first_pins.items()
                        for box in boxes if box.xmid < first_box.left + first_box.width // 2),
                       key=lambda item: -item[1].xmid)
    names = list(dict.fromkeys(net for net, _ in left_pins)) + ["vcm"]
    places, outer = riser_places(names, second_box.width // 2 + RISER_CLEARANCE)
    mid_stubs = []
    mid_bottom = second_box.height
    for net, (x, width) in places.items():
        for side, name in ((-1, net), (1, RIGHT_RISERS.get(net, net))):
            box = Box(side * x - width // 2, 0, side * x + width // 2, 1000)
            stubs.append((name, box, "above"))
            mid_stubs.append((name, Box(box.left, mid_bottom, box.right, mid_bottom + 1000), "below"))

    # the channel between the two OTAs, then xota1
    x1 = -first_box.left - first_box.width // 2
    probe = [(OTA_NETS["ota1"].get(pin, pin), box.moved(x1, 0), "above")
             for pin, boxes in first_pins.items() for box in boxes if pin != "cmc"]
    mid_route = Route(probe + mid_stubs, 0, None, shields=False)
    mid_height = len(mid_route.rows) * TRACK_PITCH + 2 * RAIL + 2 * GAP
    first_y = mid_bottom + mid_height - first_box.bottom
    above = []
    for pin, boxes in first_pins.items():
        net = OTA_NETS["ota1"].get(pin, pin)
        for box in boxes:
            box = box.moved(x1, first_y)
            if net == "cmc1":
                labels.append((net, top.rect("met3", Box(box.left, box.bottom - CMC_STUB, box.right, box.top))))
            else:
                above.append((net, box, "above"))
    top.place(first, x1, first_y)
    mid_route = Route(above + mid_stubs, mid_bottom, first_y + first_box.bottom, shields=False)
    mid_route.draw(top)
    for net, box, _ in mid_stubs:
        top.rect("met3", Box(box.left, 0, box.right, mid_bottom))

    # switch rows: side p on the left, side n its mirror image, moved out until no stubs clash
    array_x = -array_box.left - array_box.width // 2
    for shift in range(0, 40000, 200):
        xp = -(outer + ROW_CLEARANCE + shift) - row_box.right
        row_stubs = []
        for net, boxes in row_pins.items():
            for box in boxes:
                box = box.moved(xp, -row_box.bottom)
                row_stubs.append((net, box, "above"))
                row_stubs.append((switches.twin(net), mirrored(box), "above"))
        try:
            height = len(Route(stubs + row_stubs, -1, 0).rows) * TRACK_PITCH + 2 * RAIL + 2 * GAP
            array_y = -height - array_box.top
            below = [(net, box.moved(array_x, array_y), "below") for net, boxes in array_pins.items()
                     for box in boxes]
            route = Route(stubs + row_stubs + below, -height, 0)
            route.draw(Canvas(db.Layout(), "trial"))
            break
        except ValueError:
            continue
    else:
        raise ValueError("no place for the switch rows gives stubs that never clash")
    top.place(row, xp, -row_box.bottom)
    top.place(row, -xp, -row_box.bottom, mirror_x=True, rotate=2)
    top.place(array, array_x, array_y)
    pieces = route.draw(top)

    # every net labelled on its track, the ports as pins
    labelled = set()
    for net, box in pieces + labels:
        if net in labelled or (net == "vss" and box.height != RAIL):
            continue
        labelled.add(net)
        metal = "met3" if net.startswith("cmc") else "met2"
        top.label(metal, box, net, pin=net in PORTS)
    return top


def labelled_ota(path, name):
    """One OTA cell alone with its ports labelled, for the testbenches that extract it by itself."""
    layout = db.Layout()
    layout.dbu = 0.001
    amplifier, pins = ota.draw(layout, name)
    for net, boxes in pins.items():
        for box in boxes:
            amplifier.label("met3", box, net)
    layout.write(str(path))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/biquad1.gds")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw(layout)
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    for name in ("ota", "ota_fast"):
        labelled_ota(out.with_name(name + ".gds"), name)
    box = top.cell.bbox()
    print(f"{out}: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")


if __name__ == "__main__":
    main()
