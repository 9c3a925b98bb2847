#!/usr/bin/env python3
"""Device stress from a transient."""
import argparse
import itertools
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import rawfile  # noqa: E402

STRESSED = ("rail_pump", "rail_clamp", "rail_out", "rail_array")
GROUND = {"0", "gnd"}

# Terminal counts of primitive devices; plain R, C and L are wire loads, and sources
# belong to the bench.
PRIMITIVE_NODES = {"m": 4, "d": 2, "q": 4, "j": 3}


class StressError(RuntimeError):
    pass


def logical_lines(path, seen):
    """Lines of a netlist with continuations joined, comments dropped, includes expanded."""
    path = Path(path)
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    try:
        text = path.read_text(errors="replace")
    except OSError as e:
        raise StressError(f"cannot read netlist {path}: {e}")
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$\s|\s\$$|;", raw)[0].rstrip()
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:]
            continue
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        tokens = line.split()
        if tokens[0].lower() == ".include":
            name = tokens[1].strip("'\"")
            for base in (path.parent, ROOT):
                if (base / name).exists():
                    lines.extend(logical_lines(base / name, seen))
                    break
            else:
                raise StressError(f"{path}: include not found: {name}")
            continue
        lines.append(line)
    return lines


def parse(deck, library=None, extra=()):
    """Subcircuit definitions and the top level's instances; a later definition wins."""
    lines = []
    if library:
        for cell in sorted(Path(library).glob("*.sp")):
            lines.extend(logical_lines(cell, set()))
    for netlist in extra:
        lines.extend(logical_lines(netlist, set()))
    lines.extend(logical_lines(deck, set())[1:])
    subckts, stack, top = {}, [], []
    for line in lines:
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            ports = [t for t in tokens[2:] if "=" not in t and t != "params:"]
            stack.append((tokens[1], ports, []))
        elif tokens[0] == ".ends":
            if not stack:
                raise StressError(f"{deck}: .ends without .subckt")
            name, ports, body = stack.pop()
            subckts[name] = (ports, body)
        elif tokens[0] == ".control":
            break
        elif not tokens[0].startswith("."):
            (stack[-1][2] if stack else top).append(tokens)
    if stack:
        raise StressError(f"{deck}: .subckt {stack[-1][0]} without .ends")
    return subckts, top


def instance(tokens):
    """Name, nodes and model (None for a primitive's fixed count) of one element line."""
    name, letter = tokens[0], tokens[0][0]
    words = [t for t in tokens[1:] if "=" not in t]
    if letter == "x":
        return name, words[:-1], words[-1]
    if letter in PRIMITIVE_NODES:
        return name, words[:PRIMITIVE_NODES[letter]], None
    return name, None, None


def devices(subckts, top, cells=STRESSED):
    """Every device inside an instance of one of the cells, as (path, global nodes)."""
    found = []

    def walk(body, path, netmap, inside):
        for tokens in body:
            name, nodes, model = instance(tokens)
            if nodes is None:
                continue
            full = path + [name]
            mapped = []
            for n in nodes:
                if n in GROUND:
                    mapped.append("0")
                elif n in netmap:
                    mapped.append(netmap[n])
                else:
                    mapped.append(".".join(path + [n]))
            if model is not None and model in subckts:
                ports, inner = subckts[model]
                if len(ports) != len(mapped):
                    raise StressError(f"{'.'.join(full)}: {len(mapped)} nodes for {model}'s {len(ports)} ports")
                walk(inner, full, dict(zip(ports, mapped)), inside or model in cells)
            elif inside:
                found.append((".".join(full), mapped))

    walk(top, [], {}, False)
    return found


def node_vector(waves, node, npoints):
    if node == "0":
        return np.zeros(npoints)
    for key in (f"v({node})", node):
        if key in waves:
            return waves[key]
    return None


def worst(found, waves):
    """Largest terminal-to-terminal voltage: (volts, device, node a, node b, time)."""
    time = waves.get("time")
    if time is None or len(time) < 2:
        raise StressError("the raw file holds no transient")
    missing = sorted({n for _, nodes in found for n in nodes
                      if node_vector(waves, n, len(time)) is None})
    if missing:
        raise StressError(f"{len(missing)} device nodes not saved, first: {', '.join(missing[:5])}")
    pairs = {}
    for path, nodes in found:
        for a, b in itertools.combinations(sorted(set(nodes)), 2):
            pairs.setdefault((a, b), path)
    best = (-1.0, "", "", "", 0.0)
    for (a, b), path in pairs.items():
        diff = np.abs(node_vector(waves, a, len(time)) - node_vector(waves, b, len(time)))
        k = int(np.argmax(diff))
        if diff[k] > best[0]:
            best = (float(diff[k]), path, a, b, float(time[k]))
    return best, len(pairs)


def saves(found):
    """The .save cards of benches/stress.inc: the nets inside the regulator."""
    nodes = sorted({n for _, ns in found for n in ns if "." in n})
    print("* Nets of the stressed blocks, for tools/stress.py")
    print("* Generated by make from the schematics and the array's lumped extraction")
    for i in range(0, len(nodes), 5):
        print(".save " + " ".join(f"v({n})" for n in nodes[i:i + 5]))


def main(argv=None):
    run_dir = os.environ.get("SIGNOFF_DIR")
    parser = argparse.ArgumentParser(description="largest voltage across any two terminals of a device")
    parser.add_argument("--deck", help="netlist of the run (default: run.sp in SIGNOFF_DIR)")
    parser.add_argument("--raw", help="raw file of the run (default: stress.raw in SIGNOFF_DIR)")
    parser.add_argument("--cells", default=",".join(STRESSED), help="blocks whose devices count")
    parser.add_argument("--saves", action="store_true", help="print the .save cards the deck needs")
    parser.add_argument("--netlist", action="append", default=[],
                        help="with --saves: a netlist read after spice/, such as an extracted cell")
    args = parser.parse_args(argv)
    if not args.deck or not (args.raw or args.saves):
        if not run_dir:
            parser.error("give --deck and --raw, or set SIGNOFF_DIR")
    deck = Path(args.deck or Path(run_dir) / "run.sp")
    raw = Path(args.raw or Path(run_dir or ".") / "stress.raw")

    try:
        subckts, top = parse(deck, ROOT / "spice" if args.saves else None, args.netlist)
        found = devices(subckts, top, tuple(args.cells.lower().split(",")))
        if not found:
            raise StressError(f"{deck}: no device inside {args.cells}")
        if args.saves:
            saves(found)
            return 0
        print(f"stress: {len(found)} devices in {args.cells}, reading {raw}")
        waves = rawfile.read(raw)
        (volts, path, a, b, t), npairs = worst(found, waves)
    except (StressError, rawfile.RawError, OSError) as e:
        print(f"stress: failed: {e}", file=sys.stderr)
        return 1

    print(f"stress: {npairs} node pairs over {1e6 * waves['time'][-1]:.3f} us")
    print(f"stress: worst device {path}, between {a} and {b}, at {1e6 * t:.4f} us")
    print(f"vstress_max_v = {volts:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
