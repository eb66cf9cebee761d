"""biquad1's transmission gates of side p in one row: NMOS below, PMOS above in one well. Side n is the same
cell placed mirrored, with every net taken to its twin."""

from devices import Box, Canvas, mos, tap_ring

# name, a, b, on, onb, NMOS width in um (the PMOS is 3.6 times as wide), as in bqcore with biquad1's sizes,
# outer end of the row first. The two that cross to side n's nets (outn, v1n) sit at the inner end, next to
# the centre line, so that their crossings stay short.
SWITCHES = [
    ("xt12cp", "t12p", "vcm", "p2a", "p2ab", 8), ("xt12gp", "t12p", "g1p", "p1a", "p1ab", 8),
    ("xs1p", "b1p", "inn", "p2", "p2b", 4), ("xr1p", "b1p", "vcm", "p1", "p1b", 4),
    ("xr2p", "b2p", "vcm", "p1", "p1b", 4), ("xq1p", "g1p", "v1p", "rst", "rstb", 2),
    ("xt34cp", "t34p", "vcm", "p1a", "p1ab", 20), ("xt34gp", "t34p", "g2p", "p2a", "p2ab", 20),
    ("xr3p", "b3p", "vcm", "p1", "p1b", 10), ("xr4p", "b4p", "vcm", "p1", "p1b", 8),
    ("xs4p", "b4p", "outp", "p2", "p2b", 8), ("xq2p", "g2p", "outp", "rst", "rstb", 2),
    ("xs3p", "b3p", "v1n", "p2", "p2b", 10), ("xs2p", "b2p", "outn", "p2", "p2b", 4),
]

COMMON = {"vcm", "p1", "p1b", "p1a", "p1ab", "p2", "p2b", "p2a", "p2ab", "rst", "rstb", "vss", "vdda"}


def twin(net):
    """The net of side n that mirrors a net of side p, and the other way round."""
    if net in COMMON:
        return net
    return net[:-1] + {"p": "n", "n": "p"}[net[-1]]


# Every gate is cut in fingers of 2 um (NMOS) and 7.2 um (PMOS), so both devices of a gate have wn/2 fingers.
NMOS_FINGER = 2000
PMOS_FINGER = 7200
PITCH = 1200            # between the vertical met2 lines, and between pins
PIN_HEIGHT = 1000
WIRE = 400
STRAP = 400


def vertical(canvas, x, bottom, top):
    return canvas.rect("met2", Box(x - WIRE // 2, bottom, x + WIRE // 2, top))


def tap(canvas, x, strap):
    """via1 from a met1 strap to the vertical at x."""
    canvas.via("met1", "met2", Box(x - WIRE // 2, strap.ymid - STRAP // 2, x + WIRE // 2, strap.ymid + STRAP // 2))


def draw(layout, switches=None):
    canvas = Canvas(layout, "biquad1_switches")
    pins = {}

    def pin(net, x, width=WIRE):
        box = canvas.rect("met3", Box(x - width // 2, 0, x + width // 2, PIN_HEIGHT))
        canvas.via("met2", "met3", Box(box.left, 100, box.right, PIN_HEIGHT - 100))
        pins.setdefault(net, []).append(box)

    # devices, column by column
    n_y = 5500
    p_y = 13000
    x0 = 4500
    columns = []
    for name, a, b, on, onb, wn in switches or SWITCHES:
        fingers = wn // 2
        n = mos(canvas, x0, n_y, "nfet_lvt", NMOS_FINGER, 150, fingers, gate_side="bottom", strap=STRAP,
                pad="right")
        p = mos(canvas, x0, p_y, "pfet_lvt", PMOS_FINGER, 350, fingers, gate_side="top", strap=STRAP, pad="right")
        zone = max(p["diff"].width, n["diff"].width, 2 * PITCH)
        x_a, x_b = x0 + 400, x0 + 400 + PITCH
        x_on = x0 + zone + 900
        x_onb = x_on + PITCH
        for strap in (n["drain"], n["source"], p["drain"], p["source"]):
            canvas.rect("met1", Box(x0, strap.bottom, x0 + zone, strap.top))
        canvas.rect("met1", Box(n["gate_pad"].left, n["gate_pad"].bottom, x_on + WIRE // 2, n["gate_pad"].top))
        canvas.rect("met1", Box(p["gate_pad"].left, p["gate_pad"].bottom, x_onb + WIRE // 2, p["gate_pad"].top))

        vertical(canvas, x_a, 0, p["drain"].top)
        tap(canvas, x_a, n["drain"])
        tap(canvas, x_a, p["drain"])
        vertical(canvas, x_b, 0, p["source"].top)
        tap(canvas, x_b, n["source"])
        tap(canvas, x_b, p["source"])
        vertical(canvas, x_on, 0, n["gate_pad"].top)
        tap(canvas, x_on, n["gate_pad"])
        vertical(canvas, x_onb, 0, p["gate_pad"].top)
        tap(canvas, x_onb, p["gate_pad"])
        for net, x in ((a, x_a), (b, x_b), (on, x_on), (onb, x_onb)):
            pin(net, x)
        columns.append((n, p))
        x0 = x_onb + 400 + 800

    # substrate ring round the NMOS row, well ring round the PMOS row
    n_box = columns[0][0]["box"]
    p_box = columns[0][1]["box"]
    for n, p in columns:
        n_box = n_box.joined(n["box"])
        p_box = p_box.joined(p["box"])
    right = x0
    ptap = tap_ring(canvas, Box(3000, n_box.bottom - 600, right, n_box.top + 600), "ptap")
    ntap = tap_ring(canvas, Box(3000, p_box.bottom - 600, right, p_box.top + 600), "ntap")
    well = canvas.rect("nwell", ntap.grown(400))

    # rails down to their pins
    vss_x, vdda_x = ptap.left + 1000, 2000
    canvas.rect("met3", Box(vss_x - 600, 0, vss_x + 600, ptap.bottom + 340))
    canvas.via("met1", "met3", Box(vss_x - 600, ptap.bottom, vss_x + 600, ptap.bottom + 340))
    pins["vss"] = [Box(vss_x - 600, 0, vss_x + 600, PIN_HEIGHT)]
    vertical(canvas, vdda_x, 0, ntap.bottom + 340)
    canvas.via("met1", "met2", Box(vdda_x - WIRE // 2, ntap.bottom, vdda_x + WIRE // 2, ntap.bottom + 340))
    canvas.rect("met1", Box(vdda_x - 300, ntap.bottom, ntap.left + 340, ntap.bottom + 340))
    pin("vdda", vdda_x)
    return canvas, pins
