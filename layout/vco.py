# The ring of the vco only (eight stages, their links and the tap buffers); the mirrors, band DAC, V-to-I, band reference filter and enable logic are not drawn yet, so ps, ns, en_b and en_on are pins for now.
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

layout = db.Layout()
layout.dbu = 0.001
LAYER = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "m1pin": (8, 2), "m1label": (8, 25),
}.items()}


def um(value):
    return int(round(value * 200)) * 5


def rect(cell, layer, x0, y0, x1, y1):
    cell.shapes(LAYER[layer]).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def via(cell, layer, x, y):
    rect(cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: (f"{value:g}u" if isinstance(value, float) else value)
                                                  for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"no PCell {name} {params}")
    return cell


def boxes(cell, layer):
    found = set()
    for shape in cell.shapes(LAYER[layer]).each():
        found.add((shape.bbox().left, shape.bbox().bottom, shape.bbox().right, shape.bbox().top))
    return sorted(found)


# mos with its own straps
# Every terminal leaves on a horizontal Metal2 strap across the device: even diffusion stripes on the s strap,
# odd ones on the d strap, and the gates on a poly bar above the active area.
def mos(cell, model, w, l, ng, x, y):
    device = pcell(model, w=float(w), l=float(l), ng=ng)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(um(x), um(y))))
    width = device.bbox_per_layer(LAYER["activ"]).width() * layout.dbu
    height = w / ng
    stripes = sorted({(b[0] + b[2]) / 2000 for b in boxes(device, "m1")})
    fingers = sorted({(b[0] + b[2]) / 2000 for b in boxes(device, "poly")})
    strap = min(2.0, max(0.26, 0.3 * height))
    centres = {"s": 0.25 * height, "d": 0.75 * height}
    for index, stripe in enumerate(stripes):
        centre = centres["s" if index % 2 == 0 else "d"]
        rect(cell, "m1", x + stripe - 0.145, y + centre - strap / 2, x + stripe + 0.145, y + centre + strap / 2)
        count = max(1, int((strap - 0.02 + 0.22) / 0.41))
        for row in range(count):
            via(cell, "via1", x + stripe, y + centre + (row - (count - 1) / 2) * 0.41)
    straps = {}
    for terminal, centre in centres.items():
        straps[terminal] = (y + centre - strap / 2, y + centre + strap / 2)
        rect(cell, "m2", x, straps[terminal][0], x + width, straps[terminal][1])

    # gate bar
    top = y + height
    rect(cell, "poly", x + fingers[0] - 0.15, top + 0.18, x + fingers[-1] + 0.15, top + 0.48)
    rect(cell, "m1", x, top + 0.2, x + width, top + 0.46)
    for finger in fingers:
        rect(cell, "cont", x + finger - 0.08, top + 0.25, x + finger + 0.08, top + 0.41)
        via(cell, "via1", x + finger, top + 0.33)
    straps["g"] = (top + 0.18, top + 0.48)
    rect(cell, "m2", x, top + 0.18, x + width, top + 0.48)
    return {"x0": x, "x1": x + width, "y0": y, "y1": y + height, "straps": straps}


# ring stage
TRACKS = ["in_a", "tap_q", "ph_q", "low", "q",
          "vp", "vt", "vdd", "ps", "ns", "vss", "vb", "vn",
          "qb", "high", "ph_qb", "tap_qb", "in_b"]
