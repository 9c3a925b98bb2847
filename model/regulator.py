"""Regulator model."""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

CLOCK_PERIOD = 20e-9
FIRST_RISE = 5e-9
SHARE_DELAY = 0.5e-9


class ModelError(ValueError):
    pass


# Kit mismatch constants

def kit_mismatch(pdk_root):
    """Pelgrom constants of the kit's mismatch models, in um-based units."""
    models = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models"
    mos = (models / "sg13g2_moshv_mismatch.lib").read_text()
    resistors = (models / "resistors_mod_mismatch.lib").read_text()
    constants = {}
    for device in ("nmos", "pmos"):
        for term in ("delvto", "factuo"):
            match = re.search(rf"sg13g2_hv_{device}_{term}_mm\s*=\s*([0-9.eE+-]+)", mos)
            if not match:
                raise ModelError(f"no {term} mismatch for the hv {device} in the kit")
            constants[f"{device}_{term}"] = float(match.group(1))
    for resistor in ("rhigh", "rppd"):
        body = re.search(rf"\.subckt {resistor}\b(.*?)\.ends {resistor}", resistors, re.S)
        if not body:
            raise ModelError(f"no {resistor} in the kit's mismatch models")
        for term in ("smm_rsh", "smm_w", "smm_l", "xw"):
            match = re.search(rf"\+{term}=([0-9.eE+-]+)", body.group(1))
            if not match:
                raise ModelError(f"no {term} for {resistor} in the kit")
            constants[f"{resistor}_{term}"] = float(match.group(1))
    return constants


