import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401 (registers SG13_dev)

layout = db.Layout()
layout.dbu = 0.001
LAYER = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0), "m1pin": (8, 2), "m1label": (8, 25),
}.items()}


def um(value):
    return int(round(value * 200)) * 5


def rect(cell, layer, x0, y0, x1, y1):
    cell.shapes(LAYER[layer]).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def via(cell, layer, x, y):
    rect(cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# arrays of more than three by three need the wider spacing
def vias(cell, layer, x0, y0, x1, y1):
    for space in (0.22, 0.29):
        pitch = 0.19 + space
        columns = max(1, int((x1 - x0 - 0.1 + space) / pitch))
        rows = max(1, int((y1 - y0 - 0.1 + space) / pitch))
        if min(columns, rows) <= 3:
            break
    for column in range(columns):
        for row in range(rows):
            via(cell, layer, (x0 + x1) / 2 + (column - (columns - 1) / 2) * pitch,
                (y0 + y1) / 2 + (row - (rows - 1) / 2) * pitch)


def lay_tracks(start, nets, wide):
    tracks, widths = {}, {}
    for net in nets:
        widths[net] = 0.5 if net in wide else 0.2
        tracks[net] = round(start + widths[net] / 2, 3)
        start += widths[net] + 0.4
    return tracks, widths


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
    strap = 0.26 if height < 1.5 else min(2.0, 0.3 * height)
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
# The nets that both halves of a pair row use have a track on each side, so the q and qb devices cross
# the same tracks on their way out.
TRACKS = ["in_a", "tap_q", "ph_q", "low", "q", "vp_l", "vn_l", "vdd_l", "vss_l",
          "vt", "ps", "ns", "vb",
          "vss_r", "vdd_r", "vn_r", "vp_r", "qb", "high", "ph_qb", "tap_qb", "in_b"]
SIDED = ("vp", "vn", "vdd", "vss")
SUPPLY = ("vp_l", "vn_l", "vdd_l", "vss_l", "vt", "vb", "vss_r", "vdd_r", "vn_r", "vp_r")
BAND = 9.0
TRACK_X, TRACK_WIDTH = lay_tracks(BAND + 0.2, TRACKS, SUPPLY)
BAND_END = TRACK_X[TRACKS[-1]] + 0.3
STAGE_PITCH = 33.0
STAGE_CENTRE = (BAND + BAND_END) / 2

# rows from the bottom: (placement, model, w, l, ng, nets as d g s, nets of the mirrored device)
NMOS_ROWS = [
    ("full", "nmos", 96, 0.13, 16, ("vb", "high", "vss")),
    ("full", "nmos", 162, 0.7, 18, ("vn", "ns", "vb")),
    ("full", "nmos", 162, 0.7, 18, ("vn", "ns", "vb")),
    ("pair", "nmos", 8, 0.13, 2, ("ph_q", "tap_q", "vss"), ("ph_qb", "tap_qb", "vss")),
    ("pair", "nmos", 16, 0.13, 4, ("tap_q", "q", "vss"), ("tap_qb", "qb", "vss")),
    ("pair", "nmos", 4, 0.13, 1, ("q", "low", "vss"), ("qb", "vss", "vss")),
    ("right", "nmos", 6, 0.13, 2, ("qb", "q", "vn")),
    ("left", "nmos", 6, 0.13, 2, ("q", "qb", "vn")),
    ("pair", "nmos", 24, 0.13, 6, ("q", "in_a", "vn"), ("qb", "in_b", "vn")),
]
PMOS_ROWS = [
    ("pair", "pmos", 48, 0.13, 12, ("q", "in_a", "vp"), ("qb", "in_b", "vp")),
    ("left", "pmos", 12, 0.13, 4, ("q", "qb", "vp")),
    ("right", "pmos", 12, 0.13, 4, ("qb", "q", "vp")),
    ("pair", "pmos", 8, 0.13, 1, ("q", "vdd", "vdd"), ("qb", "high", "vdd")),
    ("pair", "pmos", 32, 0.13, 8, ("tap_q", "q", "vdd"), ("tap_qb", "qb", "vdd")),
    ("pair", "pmos", 16, 0.13, 4, ("ph_q", "tap_q", "vdd"), ("ph_qb", "tap_qb", "vdd")),
    ("full", "pmos", 216, 0.5, 18, ("vp", "ps", "vt")),
    ("full", "pmos", 216, 0.5, 18, ("vp", "ps", "vt")),
    ("full", "pmos", 192, 0.13, 32, ("vt", "low", "vdd")),
]
LINK_PITCH = 1.0
LINK_GAP = 6.0 + (8 * 3 + 1) * LINK_PITCH


def connect(cell, device, nets, reach, tracks=TRACK_X, sides=("",)):
    for terminal, net in zip("dgs", nets):
        y0, y1 = device["straps"][terminal]
        for name in ([net + side for side in sides] if net in SIDED and sides != ("",) else [net]):
            x = tracks[name]
            if x > device["x1"]:
                rect(cell, "m2", device["x1"], y0, x + 0.15, y1)
            elif x < device["x0"]:
                rect(cell, "m2", x - 0.15, y0, device["x0"], y1)
            vias(cell, "via2", x - 0.1, y0, x + 0.1, y1)
            low, high = reach.get(name, ((y0 + y1) / 2,) * 2)
            reach[name] = (min(low, y0 - 0.1), max(high, y1 + 0.1))


def rows(cell, specs, y, reach):
    for spec in specs:
        placement, model, w, l, ng = spec[:5]
        height = w / ng
        if placement == "full":
            width = ng * (l + 0.38) + 0.3
            device = mos(cell, model, w, l, ng, round(STAGE_CENTRE - width / 2, 2), y)
            connect(cell, device, spec[5], reach, sides=("_l", "_r"))
        if placement in ("pair", "left"):
            width = ng * (l + 0.38) + 0.3
            device = mos(cell, model, w, l, ng, BAND - 0.6 - width, y)
            connect(cell, device, spec[5], reach, sides=("_l",))
        if placement in ("pair", "right"):
            device = mos(cell, model, w, l, ng, BAND_END + 0.6, y)
            connect(cell, device, spec[-1], reach, sides=("_r",))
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
    pmos_bottom = nmos_top + LINK_GAP
    pmos_top = rows(cell, PMOS_ROWS, pmos_bottom + 0.5, reach) - 0.5
    tie = pcell("ntap1", w=1.0, l=round(pmos_top - pmos_bottom, 2))
    cell.insert(db.CellInstArray(tie.cell_index(), db.Trans(0, um(pmos_bottom))))
    rect(cell, "psd", 1.6, pmos_bottom, STAGE_PITCH - 0.6, pmos_top)

    # ties to the supply tracks
    for net, y, end in (("vss", nmos_top + 1.0, nmos_top - 0.5), ("vdd", pmos_bottom - 1.5, pmos_bottom + 0.5)):
        rect(cell, "m1", 0.08, min(end, y - 0.25), 0.92, max(end, y + 0.25))
        via(cell, "via1", 0.5, y)
        rect(cell, "m2", 0.2, y - 0.25, TRACK_X[net + "_l"] + 0.15, y + 0.25)
        via(cell, "via2", TRACK_X[net + "_l"], y)
        low, high = reach[net + "_l"]
        reach[net + "_l"] = (min(low, y - 0.25), max(high, y + 0.25))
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
        rect(cell, "m2", x - STAGE_PITCH + TRACK_X[net + "_r"] - 0.15, y - 0.25, x + 0.8, y + 0.25)


def pin(cell, name, x, y, metal, size=0.6):
    x0, y0, x1, y1 = x - size / 2, y - size / 2, x + size / 2, y + size / 2
    for level in range(1, metal):
        vias(cell, f"via{level}", x0, y0, x1, y1)
        rect(cell, f"m{level + 1}", x0, y0, x1, y1)
    rect(cell, "m1", x0, y0, x1, y1)
    rect(cell, "m1pin", x0, y0, x1, y1)
    cell.shapes(LAYER["m1label"]).insert(db.Text(name, db.Trans(um(x), um(y))))


stage, nmos_bottom, nmos_top, pmos_bottom, pmos_top, reach = stage_cell()
top = layout.create_cell("vco")
ORDER = [0, 7, 1, 6, 2, 5, 3, 4]
STAGE_X = {k: ORDER.index(k) * STAGE_PITCH for k in range(8)}
for k in range(8):
    top.insert(db.CellInstArray(stage.cell_index(), db.Trans(um(STAGE_X[k]), 0)))
closing_ties(top, 8 * STAGE_PITCH)
rect(top, "nwell", -0.5, pmos_bottom - 0.5, 8 * STAGE_PITCH + 1.5, pmos_top + 0.5)

# links as pairs in the gap between the halves, supplies and controls above the ring
# Every link line has the length of the longest, so each q and qb carries the same wire whether its link
# spans one pitch or two.
links = []
for k in range(8):
    after = (k + 1) % 8
    cross = k == 7
    links.append((f"link{k}a", k, "q" if cross else "qb", after, "in_a"))
    links.append((f"link{k}b", k, "qb" if cross else "q", after, "in_b"))
# A grounded line between pairs keeps each link's neighbours the same, however far the next pair runs.
LINE_Y = {}
gap_lines = []
for pair in range(8):
    gap_lines += [f"shield{pair}", links[2 * pair][0], links[2 * pair + 1][0]]
gap_lines.append("shield8")
for index, name in enumerate(gap_lines):
    y = nmos_top + 3.0 + index * LINK_PITCH
    LINE_Y[name] = (y, y + 0.3)
lines = [("vdd", 3.0), ("vss", 3.0), ("ps", 0.5), ("ns", 0.5), ("en_b", 0.3), ("en_on", 0.3)]
y = pmos_top + 2.0
for name, width in lines:
    LINE_Y[name] = (y, y + width)
    y += width + 0.4
channel_top = y

# stage tracks and tap wires, with low and high drawn alike
ph_bottom = nmos_bottom - 2.0
reach["low"] = reach["high"] = (min(reach["low"][0], reach["high"][0]), max(reach["low"][1], reach["high"][1]))
RISERS = {"vdd_l": "vdd", "vdd_r": "vdd", "vss_l": "vss", "vss_r": "vss", "ps": "ps", "ns": "ns"}
for net, (low, high) in reach.items():
    if net in RISERS:
        high = LINE_Y[RISERS[net]][1] + 0.1
    if net in ("low", "high"):
        high = LINE_Y["en_on"][1]
    if net in ("ph_q", "ph_qb"):
        low = ph_bottom - 0.3
    rect(stage, "m3", TRACK_X[net] - TRACK_WIDTH[net] / 2, low, TRACK_X[net] + TRACK_WIDTH[net] / 2, high)

span = max(abs(STAGE_X[after] + TRACK_X[sink] - STAGE_X[k] - TRACK_X[source]) for _, k, source, after, sink in links)
for name, k, source, after, sink in links:
    ends = [STAGE_X[k] + TRACK_X[source], STAGE_X[after] + TRACK_X[sink]]
    y0, y1 = LINE_Y[name]
    start = min(ends) if min(ends) + span < 8 * STAGE_PITCH else max(ends) - span
    rect(top, "m4", start - 0.15, y0, start + span + 0.15, y1)
    for x in ends:
        via(top, "via3", x, (y0 + y1) / 2)
for pair in range(9):
    y0, y1 = LINE_Y[f"shield{pair}"]
    rect(top, "m4", 0.0, y0, 8 * STAGE_PITCH + 1.0, y1)
    for k in range(8):
        for net in ("vss_l", "vss_r"):
            via(top, "via3", STAGE_X[k] + TRACK_X[net], (y0 + y1) / 2)

# TopMetal1 rails across the ring
# On the Metal4 supply lines alone the far stages sat 31 mV below the near ones at 18 mA, which moves the
# starving currents apart, so each stage's supply tracks also meet a wide TopMetal1 rail.
RAILS = {"vdd": ((pmos_bottom + pmos_top) / 2, -6.0), "vss": ((nmos_bottom + nmos_top) / 2, -11.0)}
rail_via = pcell("via_stack", b_layer="Metal4", t_layer="TopMetal1", vn_columns=4, vn_rows=4)
for net, (y, feed) in RAILS.items():
    rect(top, "tm1", feed - 1.5, y - 10.0, 8 * STAGE_PITCH + 1.0, y + 10.0)
    rect(top, "tm1", feed - 1.5, y, feed + 1.5, sum(LINE_Y[net]) / 2 + 1.5)
    for offset in (-0.9, 0.9):
        top.insert(db.CellInstArray(rail_via.cell_index(), db.Trans(um(feed), um(sum(LINE_Y[net]) / 2 + offset))))
    for k in range(8):
        for track, step in ((net + "_l", -4.0), (net + "_r", 4.0)):
            x = STAGE_X[k] + TRACK_X[track]
            rect(top, "m4", min(x, x + step) - 0.8, y - 1.5, max(x, x + step) + 0.8, y + 1.5)
            vias(top, "via3", x - 0.25, y - 1.5, x + 0.25, y + 1.5)
            for offset in (-0.9, 0.9):
                top.insert(db.CellInstArray(rail_via.cell_index(), db.Trans(um(x + step), um(y + offset))))

# supplies and controls, joined to the bus above
for index, (name, _) in enumerate(lines[:6]):
    y0, y1 = LINE_Y[name]
    rect(top, "m4", -12.5, y0, 8 * STAGE_PITCH, y1)
    if name in ("vdd", "vss"):
        pin(top, name, -2.7, (y0 + y1) / 2, 4, size=3.0)
for k in range(8):
    for net, line in RISERS.items():
        vias(top, "via3", STAGE_X[k] + TRACK_X[net] - 0.1, LINE_Y[line][0], STAGE_X[k] + TRACK_X[net] + 0.1, LINE_Y[line][1])
    via(top, "via3", STAGE_X[k] + TRACK_X["low"], sum(LINE_Y["en_b" if k == 0 else "vss"]) / 2)
    via(top, "via3", STAGE_X[k] + TRACK_X["high"], sum(LINE_Y["en_on" if k == 0 else "vdd"]) / 2)
    pin(top, f"ph{k}", STAGE_X[k] + TRACK_X["ph_q"], ph_bottom, 3)
    pin(top, f"ph{k + 8}", STAGE_X[k] + TRACK_X["ph_qb"], ph_bottom, 3)


def strips(cell, model, xs, top, tie_y, tie_x):
    for x in xs:
        tie = pcell(model, w=1.0, l=round(top, 2))
        cell.insert(db.CellInstArray(tie.cell_index(), db.Trans(um(x), 0)))
        rect(cell, "m1", x + 0.08, tie_y - 0.25, x + 0.92, 0.5)
        via(cell, "via1", x + 0.5, tie_y)
    rect(cell, "m2", min(xs) + 0.2, tie_y - 0.25, max(max(xs) + 0.8, tie_x + 0.15), tie_y + 0.25)
    via(cell, "via2", tie_x, tie_y)


# one device a row beside a band of tracks, ties on both sides
def column(name, model, devices, tie, first=()):
    cell = layout.create_cell(name)
    edge = 2.0 + max(ng * (l + 0.38) + 0.3 for _, w, l, ng, _ in devices) + 0.8
    band = edge + 1.8
    nets = list(first)
    for *_, terminals in devices:
        nets += [net for net in terminals if net not in nets]
    tracks, widths = lay_tracks(band + 0.2, nets, (tie, "ps", "ns"))
    reach = {}
    y = 1.0
    for _, w, l, ng, terminals in devices:
        device = mos(cell, model, w, l, ng, 2.0, y + 0.5)
        connect(cell, device, terminals, reach, tracks)
        y += w / ng + 1.66
    top = y - 0.5
    strips(cell, "ntap1" if model == "pmos" else "ptap1", [0.0, edge], top, -1.0, tracks[tie])
    reach[tie] = (-1.25, reach[tie][1])
    if model == "pmos":
        rect(cell, "nwell", -0.5, -0.5, edge + 1.5, top + 0.5)
        rect(cell, "psd", 1.6, 0.5, edge - 0.6, top - 0.5)
    return cell, tracks, reach, widths


# unit arrays, a channel of net lines above each row
def array(name, w, l, ng, pattern, groups, gate, tie="vss"):
    cell = layout.create_cell(name)
    unit = ng * (l + 0.38) + 0.3
    height = w / ng
    nets = [gate]
    for group in groups.values():
        nets += [net for net in group if net not in nets]
    nets += [] if tie in nets else [tie]
    ties = [0.0]
    x = 2.0
    places = []
    for entry in pattern[0]:
        if entry == "|":
            ties.append(x)
            x += 1.8
        else:
            places.append(x)
            x += unit + 0.8
    row_end = x - 0.8
    ties.append(row_end + 0.8)
    gate_x = row_end + 2.6
    band = row_end + 3.4
    tracks, widths = lay_tracks(band + 0.2, nets, (tie, "ps"))
    reach = {}

    y = 1.0
    for row in pattern:
        units = [entry for entry in row if entry != "|"]
        top = y + 0.5 + height + 0.48
        lines = {net: top + 0.6 + index * 0.6 for index, net in enumerate(nets)}
        for place, group in zip(places, units):
            device = mos(cell, "nmos", w, l, ng, place, y + 0.5)
            for terminal, net, stub in (("d", groups[group][0], place + 0.3), ("s", groups[group][1], place + unit - 0.3)):
                y0, y1 = device["straps"][terminal]
                via(cell, "via2", stub, (y0 + y1) / 2)
                rect(cell, "m3", stub - 0.1, y0, stub + 0.1, lines[net] + 0.3)
                via(cell, "via3", stub, lines[net] + 0.15)
        y0, y1 = device["straps"]["g"]
        rect(cell, "m2", places[0], y0, gate_x + 0.15, y1)
        via(cell, "via2", gate_x, (y0 + y1) / 2)
        rect(cell, "m3", gate_x - 0.1, y0, gate_x + 0.1, lines[gate] + 0.3)
        via(cell, "via3", gate_x, lines[gate] + 0.15)
        for net, line in lines.items():
            rect(cell, "m4", 1.5, line, tracks[net] + 0.15, line + 0.3)
            via(cell, "via3", tracks[net], line + 0.15)
            low, high = reach.get(net, (line, line))
            reach[net] = (min(low, line), max(high, line + 0.3))
        y = top + 0.6 + len(nets) * 0.6 + 0.4
    strips(cell, "ptap1", ties, y - 1.0, -1.0, tracks[tie])
    reach[tie] = (-1.25, reach[tie][1])
    return cell, tracks, reach, widths


# rppd in straight pieces joined in series at alternate ends
# The kit's rppd PCell fails to draw with bends (b above 0), so long resistors are straight pieces in series,
# which LVS merges.
def resistors(name, specs):
    cell = layout.create_cell(name)
    tracks, reach = {}, {}
    x = 1.0
    for label, w, pieces, ends in specs:
        length = pieces[1]
        heads = []
        for index in range(pieces[0]):
            body = pcell("rppd", w=float(w), l=float(length))
            cell.insert(db.CellInstArray(body.cell_index(), db.Trans(um(x), 0)))
            heads.append(x)
            x += w + 1.0
        for index in range(pieces[0] - 1):
            y = length + 0.13 if index % 2 == 0 else -0.43
            rect(cell, "m1", heads[index] + 0.02, y, heads[index + 1] + w - 0.02, y + 0.3)
        margin = min(w / 2, 0.2)
        offsets = (margin, w - margin) if pieces[0] == 1 else (w / 2, w / 2)
        last_y = length + 0.28 if pieces[0] % 2 == 1 else -0.28
        for net, head, y, offset in zip(ends, (heads[0], heads[-1]), (-0.28, last_y), offsets):
            track = head + offset
            via(cell, "via1", track, y)
            rect(cell, "m2", track - 0.13, y - 0.3, track + 0.13, y + 0.3)
            via(cell, "via2", track, y)
            key = f"{net}@{label}"
            tracks[key] = track
            reach[key] = (y - 0.3, y + 0.3)
        x += 1.0
    return cell, tracks, reach, {}


BIAS_N = [
    ("xen1n", 2, 0.13, 1, ("en_x", "en", "vss")),
    ("xen2n", 4, 0.13, 1, ("en_y", "en_x", "vss")),
    ("xenbn", 16, 0.13, 4, ("en_b", "en_y", "vss")),
    ("xendn", 4, 0.13, 1, ("en_d", "vdd", "en_x")),
    ("xenn", 12, 0.13, 4, ("en_on", "en_d", "vss")),
    ("xbypass", 4, 0.13, 1, ("nring_f", "en_b", "nring")),
    ("xbypass_dummy", 2, 0.13, 1, ("nring_f", "en_on", "nring_f")),
    ("xnsdiode", 162, 0.7, 18, ("ns", "ns", "vss")),
    ("xnsdiode", 162, 0.7, 18, ("ns", "ns", "vss")),
    ("xsw0", 1, 0.13, 1, ("ps", "b0", "dac0")),
    ("xsw1", 2, 0.13, 2, ("ps", "b1", "dac1")),
    ("xsw2", 4, 0.13, 2, ("ps", "b2", "dac2")),
    ("xsw3", 8, 0.13, 2, ("ps", "b3", "dac3")),
    ("xvsw0", 1, 0.13, 1, ("ps", "b0", "vdac0")),
    ("xvsw1", 2, 0.13, 2, ("ps", "b1", "vdac1")),
    ("xvsw2", 4, 0.13, 2, ("ps", "b2", "vdac2")),
    ("xvsw3", 8, 0.13, 2, ("ps", "b3", "vdac3")),
    ("xna", 8, 0.5, 1, ("na", "x", "ns_tail")),
    ("xnb", 8, 0.5, 1, ("gv", "vctrl", "ns_tail")),
    ("xntail", 4, 1, 1, ("ns_tail", "nring_f", "ntail_s")),
    ("xpref", 4, 1, 1, ("pbias", "nring_f", "pref_s")),
    ("xpla", 4, 4, 1, ("pa", "pa", "vss")),
    ("xplb", 4, 4, 1, ("gv", "pa", "vss")),
]
BIAS_P = [
    ("xen1p", 4, 0.13, 1, ("en_x", "en", "vdd")),
    ("xen2p", 8, 0.13, 2, ("en_y", "en_x", "vdd")),
    ("xenbp", 32, 0.13, 8, ("en_b", "en_y", "vdd")),
    ("xendp", 8, 0.13, 2, ("en_d", "vss", "en_x")),
    ("xenp", 24, 0.13, 6, ("en_on", "en_d", "vdd")),
    ("xpsdiode", 216, 0.5, 18, ("ps", "ps", "vdd")),
    ("xpsdiode", 216, 0.5, 18, ("ps", "ps", "vdd")),
    ("xpscopy", 216, 0.5, 18, ("ns", "ps", "vdd")),
    ("xpscopy", 216, 0.5, 18, ("ns", "ps", "vdd")),
    ("xpass", 240, 1, 24, ("x", "gv", "vdd")),
    ("xmirror", 240, 1, 24, ("nv", "gv", "vdd")),
    ("xnla", 8, 1, 1, ("na", "na", "vdd")),
    ("xnlb", 8, 1, 1, ("gv", "na", "vdd")),
    ("xptail", 16, 1, 1, ("ps_tail", "pbias", "vdd")),
    ("xpbias", 16, 1, 1, ("pbias", "pbias", "vdd")),
]
TAIL_P = [
    ("xpa", 3, 2, 1, ("pa", "x", "ps_tail")),
    ("xpb", 3, 2, 1, ("gv", "vctrl", "ps_tail")),
]

# band units, common centroid: one quadrant mirrored both ways
QUADRANT = [["b3", "b2", "b3", "b1", "b3", "b2", "b3", "base"],
            ["b3", "b2", "b3", "b0", "b3", "b2", "b3", "b1"]]
half = [row + ["|"] + row[::-1] for row in QUADRANT]
BAND_PATTERN = half + half[::-1]
BAND_GROUPS = {"base": ("ps", "base_s"), "b0": ("dac0", "dac0_s"), "b1": ("dac1", "dac1_s"),
               "b2": ("dac2", "dac2_s"), "b3": ("dac3", "dac3_s")}

# gain units interleaved, each group spread evenly along the rows
GAIN_COUNTS = {"diode": 16, "base": 12, "g0": 7, "g1": 14, "g2": 28, "g3": 56}
GAIN_GROUPS = {"diode": ("nv", "vss"), "base": ("ps", "vss"), "g0": ("vdac0", "vss"),
               "g1": ("vdac1", "vss"), "g2": ("vdac2", "vss"), "g3": ("vdac3", "vss")}
order, placed = [], dict.fromkeys(GAIN_COUNTS, 0)
total = sum(GAIN_COUNTS.values())
for index in range(total):
    group = max(GAIN_COUNTS, key=lambda g: (index + 1) * GAIN_COUNTS[g] / total - placed[g])
    placed[group] += 1
    order.append(group)
GAIN_PATTERN = [order[row * 17:row * 17 + 8] + ["|"] + order[row * 17 + 8:(row + 1) * 17] for row in range(-(-total // 17))]

# resistors: w, (pieces, length of each), terminals
RESISTORS = [
    ("xrfilter", 0.5, (4, 48), ("nring_f", "nring")),
    ("xrv", 18, (4, 48.25), ("x", "vss")),
    ("xrlift", 9, (6, 55.5), ("vdd", "x")),
    ("xrntail", 1, (2, 19), ("ntail_s", "vss")),
    ("xrpref", 1, (2, 19), ("pref_s", "vss")),
    ("xrbase", 4, (1, 12.7), ("base_s", "vss")),
    ("xrbit0", 4, (1, 12.7), ("dac0_s", "vss")),
    ("xrbit1", 8, (1, 12.7), ("dac1_s", "vss")),
    ("xrbit2", 16, (1, 12.7), ("dac2_s", "vss")),
    ("xrbit3", 32, (1, 12.7), ("dac3_s", "vss")),
]

# enable driver tracks first, with en between nets that switch with it, because en is driven weakly
# and the inverted nets beside it would slow its edge
ENABLE_TRACKS = {"vss": ("en_b", "en_x", "en_d", "vss", "en_y", "en", "en_on"),
                 "vdd": ("en_b", "en_x", "en_d", "vdd", "en_y", "en", "en_on")}

blocks = [
    column("bias_p", "pmos", BIAS_P, "vdd", ENABLE_TRACKS["vdd"]),
    column("bias_n", "nmos", BIAS_N, "vss", ENABLE_TRACKS["vss"]),
    column("tail_p", "pmos", TAIL_P, "ps_tail"),
    array("band_dac", 12, 1, 2, BAND_PATTERN, BAND_GROUPS, "nring_f"),
    array("gain_dac", 6, 1, 1, GAIN_PATTERN, GAIN_GROUPS, "nv"),
    resistors("resistors", RESISTORS),
]

# bus between the ring's channel and the bias blocks
users = {}
for cell, tracks, *_ in blocks:
    for key in tracks:
        users.setdefault(key.split("@")[0], set()).add(cell.name)
PINS = ["vctrl", "b0", "b1", "b2", "b3", "nring", "en"]
bus = ["vdd", "vss", "ps", "ns", "en_b", "en_on", "nring_f"] + PINS
bus += sorted(net for net, cells in users.items() if len(cells) > 1 and net not in bus)
BUS_Y = {}
y = channel_top + 1.5
for net in bus:
    width = 3.0 if net in ("vdd", "vss") else 0.3
    BUS_Y[net] = (y, y + width)
    y += width + 0.5
bus_top = y + 1.5

CAP_PITCH = 73.0
cap_left = -12.0 - 3 * CAP_PITCH
extent = {}


def on_bus(net, x):
    y0, y1 = BUS_Y[net]
    low, high = extent.get(net, (x, x))
    extent[net] = (min(low, x), max(high, x))
    return (y0 + y1) / 2


x = cap_left + 1.0
for cell, tracks, reach, widths in blocks:
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(bus_top))))
    for key, track in tracks.items():
        half = widths.get(key, 0.2) / 2
        rect(cell, "m3", track - half, reach[key][0], track + half, reach[key][1])
        net = key.split("@")[0]
        if net in BUS_Y:
            on_bus(net, x + track)
            y0, y1 = BUS_Y[net]
            rect(top, "m3", x + track - half, y0 - 0.1, x + track + half, bus_top + reach[key][0] + 0.1)
            vias(top, "via3", x + track - 0.1, y0, x + track + 0.1, y1)
    x += cell.bbox().width() * layout.dbu + 4.0
jumper = -4.8
for index, net in enumerate(bus):
    if index < 6:
        width = 2.0 if net in ("vdd", "vss") else 0.2
        x = jumper - width / 2
        jumper -= width + 0.4
        on_bus(net, x)
        rect(top, "m3", x - width / 2, LINE_Y[net][0] - 0.1, x + width / 2, BUS_Y[net][1] + 0.1)
        vias(top, "via3", x - width / 2, LINE_Y[net][0], x + width / 2, LINE_Y[net][1])
        vias(top, "via3", x - width / 2, BUS_Y[net][0], x + width / 2, BUS_Y[net][1])
    if net in PINS:
        x = cap_left - 2.0 - (index % 2)
        pin(top, net, x, on_bus(net, x), 4)

# filter capacitor, left of the ring, plates joined and taken up to the bus
caps = pcell("cmim", w=70.1, l=70.1)
for column_index in range(3):
    for row_index in range(2):
        cx, cy = cap_left + column_index * CAP_PITCH, row_index * CAP_PITCH
        top.insert(db.CellInstArray(caps.cell_index(), db.Trans(um(cx), um(cy))))
        if column_index < 2:
            rect(top, "tm1", cx + 69.7, cy + 30.0, cx + CAP_PITCH + 0.4, cy + 40.0)
        if row_index == 0:
            rect(top, "tm1", cx + 30.0, cy + 69.7, cx + 40.0, cy + CAP_PITCH + 0.4)
rect(top, "m5", cap_left - 0.6, -0.6, cap_left + 2 * CAP_PITCH + 70.7, CAP_PITCH + 70.7)
for net, x, layer, plate in (("nring_f", cap_left + CAP_PITCH + 35.0, "tm1", "TopMetal1"),
                             ("vss", cap_left + 35.0, "m5", "Metal5")):
    y = on_bus(net, x)
    rect(top, layer, x - 2.0, CAP_PITCH + 60.0, x + 2.0, y + 0.8)
    contact = pcell("via_stack", b_layer="Metal4", t_layer=plate, vn_columns=2, vn_rows=1)
    top.insert(db.CellInstArray(contact.cell_index(), db.Trans(um(x), um(y))))

for net, (low, high) in extent.items():
    rect(top, "m4", low - 0.4, BUS_Y[net][0], high + 0.4, BUS_Y[net][1])

os.makedirs(os.path.dirname(sys.argv[1]), exist_ok=True)
layout.write(sys.argv[1])