TRACK_PITCH = 0.6
BAND = 9.0
TRACK_X = {net: BAND + 0.3 + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
BAND_END = BAND + len(TRACKS) * TRACK_PITCH
STAGE_PITCH = 28.0
STAGE_CENTRE = (BAND + BAND_END) / 2

# rows from the bottom: (placement, model, w, l, ng, nets as d g s, nets of the mirrored device)
NMOS_ROWS = [
    ("full", "nmos", 96, 0.13, 16, ("vb", "high", "vss")),
    ("full", "nmos", 162, 0.7, 18, ("vn", "ns", "vb")),
    ("full", "nmos", 162, 0.7, 18, ("vn", "ns", "vb")),
    ("pair", "nmos", 24, 0.13, 6, ("q", "in_a", "vn"), ("qb", "in_b", "vn")),
    ("left", "nmos", 6, 0.13, 2, ("q", "qb", "vn")),
    ("right", "nmos", 6, 0.13, 2, ("qb", "q", "vn")),
    ("pair", "nmos", 4, 0.13, 1, ("q", "low", "vss"), ("qb", "vss", "vss")),
    ("pair", "nmos", 16, 0.13, 4, ("tap_q", "q", "vss"), ("tap_qb", "qb", "vss")),
    ("pair", "nmos", 8, 0.13, 2, ("ph_q", "tap_q", "vss"), ("ph_qb", "tap_qb", "vss")),
]
PMOS_ROWS = [
    ("pair", "pmos", 16, 0.13, 4, ("ph_q", "tap_q", "vdd"), ("ph_qb", "tap_qb", "vdd")),
    ("pair", "pmos", 32, 0.13, 8, ("tap_q", "q", "vdd"), ("tap_qb", "qb", "vdd")),
    ("pair", "pmos", 8, 0.13, 1, ("q", "vdd", "vdd"), ("qb", "high", "vdd")),
    ("right", "pmos", 12, 0.13, 4, ("qb", "q", "vp")),
    ("left", "pmos", 12, 0.13, 4, ("q", "qb", "vp")),
    ("pair", "pmos", 48, 0.13, 12, ("q", "in_a", "vp"), ("qb", "in_b", "vp")),
    ("full", "pmos", 216, 0.5, 18, ("vp", "ps", "vt")),
    ("full", "pmos", 216, 0.5, 18, ("vp", "ps", "vt")),
    ("full", "pmos", 192, 0.13, 32, ("vt", "low", "vdd")),
]


def connect(cell, device, nets, reach):
    for terminal, net in zip("dgs", nets):
        y0, y1 = device["straps"][terminal]
        x = TRACK_X[net]
        if x > device["x1"]:
            rect(cell, "m2", device["x1"], y0, x + 0.15, y1)
        elif x < device["x0"]:
            rect(cell, "m2", x - 0.15, y0, device["x0"], y1)
        via(cell, "via2", x, (y0 + y1) / 2)
        low, high = reach.get(net, ((y0 + y1) / 2,) * 2)
        reach[net] = (min(low, y0), max(high, y1))


def rows(cell, specs, y, reach):
    for spec in specs:
        placement, model, w, l, ng = spec[:5]
        height = w / ng
        if placement == "full":
            width = ng * (l + 0.38) + 0.3
            device = mos(cell, model, w, l, ng, round(STAGE_CENTRE - width / 2, 2), y)
            connect(cell, device, spec[5], reach)
        if placement in ("pair", "left"):
            width = ng * (l + 0.38) + 0.3
            device = mos(cell, model, w, l, ng, BAND - 0.6 - width, y)
            connect(cell, device, spec[5], reach)
        if placement in ("pair", "right"):
            device = mos(cell, model, w, l, ng, BAND_END + 0.6, y)
            connect(cell, device, spec[-1], reach)
        y += height + 1.0 + 0.48 + 0.18
    return y


def stage_cell():
    cell = layout.create_cell("ring_stage")
    reach = {}

    # nmos half and its substrate ties
    nmos_bottom = 2.0
    nmos_top = rows(cell, NMOS_ROWS, nmos_bottom + 0.5, reach) - 0.5
    tie = pcell("ptap1", w=1.0, l=round(nmos_top - nmos_bottom, 2))
    cell.insert(db.CellInstArray(tie.cell_index(), db.Trans(0, um(nmos_bottom))))

    # pmos half in one well with its ties
    pmos_bottom = nmos_top + 5.0
    pmos_top = rows(cell, PMOS_ROWS, pmos_bottom + 0.5, reach) - 0.5
    tie = pcell("ntap1", w=1.0, l=round(pmos_top - pmos_bottom, 2))
    cell.insert(db.CellInstArray(tie.cell_index(), db.Trans(0, um(pmos_bottom))))
    rect(cell, "psd", 1.6, pmos_bottom, STAGE_PITCH - 0.6, pmos_top)

    # ties to the supply tracks
    for net, y, end in (("vss", nmos_top + 1.0, nmos_top - 0.5), ("vdd", pmos_bottom - 1.5, pmos_bottom + 0.5)):
        rect(cell, "m1", 0.08, min(end, y - 0.25), 0.92, max(end, y + 0.25))
        via(cell, "via1", 0.5, y)
        rect(cell, "m2", 0.2, y - 0.25, TRACK_X[net] + 0.15, y + 0.25)
        via(cell, "via2", TRACK_X[net], y)
        low, high = reach[net]
        reach[net] = (min(low, y - 0.25), max(high, y + 0.25))
    return cell, nmos_bottom, nmos_top, pmos_bottom, pmos_top, reach


# ties past the last stage, joined to its supply tracks
def closing_ties(cell, x):
    for model, bottom, height in (("ptap1", nmos_bottom, nmos_top - nmos_bottom),
                                  ("ntap1", pmos_bottom, pmos_top - pmos_bottom)):
        tie = pcell(model, w=1.0, l=round(height, 2))
        cell.insert(db.CellInstArray(tie.cell_index(), db.Trans(um(x), um(bottom))))
    for net, y, end in (("vss", nmos_top + 1.0, nmos_top - 0.5), ("vdd", pmos_bottom - 1.5, pmos_bottom + 0.5)):
        rect(cell, "m1", x + 0.08, min(end, y - 0.25), x + 0.92, max(end, y + 0.25))
        via(cell, "via1", x + 0.5, y)
        rect(cell, "m2", x - STAGE_PITCH + TRACK_X[net] - 0.15, y - 0.25, x + 0.8, y + 0.25)


def stack(cell, x, y, metal):
    for level in range(1, metal):
        via(cell, f"via{level}", x, y)
        rect(cell, f"m{level + 1}", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    rect(cell, "m1", x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def pin(cell, name, x, y, metal):
    stack(cell, x, y, metal)
    rect(cell, "m1pin", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    cell.shapes(LAYER["m1label"]).insert(db.Text(name, db.Trans(um(x), um(y))))


stage, nmos_bottom, nmos_top, pmos_bottom, pmos_top, reach = stage_cell()
top = layout.create_cell("vco")
ORDER = [0, 7, 1, 6, 2, 5, 3, 4]
STAGE_X = {k: ORDER.index(k) * STAGE_PITCH for k in range(8)}
for k in range(8):
    top.insert(db.CellInstArray(stage.cell_index(), db.Trans(um(STAGE_X[k]), 0)))
closing_ties(top, 8 * STAGE_PITCH)
rect(top, "nwell", -0.5, pmos_bottom - 0.5, 8 * STAGE_PITCH + 1.5, pmos_top + 0.5)

# channel above the ring: supplies and controls, then each link as a pair
# Every link line has the length of the longest, and every riser runs to the channel's top, so each q and qb
# carries the same wire whether its link spans one pitch or two.
lines = [("vdd", 1.0), ("vss", 1.0), ("ps", 0.5), ("ns", 0.5), ("en_b", 0.3), ("en_on", 0.3)]
links = []
for k in range(8):
    after = (k + 1) % 8
    cross = k == 7
    links.append((f"link{k}a", k, "q" if cross else "qb", after, "in_a"))
    links.append((f"link{k}b", k, "qb" if cross else "q", after, "in_b"))
lines += [(name, 0.3) for name, *_ in links]
LINE_Y = {}
y = pmos_top + 2.0
for name, width in lines:
    LINE_Y[name] = (y, y + width)
    y += width + 0.4
channel_top = y

# stage tracks, risers and tap wires
ph_bottom = nmos_bottom - 2.0
for net, (low, high) in reach.items():
    if net in ("q", "qb", "in_a", "in_b"):
        high = channel_top
    if net in ("vdd", "vss", "ps", "ns"):
        high = LINE_Y[net][1]
    if net in ("low", "high"):
        high = LINE_Y["en_on"][1]
    if net in ("ph_q", "ph_qb"):
        low = ph_bottom - 0.3
    rect(stage, "m3", TRACK_X[net] - 0.1, low, TRACK_X[net] + 0.1, high)

left = -3.0
span = max(abs(STAGE_X[after] + TRACK_X[sink] - STAGE_X[k] - TRACK_X[source]) for _, k, source, after, sink in links)
for name, k, source, after, sink in links:
    ends = [STAGE_X[k] + TRACK_X[source], STAGE_X[after] + TRACK_X[sink]]
    y0, y1 = LINE_Y[name]
    rect(top, "m4", min(ends) - 0.15, y0, min(ends) + span + 0.15, y1)
    for x in ends:
        via(top, "via3", x, (y0 + y1) / 2)

for index, (name, _) in enumerate(lines[:6]):
    y0, y1 = LINE_Y[name]
    x = left + 1.0 * (index % 2)
    rect(top, "m4", x - 0.3, y0, 8 * STAGE_PITCH, y1)
    pin(top, name, x, (y0 + y1) / 2, 4)
for k in range(8):
    for net in ("vdd", "vss", "ps", "ns"):
        via(top, "via3", STAGE_X[k] + TRACK_X[net], sum(LINE_Y[net]) / 2)
    via(top, "via3", STAGE_X[k] + TRACK_X["low"], sum(LINE_Y["en_b" if k == 0 else "vss"]) / 2)
    via(top, "via3", STAGE_X[k] + TRACK_X["high"], sum(LINE_Y["en_on" if k == 0 else "vdd"]) / 2)
    pin(top, f"ph{k}", STAGE_X[k] + TRACK_X["ph_q"], ph_bottom, 3)
    pin(top, f"ph{k + 8}", STAGE_X[k] + TRACK_X["ph_qb"], ph_bottom, 3)

os.makedirs(os.path.dirname(sys.argv[1]), exist_ok=True)
layout.write(sys.argv[1])