# Netlist sizes

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise ModelError(f"not a number: {text}")
    return float(match.group(1)) * UNITS.get(match.group(2) or "", 1.0)


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    params: dict = field(default_factory=dict)

    def um(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise ModelError(f"{self.name} has no {key}")
            return default
        return number(self.params[key]) * 1e6


def subcircuits(text):
    """{subckt name: [Instance]} of a flat list of .subckt blocks, nested ones left out."""
    lines = []
    for line in text.split("\n"):
        line = re.sub(r"\s\$\s.*|;.*", "", line).rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    cells, stack = {}, []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            stack.append(words[1].lower())
            cells.setdefault(stack[-1], [])
        elif head == ".ends":
            stack.pop()
        elif stack and head[0] == "x":
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            cells[stack[-1]].append(Instance(words[0], plain[:-1], plain[-1].lower(), params))
    return cells


def area_um2(device):
    return device.um("w") * device.um("l") * float(device.params.get("m", "1"))


# Mismatch spread of the DC output

def mos_sigmas(device, kit, kind="nmos"):
    """Threshold sigma (V) and current-factor sigma (relative) of one device."""
    area = area_um2(device)
    return kit[f"{kind}_delvto"] / math.sqrt(area), kit[f"{kind}_factuo"] / math.sqrt(area)


def resistor_sigma(device, kit):
    """Relative sigma of one rhigh or rppd instance, from sheet, width and length terms."""
    kind = device.cell
    width = device.um("w") + kit[f"{kind}_xw"]
    length = device.um("l")
    sheet = 0.01 * kit[f"{kind}_smm_rsh"] / math.sqrt(length * width)
    by_width = kit[f"{kind}_smm_w"] / math.sqrt(length) / width
    by_length = kit[f"{kind}_smm_l"] / math.sqrt(width) / length
    return math.sqrt(sheet ** 2 + by_width ** 2 + by_length ** 2)


def comparator_sigma(cells, kit, gain, load_drop):
    """Input-referred offset sigma (V) of the preamplifier and StrongARM, from sizes and the simulated gain."""
    devices = cells["rail_cmp"]
    pair = [d for d in devices if d.cell == "sg13_hv_nmos" and d.nodes[1].upper() in ("VFB", "VREF")]
    latch = [d for d in devices if d.cell == "sg13_hv_nmos" and d.nodes[1].upper() in ("PL", "PR")]
    loads = [d for d in devices if d.cell == "rppd" and d.nodes[0].upper() in ("PL", "PR")]
    if len(pair) != 2 or len(latch) != 2 or len(loads) != 2:
        raise ModelError("rail_cmp: expected an input pair on VFB and VREF, a StrongARM pair on PL and PR and two rppd loads")
    overdrive = load_drop / gain
    terms = {}
    vt = [mos_sigmas(d, kit)[0] for d in pair]
    beta = [mos_sigmas(d, kit)[1] for d in pair]
    terms["pair_vt"] = math.hypot(*vt)
    terms["pair_beta"] = overdrive * math.hypot(*beta)
    terms["loads"] = load_drop * math.hypot(*[resistor_sigma(d, kit) for d in loads]) / gain
    terms["strongarm_vt"] = math.hypot(*[mos_sigmas(d, kit)[0] for d in latch]) / gain
    return math.sqrt(sum(v ** 2 for v in terms.values())), terms


def divider_sigma(cells, kit):
    """Relative sigma of the VFB/VREP ratio, from the rhigh chain between VREP and its switch."""
    units = [d for d in cells["rail_replica"] if d.cell == "rhigh"]
    chain, node = [], "VREP"
    while True:
        step = [d for d in units if d.nodes[0].upper() == node and d not in chain]
        if not step:
            break
        chain.append(step[0])
        node = step[0].nodes[1].upper()
    taps = [d.nodes[1].upper() for d in chain]
    if "VFB" not in taps or taps[-1] == "VFB":
        raise ModelError("rail_replica: no rhigh chain from VREP through VFB")
    top, bottom = chain[: taps.index("VFB") + 1], chain[taps.index("VFB") + 1:]

    # Weigh each unit by its share of its side
    def value(d):
        return d.um("l") / (d.um("w") + kit["rhigh_xw"])

    r_top, r_bottom = sum(map(value, top)), sum(map(value, bottom))
    sigma_top = math.sqrt(sum((value(d) / r_top * resistor_sigma(d, kit)) ** 2 for d in top))
    sigma_bottom = math.sqrt(sum((value(d) / r_bottom * resistor_sigma(d, kit)) ** 2 for d in bottom))
    return r_top / (r_top + r_bottom) * math.hypot(sigma_top, sigma_bottom)


def follower_sigma(cells, kit, overdrive_m1, overdrive_m2):
    """Sigma (V) of VGS_M2 - VGS_M1 at matched density; overdrive is I/gm at each device's current."""
    devices = cells["rail_array"]
    m2 = [d for d in devices if d.cell == "sg13_hv_nmos" and re.search("m2", d.name, re.I)]
    m1 = [d for d in devices if d.cell == "sg13_hv_nmos" and d not in m2]
    if not m1 or not m2:
        raise ModelError("rail_array: M1 and M2 not found")
    a1 = sum(map(area_um2, m1))
    a2 = sum(map(area_um2, m2))
    vt = math.hypot(kit["nmos_delvto"] / math.sqrt(a1), kit["nmos_delvto"] / math.sqrt(a2))
    beta = math.hypot(overdrive_m1 * kit["nmos_factuo"] / math.sqrt(a1), overdrive_m2 * kit["nmos_factuo"] / math.sqrt(a2))
    return math.hypot(vt, beta)


def replica_current_sigma(cells, kit):
    """Relative sigma of M2's current, set by the replica's rppd loads in parallel."""
    loads = [d for d in cells["rail_replica"] if d.cell == "rppd"]
    if not loads:
        raise ModelError("rail_replica: no rppd load")
    conductance = [(d.um("w") + kit["rppd_xw"]) / d.um("l") for d in loads]
    total = sum(conductance)
    return math.sqrt(sum((g / total * resistor_sigma(d, kit)) ** 2 for g, d in zip(conductance, loads)))


# Output stage and replica tables

@dataclass
class Stage:
    """Currents of the output stage and replica on a grid of VG and source voltage."""
    vg: np.ndarray            # grid, V
    vs: np.ndarray            # grid, V
    load: np.ndarray          # [vs, vg], current M1 can give a load after R1, A
    m2: np.ndarray            # [vs, vg], M2 drain current, A
    replica: np.ndarray       # [vs], replica load current at VREP = vs, A
    ratio: np.ndarray         # [vs], VFB / VREP
    c_gate: float = 0.0       # F, charge into VG for a volt on VG, VOUT held
    c_gs: float = 0.0         # F, charge out of VG for a volt on VOUT, VG held

    def vout(self, vg, current):
        """Static VOUT = VG - VGS_M1(I), solved on the VOUT grid at this VG."""
        column = np.array([np.interp(vg, self.vg, row) for row in self.load])
        if not (column[-1] <= current <= column[0]):
            raise ModelError(f"{current * 1e3:.2f} mA is outside the table at VG = {vg:.3f} V")
        return float(np.interp(current, column[::-1], self.vs[::-1]))

    def vrep(self, vg):
        """VREP where M2's current meets the replica load."""
        column = np.array([np.interp(vg, self.vg, row) for row in self.m2]) - self.replica
        if not (column[-1] < 0 < column[0]):
            raise ModelError(f"VREP is outside the table at VG = {vg:.3f} V")
        return float(np.interp(0.0, column[::-1], self.vs[::-1]))

    def vg_for_vrep(self, vrep):
        """VG at which M2 carries the replica current at this VREP."""
        row = np.array([np.interp(vrep, self.vs, self.m2[:, j]) for j in range(len(self.vg))])
        need = float(np.interp(vrep, self.vs, self.replica))
        if not (row[0] < need < row[-1]):
            raise ModelError(f"VG is outside the table for VREP = {vrep:.3f} V")
        return float(np.interp(need, row, self.vg))

    def transconductance(self, table, vg, vs, step=2e-3):
        current = bilinear(self.vs, self.vg, table, vs, vg)
        slope = (bilinear(self.vs, self.vg, table, vs, vg + step) - bilinear(self.vs, self.vg, table, vs, vg - step)) / (2 * step)
        return current, slope


def bilinear(xs, ys, table, x, y):
    i = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
    j = int(np.clip(np.searchsorted(ys, y) - 1, 0, len(ys) - 2))
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


# DC point

def dc_point(stage, vref, offset=0.0):
    """VG and VREP where VFB meets VREF plus the comparator's offset."""
    ratio = float(np.interp(1.2, stage.vs, stage.ratio))
    vrep = (vref + offset) / ratio
    ratio = float(np.interp(vrep, stage.vs, stage.ratio))
    vrep = (vref + offset) / ratio
    return stage.vg_for_vrep(vrep), vrep, ratio


# Loop

@dataclass
class Pump:
    up: float       # C a packet into VG, UP
    down: float     # C a packet into VG, DOWN (negative)


def bilinear_many(xs, ys, table, x, y):
    i = np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2)
    j = np.clip(np.searchsorted(ys, y) - 1, 0, len(ys) - 2)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
            + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def edge_response(stage, grid_resistance, c_out, vg, vout, low, high, edge_time, duration, dt=2e-12):
    """VG and VOUT through load edges, one column each, with M1's gates behind the gate grid's resistance.

    The nodes are VG (C_G less Cgs), M1's gates (Cgs to VOUT) and VOUT (c_out to ground),
    integrated by backward Euler on the stage linearised at each step.
    """
    columns = np.broadcast(np.asarray(grid_resistance), np.asarray(c_out), np.asarray(vg), np.asarray(vout),
                           np.asarray(low), np.asarray(high)).shape
    rg = np.broadcast_to(grid_resistance, columns)
    low, high = np.broadcast_to(low, columns), np.broadcast_to(high, columns)
    x = np.stack([np.broadcast_to(vg, columns), np.broadcast_to(vg, columns), np.broadcast_to(vout, columns)], -1).astype(float)
    capacitance = np.zeros(columns + (3, 3))
    capacitance[..., 0, 0] = stage.c_gate - stage.c_gs
    capacitance[..., 1, 1] = stage.c_gs
    capacitance[..., 1, 2] = capacitance[..., 2, 1] = -stage.c_gs
    capacitance[..., 2, 2] = np.broadcast_to(c_out, columns) + stage.c_gs
    steps = int(round(duration / dt))
    times = np.arange(1, steps + 1) * dt
    out_vg = np.empty((steps,) + columns)
    out_vout = np.empty((steps,) + columns)
    jacobian = np.zeros(columns + (3, 3))
    jacobian[..., 0, 0] = jacobian[..., 1, 1] = -1 / rg
    jacobian[..., 0, 1] = jacobian[..., 1, 0] = 1 / rg
    for n, t in enumerate(times):
        load = low + (high - low) * min(t / edge_time, 1.0)
        current = bilinear_many(stage.vs, stage.vg, stage.load, x[..., 2], x[..., 1])
        jacobian[..., 2, 1] = (bilinear_many(stage.vs, stage.vg, stage.load, x[..., 2], x[..., 1] + 1e-3) - current) / 1e-3
        jacobian[..., 2, 2] = (bilinear_many(stage.vs, stage.vg, stage.load, x[..., 2] + 1e-3, x[..., 1]) - current) / 1e-3
        f = np.stack([(x[..., 1] - x[..., 0]) / rg, (x[..., 0] - x[..., 1]) / rg, current - load], -1)
        x = x + np.linalg.solve(capacitance / dt - jacobian, f[..., None])[..., 0]
        out_vg[n], out_vout[n] = x[..., 0], x[..., 2]
    return times, out_vg, out_vout


