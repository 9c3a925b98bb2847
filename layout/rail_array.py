# Output array layout

import json
import math
import os
import sys

LENGTH = 0.45          # um, gate length of M1 and M2
FINGER = 10.0          # um, width of one finger
M1_FINGERS = 3000
M2_FINGERS = 16        # in pairs that share one source
ROWS = 16              # even, split into pairs between substrate ties
SEGMENTS = 4           # M1 lumps in the extracted netlist, each a group of rows

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
os.environ.setdefault("KLAYOUT_PATH", KIT)

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# Layers (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "ThickGateOx": (44, 0),
}
PIN = {"Metal1": (8, 2), "Metal3": (30, 2), "Metal4": (50, 2), "TopMetal2": (134, 2)}
TEXT = {"Metal1": (8, 25), "Metal3": (30, 25), "Metal4": (50, 25), "TopMetal2": (134, 25)}

# Sheet resistance (ohm/sq) and resistance of one via (ohm), as Magic extracts them
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011}
VIA_OHM = {"Cont": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2,
           "TopVia2": 1.1}

CONTACT_PITCH = 0.345           # um, the PCell's diffusion contacts

# Via size, spacing in arrays and metal enclosure
VIA = {"Via1": (0.19, 0.29, 0.05), "Via2": (0.19, 0.29, 0.05), "Via3": (0.19, 0.29, 0.05),
       "Via4": (0.19, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.42), "TopVia2": (0.9, 1.06, 0.5)}

# Floor plan (um)
ROW_PITCH = FINGER + 1.2        # row to row inside a pair, room for the gate contacts
TIE = 1.0                       # substrate tie height
TIE_GAP = 0.6                   # tie to the active of the row above
PAIR_GAP = 0.9                  # active of the upper row to the next tie
PAIR_PITCH = TIE + TIE_GAP + ROW_PITCH + FINGER + PAIR_GAP
PERIOD = 20.0                   # Metal3 stripes, with a channel for VREP in the middle
STRIPES = [("VOUT", 0.0, 3.4), ("VDD", 4.0, 8.2), ("VG", 11.8, 12.8), ("VDD", 13.4, 16.0),
           ("VOUT", 16.6, 20.0)]
CHANNEL = (8.2, 11.8)
REP_TAP = 0.6                   # Metal3 tap on M2's source, one Via3 column with enclosure
REP_SPACE = 0.24                # tap to the stripes beside it, Mn.e (stripes wider than 0.39 um)
BUS = 20.0                      # height of the VOUT and VDD buses
SERPENTINE_WIDTH = 0.5          # Metal4, M2's source strap
REP_LINE = 0.8                  # Metal4 line from each M2 pair
COLLECTOR = 0.8                 # Metal4 line joining the M2 pairs


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))


def via_array(cell, via, x0, y0, x1, y1):
    """Fill a rectangle with vias, keeping the enclosure on every side; returns the count."""
    size, space, margin = VIA[via]
    pitch = size + space
    nx = int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1
    ny = int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1
    if nx < 1 or ny < 1:
        raise ValueError(f"no room for {via} in {x0:.3f},{y0:.3f} {x1:.3f},{y1:.3f}")
    sx = x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2
    sy = y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            vx, vy = round(sx + i * pitch, 3), round(sy + j * pitch, 3)
            box(cell, via, vx, vy, vx + size, vy + size)
    return nx * ny


def label(cell, layer, name, x, y, half=0.5):
    cell.shapes(layout.layer(*PIN[layer])).insert(db.DBox(x - half, y - half, x + half, y + half))
    cell.shapes(layout.layer(*TEXT[layer])).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def parallel(*values):
    return 1.0 / sum(1.0 / v for v in values)


layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("rail_array")

