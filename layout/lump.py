# Lumped extracted netlist of the output array

import json
import os
import re
import sys
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STRAPS = os.path.join(ROOT, "build/gds/rail_array_straps.json")
MAGIC = os.path.join(ROOT, "build/extracted/rail_array.spice")
OUT = os.path.join(ROOT, "build/extracted/rail_array_lumped.sp")
PORTS = ["VDD", "VG", "VOUT", "VREP", "VSS"]
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([afpnum]?)f?", text.strip().lower())
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


# Read the strap figures and Magic's wiring capacitance
with open(STRAPS) as handle:
    straps = json.load(handle)
if not os.path.exists(MAGIC):
    sys.exit(f"lump: {MAGIC} is missing; run 'signoff extract signoff/array.toml rail_array' first")
capacitance = defaultdict(float)
with open(MAGIC) as handle:
    for line in handle:
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "Cc":
            a, b = sorted(name.split("__")[0] for name in fields[1:3])
            capacitance[(a, b)] += farads(fields[3])
unknown = {n for pair in capacitance for n in pair} - set(PORTS) - {"0"}
if unknown:
    sys.exit(f"lump: nets other than the ports in Magic's extraction: {sorted(unknown)}")
print(f"lump: {sum(capacitance.values()) * 1e15:.1f} fF of wiring capacitance in {len(capacitance)} pairs")

# Name the nodes
segments = len(straps["segment_fingers"])
last = segments - 1
source = [f"s_m1_{k}" for k in range(segments)]
drain = [f"d_m1_{k}" for k in range(segments)]
gate = [f"g_m1_{k}" for k in range(segments)]
vout_rail = [f"vout_{k}" for k in range(segments)]
vdd_rail = [f"vdd_{k}" for k in range(segments)]
lumped = {"VOUT": vout_rail, "VDD": vdd_rail, "VG": gate, "VREP": ["rep_collector", "VREP"], "VSS": ["VSS"]}

# Write the netlist
length, finger = straps["length_um"], straps["finger_um"]
lines = ["* Output array, lumped from its layout", "",
         ".subckt rail_array " + " ".join(PORTS), "", "* M1 segments, each a group of rows"]
for k, fingers in enumerate(straps["segment_fingers"]):
    lines.append(f"XM1_{k} {drain[k]} {gate[k]} {source[k]} VSS sg13_hv_nmos "
                 f"w={fingers * finger:g}u l={length:g}u ng={fingers}")
m2 = straps["m2_fingers"]
lines += ["", "* M2, its pairs spread in common centroid",
          f"XM2 {vdd_rail[segments // 2]} vg_m2 s_m2 VSS sg13_hv_nmos w={m2 * finger:g}u l={length:g}u ng={m2}",
          "", "* VOUT strap, from the bus up the Metal3 stripes"]
node = "VOUT"
for k, value in enumerate(straps["vout_ladder_ohm"]):
    lines.append(f"RVOUT{k} {node} {vout_rail[k]} {value:.5g}")
    node = vout_rail[k]
for k in range(segments):
    lines.append(f"RS{k} {vout_rail[k]} {source[k]} {straps['local_ohm']['VOUT']:.5g}")
lines += ["", "* VDD feed, from the bus down the Metal3 stripes"]
node = "VDD"
for i, value in enumerate(straps["vdd_ladder_ohm"]):
    k = last - i
    lines.append(f"RVDD{k} {node} {vdd_rail[k]} {value:.5g}")
    node = vdd_rail[k]
for k in range(segments):
    lines.append(f"RD{k} {vdd_rail[k]} {drain[k]} {straps['local_ohm']['VDD']:.5g}")
lines += ["", "* Gate grid"]
for k, value in enumerate(straps["gate_ohm"]):
    lines.append(f"RG{k} VG {gate[k]} {value:.5g}")
lines.append(f"RGM2 VG vg_m2 {straps['gate_m2_ohm']:.5g}")
lines += ["", "* M2 strap: branches, then the serpentine",
          f"RREP0 s_m2 rep_collector {straps['m2_branches_ohm']:.5g}",
          f"RREP1 rep_collector VREP {straps['m2_serpentine_ohm']:.5g}",
          "", "* Wiring capacitance from Magic, spread over the lumped nodes"]
index = 0
for (a, b), value in sorted(capacitance.items()):
    a_nodes, b_nodes = lumped.get(a, [a]), lumped.get(b, [b])
    parts = max(len(a_nodes), len(b_nodes))
    for i in range(parts):
        lines.append(f"C{index} {a_nodes[i % len(a_nodes)]} {b_nodes[i % len(b_nodes)]} {value / parts:.5g}")
        index += 1
lines += ["", ".ends rail_array", ""]
with open(OUT, "w") as handle:
    handle.write("\n".join(lines))
print(f"lump: wrote {os.path.relpath(OUT, ROOT)}")