def fit_edge(stage, t_block, vout_block, vg0, low, high, edge_start, edge_time, duration=3e-9):
    """Gate grid resistance and VOUT capacitance with which the model's edge follows the stage's own."""
    t = np.arange(1, int(round(duration / 2e-12)) + 1) * 2e-12
    target = np.interp(edge_start + t, t_block, vout_block) - np.interp(edge_start, t_block, vout_block)
    vout0 = stage.vout(vg0, low)
    resistance, capacitance = np.logspace(-2, 1.5, 22), np.logspace(-13, -9.5, 22)
    for _ in range(3):
        rg, co = np.meshgrid(resistance, capacitance, indexing="ij")
        _, _, vout = edge_response(stage, rg, co, vg0, vout0, low, high, edge_time, duration)
        error = np.sqrt(np.mean((vout - vout0 - target[:, None, None]) ** 2, axis=0))
        i, j = np.unravel_index(np.argmin(error), error.shape)
        best = float(resistance[i]), float(capacitance[j]), float(error[i, j])

        # Narrow the grid about the best point
        resistance = best[0] * np.logspace(-0.3, 0.3, 13)
        capacitance = best[1] * np.logspace(-0.3, 0.3, 13)
    return best


class Loop:
    """Bang-bang loop: one decision a cycle, packets on both clock edges, VG charge shared with VOUT through Cgs."""

    def __init__(self, stage, pump, vref, grid_resistance, c_out, lag=1, edge_time=0.2e-9, edge_duration=3e-9):
        self.stage = stage
        self.pump = pump
        self.vref = vref
        self.lag = lag
        self.grid_resistance = grid_resistance
        self.c_out = c_out
        self.edge_time = edge_time
        self.edge_duration = edge_duration
        self.ratio = float(np.interp(1.2, stage.vs, stage.ratio))

        # Tabulate VREP and VOUT against VG and load once
        self.vg_grid = np.linspace(stage.vg[1], stage.vg[-2], 500)
        self.vrep_grid = np.array([self._vrep_or_nan(v) for v in self.vg_grid])
        self.i_grid = np.linspace(0.0, 30e-3, 301)
        rows = np.array([np.interp(self.vg_grid, stage.vg, row) for row in stage.load])
        self.vout_table = np.full((len(self.vg_grid), len(self.i_grid)), np.nan)
        for k in range(len(self.vg_grid)):
            column = rows[:, k]
            inside = (self.i_grid >= column[-1]) & (self.i_grid <= column[0])
            self.vout_table[k, inside] = np.interp(self.i_grid[inside], column[::-1], stage.vs[::-1])

    def _vrep_or_nan(self, vg):
        try:
            return self.stage.vrep(vg)
        except ModelError:
            return np.nan

    def vfb(self, vg):
        value = self.ratio * float(np.interp(vg, self.vg_grid, self.vrep_grid))
        if not np.isfinite(value):
            raise ModelError(f"VREP is outside the table at VG = {vg:.3f} V")
        return value

    def vout(self, vg, current):
        value = bilinear(self.vg_grid, self.i_grid, self.vout_table, vg, current)
        if not np.isfinite(value):
            raise ModelError(f"{current * 1e3:.2f} mA at VG = {vg:.3f} V is outside the stage table")
        return value

    def settle(self, charge, current, vout):
        """Quasi-static VG and VOUT for a gate charge and load current."""
        s = self.stage
        for _ in range(50):
            vg = (charge + s.c_gs * vout) / s.c_gate
            new = self.vout(vg, current)
            if abs(new - vout) < 1e-7:
                break
            vout = new
        return (charge + s.c_gs * new) / s.c_gate, new

    def run(self, times, levels, vg0, stop):
        """Loop through a load profile of step times and levels; returns time, VG and VOUT samples."""
        s = self.stage
        current = levels[0]
        vout = self.vout(vg0, current)
        charge = s.c_gate * vg0 - s.c_gs * vout
        vg, vout = self.settle(charge, current, vout)
        decisions = [self.vfb(vg) < self.vref] * (self.lag + 1)
        record = [(0.0, vg, vout)]
        edges = []
        k_step, packet = 1, 0
        while True:
            t_packet = FIRST_RISE + packet * CLOCK_PERIOD / 2 + SHARE_DELAY
            if t_packet > stop:
                break

            # Step the load quasi-statically, keeping each edge for its own run below
            while k_step < len(times) and times[k_step] < t_packet:
                edges.append((times[k_step], vg, vout, current, levels[k_step]))
                current = levels[k_step]
                vg, vout = self.settle(charge, current, vout)
                record.append((times[k_step] + self.edge_duration, vg, vout))
                k_step += 1

            # Decide on each rising edge, before that edge's packet lands
            # A packet carries the decision of the rising edge `lag` cycles earlier, since the
            # comparator and clamp need about 11 ns and the packet on the next edge comes too soon.
            if packet % 2 == 0:
                decisions.append(self.vfb(vg) < self.vref)
            up = decisions[-1 - self.lag]
            record.append((t_packet - SHARE_DELAY / 2, vg, vout))
            charge += self.pump.up if up else self.pump.down
            vg, vout = self.settle(charge, current, vout)
            record.append((t_packet, vg, vout))
            packet += 1
        record.append((stop, vg, vout))
        data = [np.array(record)]

        # Run every edge at once from its quasi-static start
        # The edge's VOUT is back at the quasi-static level within its 3 ns, so the edges do not
        # depend on one another, and a packet landing inside one is left to the quasi-static record.
        if edges:
            start, vg_start, vout_start, low, high = (np.array(column) for column in zip(*edges))
            t, vg_edge, vout_edge = edge_response(self.stage, self.grid_resistance, self.c_out, vg_start, vout_start,
                                                  low, high, self.edge_time, self.edge_duration)
            when = start[None, :] + t[:, None]
            inside = when <= stop
            data.append(np.stack([when[inside], vg_edge[inside], vout_edge[inside]], -1))
        data = np.concatenate(data)
        order = np.argsort(data[:, 0], kind="stable")
        return data[order, 0], data[order, 1], data[order, 2]


# Load profiles

def random_profile(seed, duration, low, high, hold=300e-9, longest=1.5e-6):
    """Step times and levels between low and high, each held at least `hold`; half the steps span the range."""
    rng = np.random.default_rng(seed)
    times, levels = [0.0], [low]
    while times[-1] < duration:
        times.append(times[-1] + rng.uniform(hold, longest))
        if rng.random() < 0.5:
            levels.append(high if levels[-1] < 0.5 * (low + high) else low)
        else:
            levels.append(rng.uniform(low, high))
    return np.array(times), np.array(levels)