# Assign M2 pairs to rows and channels
pairs = M2_FINGERS // 2
pair_rows = [r for r in range(ROWS) if r % 4 in (1, 2)]
assert len(pair_rows) == pairs, "M2 pairs must fill rows 1, 2, 5, 6, ... of every four"
lower = pair_rows[:pairs // 2]
base, extra = divmod(M1_FINGERS, ROWS)
m1_in_row = [base] * ROWS
for r in (pair_rows + [r for r in range(ROWS) if r not in pair_rows])[:extra]:
    m1_in_row[r] += 1

# Generate one PCell for each row length
print("rail_array: generating nmosHV rows")
devices = {}
for r in range(ROWS):
    gates = m1_in_row[r] + (2 if r in pair_rows else 0) + 2
    if gates not in devices:
        cell = layout.create_cell("nmosHV", "SG13_dev", {
            "w": f"{FINGER * gates:.2f}u", "l": f"{LENGTH}u", "ng": str(gates)})
        strips = sorted(s.bbox().to_dtype(layout.dbu) for s in cell.shapes(layout.layer(*LAYERS["Metal1"])).each())
        polys = sorted(s.bbox().to_dtype(layout.dbu) for s in cell.shapes(layout.layer(*LAYERS["GatPoly"])).each())
        assert len(strips) == gates + 1 and len(polys) == gates, "unexpected nmosHV drawing"
        devices[gates] = (cell, [0.5 * (s.left + s.right) for s in strips], [(p.left, p.right) for p in polys])
        print(f"rail_array: nmosHV with {gates} fingers")
row_width = max(d[1][-1] for d in devices.values()) + 0.2
periods = math.ceil(row_width / PERIOD)
width = periods * PERIOD

# Lay out the stripes, joining those that meet at a period's edge
stripe_rects = []
for p in range(periods):
    for net, a, b in STRIPES:
        if stripe_rects and stripe_rects[-1][0] == net and abs(stripe_rects[-1][2] - (p * PERIOD + a)) < 1e-6:
            stripe_rects[-1] = (net, stripe_rects[-1][1], p * PERIOD + b)
        else:
            stripe_rects.append((net, p * PERIOD + a, p * PERIOD + b))


def stripes_of(net):
    return [(x0, x1) for name, x0, x1 in stripe_rects if name == net]


# Place M2 pairs in common centroid, each pair's mirror in the mirrored row and channel
channels = {}
for i, r in enumerate(lower):
    channel = 2 * ((2 * i + i // 2) % (periods // 2)) + 1
    channels[r] = channel
    channels[ROWS - 1 - r] = periods - 1 - channel
assert len(set(channels.values())) == len(channels), "two M2 pairs share a channel"


def row_y(r):
    return (r // 2) * PAIR_PITCH + TIE + TIE_GAP + (r % 2) * ROW_PITCH


height = (ROWS // 2) * PAIR_PITCH + TIE
band_vout = (0.2, FINGER / 2 - 0.2)
band_vdd = (FINGER / 2 + 0.2, FINGER - 0.2)
gate_line = (FINGER + 0.24, FINGER + 0.54)
count = {"via1_s": 0, "via1_d": 0, "via1_rep": 0, "via2_vout": 0, "via2_vdd": 0,
         "via2_vg": 0, "via2_rep": 0, "via3_rep": 0, "contacts_gate": 0}
rep_taps = []
m1_x = []
m2_x = []

# Draw rows
print("rail_array: drawing rows")
for r in range(ROWS):
    y = row_y(r)
    gates = m1_in_row[r] + (2 if r in pair_rows else 0) + 2
    cell, strip_x, gate_x = devices[gates]
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(0, y))))

    # Name the strips
    nets = ["S" if j % 2 else "D" for j in range(gates + 1)]
    nets[0], nets[gates] = nets[1], nets[gates - 1]
    rep = None
    if r in pair_rows:
        margin = REP_TAP / 2 + REP_SPACE
        low, high = channels[r] * PERIOD + CHANNEL[0] + margin, channels[r] * PERIOD + CHANNEL[1] - margin
        rep = next(j for j in range(3, gates - 2, 2) if low <= strip_x[j] <= high)
        nets[rep] = "R"
        m2_x += [0.5 * sum(gate_x[rep - 1]), 0.5 * sum(gate_x[rep])]
    m1_x += [0.5 * sum(gate_x[g]) for g in range(1, gates - 1) if rep is None or g not in (rep - 1, rep)]

    # Contact the gates to a Metal1 and Metal2 line
    for g, (x0, x1) in enumerate(gate_x):
        box(top, "GatPoly", x0, y + FINGER, x1, y + gate_line[1] - 0.01)
        xc = 0.5 * (x0 + x1)
        box(top, "Cont", xc - 0.08, y + FINGER + 0.30, xc + 0.08, y + FINGER + 0.46)
        count["contacts_gate"] += 1
    gx0, gx1 = gate_x[1][0], gate_x[-2][1]
    box(top, "Metal1", gx0, y + gate_line[0], gx1, y + gate_line[1])
    box(top, "Metal2", gx0, y + gate_line[0], gx1, y + gate_line[1])
    via_array(top, "Via1", gx0, y + gate_line[0] - 0.05, gx1, y + gate_line[1] + 0.05)

    # Tie each dummy gate to its own source and drain, so the dummy is off
    for g, j in ((0, 0), (gates - 1, gates)):
        xc, xs = 0.5 * sum(gate_x[g]), strip_x[j]
        box(top, "Metal1", min(xc, xs) - 0.08, y + gate_line[0], max(xc, xs) + 0.08, y + gate_line[1])
        box(top, "Metal1", xs - 0.08, y + FINGER - 0.1, xs + 0.08, y + gate_line[1])

    # Take sources and drains up to the Metal2 bands
    for j, net in enumerate(nets):
        band = band_vdd if net == "D" else band_vout
        xc = strip_x[j]
        box(top, "Metal1", xc - 0.145, y + band[0], xc + 0.145, y + band[1])
        n = via_array(top, "Via1", xc - 0.145, y + band[0] - 0.05, xc + 0.145, y + band[1] + 0.05)
        if 0 < j < gates:
            count["via1_" + {"S": "s", "D": "d", "R": "rep"}[net]] += n
    if rep is None:
        box(top, "Metal2", 0, y + band_vout[0], row_width, y + band_vout[1])
    else:
        xr = strip_x[rep]
        box(top, "Metal2", 0, y + band_vout[0], xr - 0.5, y + band_vout[1])
        box(top, "Metal2", xr + 0.5, y + band_vout[0], row_width, y + band_vout[1])
        box(top, "Metal2", xr - 0.2, y + band_vout[0], xr + 0.2, y + band_vout[1])
        box(top, "Metal3", xr - REP_TAP / 2, y + band_vout[0], xr + REP_TAP / 2, y + band_vout[1])
        count["via2_rep"] += via_array(top, "Via2", xr - 0.2, y + band_vout[0], xr + 0.2, y + band_vout[1])
        count["via3_rep"] += via_array(top, "Via3", xr - REP_TAP / 2, y + band_vout[0], xr + REP_TAP / 2,
                                       y + band_vout[1])
        rep_taps.append((xr, y + band_vout[1], r))
    box(top, "Metal2", 0, y + band_vdd[0], row_width, y + band_vdd[1])

    # Join the bands to the Metal3 stripes
    for net, x0, x1 in stripe_rects:
        x1 = min(x1, row_width)
        if net == "VG":
            count["via2_vg"] += via_array(top, "Via2", x0, y + gate_line[0], x1, y + gate_line[1])
        else:
            band = band_vout if net == "VOUT" else band_vdd
            count["via2_" + net.lower()] += via_array(top, "Via2", x0, y + band[0], x1, y + band[1])

# Tie the substrate between row pairs
print("rail_array: drawing substrate ties")
tie = layout.create_cell("ptap1", "SG13_dev", {"w": f"{row_width + 2.4:.2f}u", "l": f"{TIE}u"})
for k in range(ROWS // 2 + 1):
    top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(db.DVector(-1.2, k * PAIR_PITCH))))
box(top, "Metal1", -1.0, 0.2, -0.6, height - 0.2)
box(top, "Metal1", row_width + 0.6, 0.2, row_width + 1.0, height - 0.2)
box(top, "ThickGateOx", -1.5, -0.3, row_width + 1.5, height + 0.3)

# Run the Metal3 stripes
vout_bus = (-5.0 - BUS, -5.0)
vdd_bus = (height + 3.0, height + 3.0 + BUS)
collector_y = (-3.0, -3.0 + COLLECTOR)
first_row, last_row = row_y(0), row_y(ROWS - 1)
spans = {"VOUT": (vout_bus[0], last_row + band_vout[1]),
         "VDD": (first_row + band_vdd[0], vdd_bus[1]),
         "VG": (first_row + gate_line[0], last_row + gate_line[1])}
for net, x0, x1 in stripe_rects:
    box(top, "Metal3", x0, spans[net][0], x1, spans[net][1])

# Stack the buses up to TopMetal2
bus_vias = {}
for net, (y0, y1) in (("VOUT", vout_bus), ("VDD", vdd_bus)):
    for metal in ("Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        box(top, metal, 0, y0, width, y1)
    bus_vias[net] = {"Via3": sum(via_array(top, "Via3", x0, y0, x1, y1) for x0, x1 in stripes_of(net))}
    for via in ("Via4", "TopVia1", "TopVia2"):
        bus_vias[net][via] = via_array(top, via, 0, y0, width, y1)

# Route M2's sources to the collector
for xr, y_top, r in rep_taps:
    box(top, "Metal4", xr - REP_LINE / 2, collector_y[0], xr + REP_LINE / 2, y_top)

# Strap resistances from the drawn metal
print("rail_array: computing strap resistances")
rows_per_segment = ROWS // SEGMENTS


def spread(net, layer, line_height):
    """Band or line fed from the stripes of a net: each gap fed from both ends, current spread evenly."""
    edges = stripes_of(net)
    gaps = [b[0] - a[1] for a, b in zip(edges, edges[1:])] + [max(row_width - edges[-1][1], 0.0)]
    halves = [SHEET[layer] * (g / 2) / line_height / 3 for g in gaps if g > 0 for _ in (0, 1)]
    return parallel(*halves)


def row_strap(net):
    """Resistance from the fingers of one row to the stripes of its net."""
    band = band_vout if net == "VOUT" else band_vdd
    via1 = count["via1_s" if net == "VOUT" else "via1_d"] / ROWS
    via2 = count["via2_" + net.lower()] / ROWS
    contacts = (M1_FINGERS / ROWS / 2) * int(FINGER / CONTACT_PITCH)
    return spread(net, "Metal2", band[1] - band[0]) + VIA_OHM["Via1"] / via1 + \
        VIA_OHM["Via2"] / via2 + VIA_OHM["Cont"] / contacts


def stripe(net, y0, y1):
    return SHEET["Metal3"] * abs(y1 - y0) / sum(x1 - x0 for x0, x1 in stripes_of(net))


def bus(net):
    """Bus fed along its length by the stripes, its port at the centre."""
    sheet = parallel(*(SHEET[m] for m in ("Metal4", "Metal5", "TopMetal1", "TopMetal2")))
    return sheet * (width / 2) / BUS / 6 + sum(VIA_OHM[v] / n for v, n in bus_vias[net].items())


def effective(ladder, local):
    """Mean drop of the segments per ampere, the current shared equally."""
    drops, drop = [], 0.0
    for i, step in enumerate(ladder):
        drop += step * (SEGMENTS - i) / SEGMENTS
        drops.append(drop + local[i] / SEGMENTS)
    return sum(drops) / SEGMENTS


segment_y = [sum(row_y(r) + FINGER / 2 for r in range(k * rows_per_segment, (k + 1) * rows_per_segment))
             / rows_per_segment for k in range(SEGMENTS)]
local = {net: row_strap(net) / rows_per_segment for net in ("VOUT", "VDD")}

# Build the ladders from each bus inwards (VOUT at the bottom, VDD at the top)
ladder_vout = [bus("VOUT") + stripe("VOUT", vout_bus[1], segment_y[0])] + \
    [stripe("VOUT", segment_y[k - 1], segment_y[k]) for k in range(1, SEGMENTS)]
ladder_vdd = [bus("VDD") + stripe("VDD", vdd_bus[0], segment_y[-1])] + \
    [stripe("VDD", segment_y[k], segment_y[k - 1]) for k in range(SEGMENTS - 1, 0, -1)]
r_vout = effective(ladder_vout, [local["VOUT"]] * SEGMENTS)
r_vdd = effective(ladder_vdd, [local["VDD"]] * SEGMENTS)

# Gate grid: VG stripes from the label, Metal2 gate lines, one contact for each gate
gate_row = spread("VG", "Metal2", gate_line[1] - gate_line[0]) + \
    VIA_OHM["Via2"] / (count["via2_vg"] / ROWS) + VIA_OHM["Cont"] / (count["contacts_gate"] / ROWS)
vg_label_y = first_row + 0.5 * sum(gate_line)
r_gate = [stripe("VG", vg_label_y, segment_y[k]) + gate_row / rows_per_segment for k in range(SEGMENTS)]
r_gate_m2 = stripe("VG", vg_label_y, 0.5 * (first_row + last_row)) + gate_row / len(pair_rows)

# M2's strap: its branches, then a Metal4 serpentine sized to N times M1's strap
ratio = M1_FINGERS / M2_FINGERS
serpentine_x = -4.0
branches = []
for xr, y_top, r in rep_taps:
    vias = VIA_OHM["Via1"] / (count["via1_rep"] / pairs) + VIA_OHM["Via2"] / (count["via2_rep"] / pairs) + \
        VIA_OHM["Via3"] / (count["via3_rep"] / pairs) + VIA_OHM["Cont"] / (2 * int(FINGER / CONTACT_PITCH))
    line = SHEET["Metal4"] * (y_top - collector_y[1]) / REP_LINE
    run = SHEET["Metal4"] * (xr - serpentine_x) / COLLECTOR
    branches.append(vias + line + run)
r_branches = parallel(*branches)
target = ratio * r_vout
serpentine_r = max(target - r_branches, 0.0)
length = round(serpentine_r / SHEET["Metal4"] * SERPENTINE_WIDTH / 0.005) * 0.005

# Draw the serpentine down the left side
leg = round(height / 0.005) * 0.005
pitch = SERPENTINE_WIDTH + 1.0
box(top, "Metal4", serpentine_x - SERPENTINE_WIDTH, collector_y[0], max(t[0] for t in rep_taps) + REP_LINE / 2,
    collector_y[1])
x, y, remaining, up = serpentine_x, collector_y[0], length, True
while True:
    run = min(remaining, leg)
    y_next = y + run if up else y - run
    box(top, "Metal4", x - SERPENTINE_WIDTH, min(y, y_next), x, max(y, y_next))
    remaining = round((remaining - run) / 0.005) * 0.005
    if remaining <= pitch:
        break
    y_bar = y_next - SERPENTINE_WIDTH if up else y_next
    box(top, "Metal4", x - pitch - SERPENTINE_WIDTH, y_bar, x, y_bar + SERPENTINE_WIDTH)
    x, y, up, remaining = x - pitch, y_next, not up, remaining - pitch
rep_port = (x - SERPENTINE_WIDTH / 2, y_next - 0.2 if up else y_next + 0.2)

# Label the ports
label(top, "TopMetal2", "VOUT", width / 2, 0.5 * sum(vout_bus))
label(top, "TopMetal2", "VDD", width / 2, 0.5 * sum(vdd_bus))
vg_x = 0.5 * sum(stripes_of("VG")[periods // 2])
label(top, "Metal3", "VG", vg_x, vg_label_y, 0.12)
label(top, "Metal4", "VREP", rep_port[0], rep_port[1], 0.2)
label(top, "Metal1", "VSS", row_width / 2, 0.5 * TIE, 0.2)

# Write the GDS and the strap figures
os.makedirs(os.path.join(ROOT, "build/gds"), exist_ok=True)
layout.write(os.path.join(ROOT, "build/gds/rail_array.gds"))
bbox = top.dbbox()
m1_center = sum(m1_x) / len(m1_x)
m2_center = sum(m2_x) / len(m2_x)
figures = {
    "length_um": LENGTH, "finger_um": FINGER, "m2_fingers": M2_FINGERS,
    "segment_fingers": [sum(m1_in_row[r] for r in range(k * rows_per_segment, (k + 1) * rows_per_segment))
                        for k in range(SEGMENTS)],
    "r_vout_ohm": r_vout, "r_vdd_ohm": r_vdd,
    "vout_ladder_ohm": ladder_vout, "vdd_ladder_ohm": ladder_vdd, "local_ohm": local,
    "gate_ohm": r_gate, "gate_m2_ohm": r_gate_m2,
    "m2_branches_ohm": r_branches, "m2_serpentine_ohm": serpentine_r, "m2_strap_target_ohm": target,
    "serpentine_um": length, "width_um": bbox.width(), "height_um": bbox.height(),
    "m1_area_um2": row_width * height, "centroid_offset_um": m2_center - m1_center,
}
with open(os.path.join(ROOT, "build/gds/rail_array_straps.json"), "w") as handle:
    json.dump(figures, handle, indent=1)
print(f"rail_array: {bbox.width():.1f} x {bbox.height():.1f} um, VOUT strap {r_vout * 1000:.0f} mOhm, "
      f"VDD feed {r_vdd * 1000:.0f} mOhm, M2 strap {r_branches + serpentine_r:.1f} ohm "
      f"(target {target:.1f}), centroid offset {m2_center - m1_center:.2f} um")
print("rail_array: wrote build/gds/rail_array.gds")
