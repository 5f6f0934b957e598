from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from . import core, mos, noise
from .core import SizingError

LENGTHS = (1.0, 1.25, 1.5, 2.0, 3.0, 5.0, 7.5, 10.0)
NOISE_AREA = (4.0, 64.0)
UNIT_ATOMS = (2, 4)
PAIR_ATOMS = (1, 2, 4, 8)
LOAD_LENGTHS = (0.5, 1.0, 1.5, 2.0, 3.0, 5.0)
BIAS_LENGTH = 2.0
SENSE_UNITS = (1, 2, 4, 8, 16)
PULL_UP_STACK = (1, 2, 4, 8, 16)
PULL_UP = (0.5, 10.0)
SENSE_SHARE = 0.5
OFF_VGS = 0.1
KICK_WIDTHS = (0.5, 1.0, 2.0, 4.0)
KICK_SHARE = 0.5
INVERTER = {"nmos": (0.5, 10.0), "pmos": (2.0, 1.0)}
INVERTER_LEAK = 0.01
TEMPS = (-40.0, 27.0, 125.0)
GATE_TEMPS = (27.0, 125.0)


SECTIONS = {"tt": "typ", "ff": "bcs", "ss": "wcs"}


@dataclass(frozen=True)
class Condition:
    corner: str
    temp: float
    vdd: float
    point: core.Point
    # the corners whose hbt and res sections the core takes, where they are not the mos corner's own
    hbt: str = ""
    res: str = ""

    @property
    def res_corner(self) -> str:
        return self.res or self.corner

    @property
    def where(self) -> str:
        if not self.hbt:
            return f"{self.corner}, {self.temp:g} C, {self.vdd:g} V"
        return f"mos {self.corner}, hbt {SECTIONS[self.hbt]}, res {SECTIONS[self.res]}, {self.temp:g} C, {self.vdd:g} V"


@dataclass(frozen=True)
class Atom:
    kind: str
    w: float
    l: float
    share: int

    @property
    def area(self) -> float:
        return self.w * self.l


def conditions(inputs, network_for, design) -> list[Condition]:
    found = []
    for corner in design.corners:
        network = network_for(corner)
        for temp in TEMPS:
            point = core.solve(inputs.hbt[corner], network, temp)
            for vdd in design.vdd:
                found.append(Condition(corner, temp, vdd, point))
    return found


def crossed(inputs, network_for, design) -> list[Condition]:
    # every mos corner against every pair of hbt and res sections, hot and cold, at the lower supply
    points = {}
    for h in design.corners:
        for r in design.corners:
            for temp in design.temps:
                points[h, r, temp] = core.solve(inputs.hbt[h], network_for(r), temp)
    return [Condition(m, temp, design.vdd[0], found, h, r)
            for m in design.mos_corners for (h, r, temp), found in points.items()]


def nominal(conds, temp: float = 27.0) -> Condition:
    return next(c for c in conds if c.corner == "tt" and c.temp == temp)


def gate_fraction(inputs, atom: Atom, conds, divisor: float, diode: bool = True, vsb: float = 0.0) -> float:
    # IG/ID of one atom carrying the branch current over divisor, the larger of 27 and 125 C at tt
    found = []
    for temp in GATE_TEMPS:
        current = nominal(conds, temp).point.current / divisor
        table = inputs.table(atom.kind, "tt", temp)
        if diode:
            vgs = mos.diode(table, current, atom.w, atom.l, vsb).vgs
        else:
            vgs = mos.bias(table, current, atom.w, atom.l, 0.5, vsb).vgs
        found.append(abs(inputs.gate(atom.kind, temp).current(vgs, atom.w, atom.l)) / current)
    return max(found)


# pmos atom: every pmos of the reference is a whole number of them, each at I/share
def pmos_rows(inputs, atom: Atom, conds, gains, vref, ibias_load: float) -> dict:
    gate, mirror, vref_mirror, copy = [], [], [], []
    for c in conds:
        table = inputs.table("pmos", c.corner, c.temp)
        current = c.point.current / atom.share
        # the loop sets the mirror gates where a unit carries the branch current with its drain at A
        vsd = min(max(c.vdd - c.point.va, table.vds[0]), mos.TOP)
        unit = mos.bias(table, current, atom.w, atom.l, vsd)
        knee = mos.knee(table, unit.vgs, atom.w, atom.l, fraction=mos.MIRROR_KNEE)
        gate.append((c, unit))
        # I1 and I2 drain into A and B, which the loop holds equal; I3 into VREF; each IBIAS copy into its load
        mirror.append((c, c.vdd - max(c.point.va, c.point.vb) - knee))
        vref_mirror.append((c, c.vdd - c.point.vref - knee))
        copy.append((c, c.vdd - ibias_load - knee))
    middle = next(b for c, b in gate if c.corner == "tt" and c.temp == 27.0)
    single = mos.pair_sigma(inputs.pelgrom["pmos"], atom.w, atom.l, atom.share, middle.gm_id)[1] / math.sqrt(2)
    sigma = math.sqrt(sum((g * single) ** 2 for g in gains["mirror"])) / vref
    return {"gate": gate, "mirror": mirror, "vref_mirror": vref_mirror, "ibias_mirror": copy, "sigma_pct": sigma * 100, "single_pct": single * 100, "nominal": middle}


def mirror_errors(inputs, atom: Atom, corner: str, vdd: float, found: core.Point) -> tuple:
    # the loop sets the gates where I1 carries the branch current into A; I2 and I3 follow their own drains
    table = inputs.table("pmos", corner, found.temp)
    vsd = vdd - found.va
    unit = mos.bias(table, found.current / atom.share, atom.w, atom.l, vsd)
    base = table.lookup(unit.vgs, vsd, 0.0, atom.l)[0]
    return tuple(table.lookup(unit.vgs, vdd - drain, 0.0, atom.l)[0] / base - 1 for drain in (found.va, found.vb, found.vref))


def mirror_sweep(inputs, atom: Atom, hbt, network, corner: str, vdd: float, temps) -> list:
    # the errors at the tables' temperatures, and a quadratic in temperature between them
    errors = []
    for temp in TEMPS:
        found = core.solve(hbt, network, temp)
        for _ in range(3):
            found = core.solve(hbt, network, temp, core.Errors(mirror=mirror_errors(inputs, atom, corner, vdd, found)),
                               start=found)
        errors.append(mirror_errors(inputs, atom, corner, vdd, found))
    fits = [np.polyfit(TEMPS, [e[k] for e in errors], 2) for k in range(3)]
    points, start = [], None
    for temp in temps:
        start = core.solve(hbt, network, temp, core.Errors(mirror=tuple(float(np.polyval(f, temp)) for f in fits)),
                           start=start)
        points.append(start)
    return points


def mirror_noise(inputs, atom: Atom, conds, temp, design, hot) -> float:
    current = nominal(conds, temp).point.current / atom.share
    device = mos.diode(inputs.table("pmos", "tt", temp), current, atom.w, atom.l)
    fit = inputs.flicker("pmos", temp)
    f = noise.band(*design.noise["band_hz"])
    # the atoms of a unit add their noise in current; a unit's relative current noise reaches VREF by its gain
    per_unit = (fit.flicker(f, atom.w, atom.l) + fit.white(device.gm)) / atom.share * device.gm_id ** 2
    bandwidth = design.noise["loop_hz"][1]
    return noise.integrate(f, sum(per_unit * noise.transfer(f, closed, held, bandwidth) for closed, held in hot["mirror"]))


MIRROR_LINES = ("mirror", "vref_mirror", "ibias_mirror")


# every (w, l, atoms) that a group may take, or the one that the design holds
def _choices(design, role: str, atoms, lengths, smallest=0.0):
    if role in design.held:
        return [design.held[role]]
    return [(w, l, share) for share in atoms for w, l in mos.candidates(lengths, smallest)]


def size_pmos(inputs, conds, design, gains, hot, vref, temp_noise, knees) -> dict:
    met, closest = None, None
    for w, l, share in _choices(design, "mirror", UNIT_ATOMS, LENGTHS, NOISE_AREA[0]):
        atom = Atom("pmos", w, l, share)
        try:
            rows = pmos_rows(inputs, atom, conds, gains, vref, design.ibias_load)
            fraction = gate_fraction(inputs, atom, conds, atom.share)
            found_noise = mirror_noise(inputs, atom, conds, temp_noise, design, hot)
        except (SizingError, ValueError):
            continue
        if rows["sigma_pct"] > design.matching["mirror_pct"] or fraction > design.gate_fraction:
            continue
        gate = gate_line(rows["gate"], knees)
        if min([mos.least(rows[line], line)[1] for line in MIRROR_LINES] + [mos.least(gate, "gate")[1]]) < design.headroom:
            continue
        found = {"atom": atom, "rows": rows, "gate": gate, "fraction": fraction, "noise": found_noise}
        if found_noise <= design.noise["mirrors_uv"] * 1e-6:
            if met is None or (share * atom.area, l) < (met["atom"].share * met["atom"].area, met["atom"].l):
                met = found
        elif closest is None or found_noise < closest["noise"]:
            closest = found
    if met is not None:
        return {**met, "over": False}
    if closest is None:
        raise SizingError(f"no pmos atom of at most {mos.LARGEST_AREA:g} um^2 meets the mirror's sigma of "
                          f"{design.matching['mirror_pct']:g} % with {design.headroom * 1e3:g} mV of headroom on its drains "
                          f"at A, B, VREF and IBIAS and on the gate drive")
    return {**closest, "over": True}


def knee_rows(inputs, atom: Atom, conds) -> list:
    rows = []
    for c in conds:
        table = inputs.table("nmos", c.corner, c.temp)
        device = mos.bias(table, c.point.current / atom.share, atom.w, atom.l, 0.5)
        rows.append((c, mos.knee(table, device.vgs, atom.w, atom.l)))
    return rows


def size_bias(inputs, conds, design) -> dict:
    best = None
    for w, l in mos.candidates((BIAS_LENGTH,)):
        atom = Atom("nmos", w, l, 2)
        try:
            knees = knee_rows(inputs, atom, conds)
            fraction = gate_fraction(inputs, atom, conds, atom.share, diode=False)
        except (SizingError, ValueError):
            continue
        if fraction > design.gate_fraction:
            continue
        rank = (max(k for _, k in knees), atom.area)
        if best is None or rank < best[0]:
            best = (rank, {"atom": atom, "knee": knees, "fraction": fraction})
    if best is None:
        raise SizingError(f"no nmos bias atom of L = {BIAS_LENGTH:g} um has a gate current below "
                          f"{design.gate_fraction:g} of its own")
    return best[1]


def gate_line(gate_rows, knees) -> list:
    return [(c, c.vdd - unit.vgs - knee) for (c, unit), (_, knee) in zip(gate_rows, knees)]


def tail_rows(inputs, pair: Atom, bias: Atom, conds) -> list:
    rows = []
    for c in conds:
        table = inputs.table("nmos", c.corner, c.temp)
        node, bound = mos.tail_node(table, c.point.current / 2 / pair.share, pair.w, pair.l, c.point.va)
        tail = mos.bias(table, c.point.current / bias.share, bias.w, bias.l, max(node, table.vds[0]))
        rows.append((c, node - mos.knee(table, tail.vgs, bias.w, bias.l), bound, node))
    return rows


def pair_drains(inputs, pair: Atom, tails) -> list:
    # The lowest voltage each drain of the pair may fall to: its source T plus its knee. Where the table's
    # VSB stops below T, T = V(A) - VGS(VSB_TOP) lies above the true node, which errs on the safe side.
    rows = []
    for c, _, _, vsb in tails:
        table = inputs.table("nmos", c.corner, c.temp)
        device = mos.bias(table, c.point.current / 2 / pair.share, pair.w, pair.l, 0.3, vsb)
        source = c.point.va - device.vgs
        rows.append(source + mos.knee(table, device.vgs, pair.w, pair.l, vsb))
    return rows


def load_rows(inputs, load: Atom, conds) -> list:
    # the load's diode sets the first stage's drains at VDD - VSG, the second stage's gate alike
    return [c.vdd - mos.diode(inputs.table("pmos", c.corner, c.temp), c.point.current / load.share, load.w, load.l).vgs
            for c in conds]


def load_candidates(inputs, conds, design) -> list:
    c = nominal(conds)
    found = []
    for w, l, atoms in _choices(design, "load", (1,), LOAD_LENGTHS):
        atom = Atom("pmos", w, l, 2 * atoms)
        try:
            device = mos.diode(inputs.table("pmos", "tt", 27.0), c.point.current / atom.share, w, l)
            spread = mos.pair_sigma(inputs.pelgrom["pmos"], w, l, atom.share // 2, device.gm_id)[0]
            found.append((atom, load_rows(inputs, atom, conds), device.gm * (atom.share // 2), spread))
        except (SizingError, ValueError):
            continue
    return found


def amplifier_noise(inputs, pair: Atom, load: Atom, conds, temp, design, hot) -> dict:
    c = nominal(conds, temp)
    side = c.point.current / 2
    input_device = mos.bias(inputs.table("nmos", "tt", temp), side / pair.share, pair.w, pair.l, 0.5, 0.2)
    load_device = mos.diode(inputs.table("pmos", "tt", temp), c.point.current / load.share, load.w, load.l)
    load_atoms = load.share // 2
    n_fit, p_fit = inputs.flicker("nmos", temp), inputs.flicker("pmos", temp)
    f = noise.band(*design.noise["band_hz"])
    gm1, gm3 = input_device.gm * pair.share, load_device.gm * load_atoms
    s_pair = (n_fit.flicker(f, pair.w, pair.l) + n_fit.white(input_device.gm)) / pair.share
    s_load = (p_fit.flicker(f, load.w, load.l) + p_fit.white(load_device.gm)) / load_atoms
    density = 2 * s_pair + 2 * (gm3 / gm1) ** 2 * s_load
    # with the mirrors held, an offset moves nothing
    shaped = density * noise.transfer(f, hot["vos"], 0.0, design.noise["loop_hz"][1])
    return {"vref": noise.integrate(f, shaped), "input": noise.integrate(f, density), "gm1": gm1, "gm3": gm3}


def offset(inputs, pair: Atom, load: Atom, conds) -> dict:
    c = nominal(conds)
    side = c.point.current / 2
    device = mos.bias(inputs.table("nmos", "tt", 27.0), side / pair.share, pair.w, pair.l, 0.5, 0.2)
    load_device = mos.diode(inputs.table("pmos", "tt", 27.0), c.point.current / load.share, load.w, load.l)
    load_atoms = load.share // 2
    pair_dvgs = mos.pair_sigma(inputs.pelgrom["nmos"], pair.w, pair.l, pair.share, device.gm_id)[0]
    load_dvgs = mos.pair_sigma(inputs.pelgrom["pmos"], load.w, load.l, load_atoms, load_device.gm_id)[0]
    gm1, gm3 = device.gm * pair.share, load_device.gm * load_atoms
    return {"sigma": math.hypot(pair_dvgs, gm3 / gm1 * load_dvgs), "pair": pair_dvgs, "load": load_dvgs,
            "gm1": gm1, "gm3": gm3, "gm_id": device.gm_id, "vgs": device.vgs}


def size_pair(inputs, conds, design, hot, loads, bias: Atom, temp_noise, vos_allowed) -> dict:
    met, closest, why = None, None, "its figures could not be computed"
    for w, l, share in _choices(design, "pair", PAIR_ATOMS, LENGTHS, NOISE_AREA[0]):
        pair = Atom("nmos", w, l, share)
        try:
            alone = offset(inputs, pair, loads[0][0], conds) if loads else None
            if alone is None or alone["pair"] > vos_allowed:
                why = "sigma(VOS) of the pair alone is over its share"
                continue
            tails = tail_rows(inputs, pair, bias, conds)
            c, margin, *_ = mos.least(tails, "tail headroom")
            if margin < design.headroom:
                why = f"tail headroom {margin * 1e3:.1f} mV at {c.where}"
                continue
            floors = pair_drains(inputs, pair, tails)
            fraction = gate_fraction(inputs, pair, conds, 2 * share, diode=False, vsb=0.2)
            if fraction > design.gate_fraction:
                why = f"gate current {fraction:.3g} of its drain current"
                continue
            # of the loads that leave the pair its headroom, the one that adds least to the offset
            fitting, nearest = [], None
            for load, drains, gm3, load_dvgs in loads:
                drain = [(c, d - f) for c, d, f in zip(conds, drains, floors)]
                least = mos.least(drain, "drain headroom")
                if least[1] >= design.headroom:
                    fitting.append((math.hypot(alone["pair"], gm3 / alone["gm1"] * load_dvgs), load.area, load, drain))
                elif nearest is None or least[1] > nearest[1]:
                    nearest = least
            if not fitting:
                why = f"drain headroom {nearest[1] * 1e3:.1f} mV at {nearest[0].where}" if nearest else "no load"
                continue
            _, _, load, drain = min(fitting, key=lambda item: item[:2])
            spread = offset(inputs, pair, load, conds)
            if spread["sigma"] > vos_allowed:
                why = f"sigma(VOS) {spread['sigma'] * 1e3:.3f} mV"
                continue
            found_noise = amplifier_noise(inputs, pair, load, conds, temp_noise, design, hot)
        except (SizingError, ValueError) as error:
            why = str(error)
            continue
        found = {"atom": pair, "load": load, "drain": drain, "offset": spread, "tails": tails, "fraction": fraction,
                 "noise": found_noise}
        if found_noise["vref"] <= design.noise["amplifier_uv"] * 1e-6:
            if met is None or (share * pair.area, l) < (met["atom"].share * met["atom"].area, met["atom"].l):
                met = found
        elif closest is None or found_noise["vref"] < closest["noise"]["vref"]:
            closest = found
    if met is not None:
        return {**met, "over": False}
    if closest is None and "pair" in design.held:
        w, l, share = design.held["pair"]
        raise SizingError(f"the held input pair of {share} atoms of {w:g}/{l:g} um a side misses a line: {why}, "
                          f"against {design.headroom * 1e3:g} mV and sigma(VOS) = {vos_allowed * 1e3:.3f} mV")
    if closest is None:
        raise SizingError(f"no nmos input pair of up to {PAIR_ATOMS[-1]} atoms a side meets sigma(VOS) = "
                          f"{vos_allowed * 1e3:.3f} mV with {design.headroom * 1e3:g} mV of headroom on its tail and "
                          f"on its drains over some pmos load")
    return {**closest, "over": True}


def pull_up(inputs, conds, stack: int) -> list:
    # a stack of k devices is taken as one of k·L, whose current in strong inversion falls as 1/L;
    # the tables stop at L = 10 um
    w, l = PULL_UP
    rows = []
    for c in conds:
        table = inputs.table("pmos", c.corner, c.temp)
        rows.append((c, table.lookup(c.vdd, c.vdd, 0.0, l)[0] * w / stack))
    return rows


def size_startup(inputs, conds, design) -> dict:
    for units in SENSE_UNITS:
        for stack in PULL_UP_STACK:
            pulls = pull_up(inputs, conds, stack)
            shares = [(c, pull / (units * c.point.q1 / design.units)) for c, pull in pulls]
            if max(share for _, share in shares) <= SENSE_SHARE:
                return {"units": units, "stack": stack, "pulls": pulls, "shares": shares,
                        "kick": size_kick(inputs, conds, design), "inverter": inverter(inputs, conds)}
    raise SizingError(f"the start-up's pull-up of {PULL_UP_STACK[-1]} stacked devices carries more than "
                      f"{SENSE_SHARE:g} of the current of {SENSE_UNITS[-1]} sense units at some corner")


def size_kick(inputs, conds, design) -> dict:
    # the kick device sources into A while the sense node is high; its gate sits at VDD once the reference runs
    best = None
    for l in LENGTHS:
        for w in KICK_WIDTHS:
            on, off = [], []
            for c in conds:
                table = inputs.table("pmos", c.corner, c.temp)
                vsd = c.vdd - c.point.va
                on.append((c, table.lookup(c.vdd, vsd, 0.0, l)[0] * w / c.point.current))
                off.append((c, table.lookup(0.0, vsd, 0.0, l)[0] * w / c.point.current))
            if min(x for _, x in on) >= KICK_SHARE and max(x for _, x in off) <= design.gate_fraction:
                rank = (w * l, -l)
                if best is None or rank < best[0]:
                    best = (rank, {"w": w, "l": l, "on": on, "off": off})
    if best is None:
        raise SizingError(f"no kick device carries {KICK_SHARE:g} of the branch current when on and less than "
                          f"{design.gate_fraction:g} of it when off")
    return best[1]


def inverter(inputs, conds) -> dict:
    (wn, ln), (wp, lp) = INVERTER["nmos"], INVERTER["pmos"]
    rows = []
    for c in conds:
        n_table, p_table = inputs.table("nmos", c.corner, c.temp), inputs.table("pmos", c.corner, c.temp)
        leak = n_table.lookup(OFF_VGS, c.vdd, 0.0, ln)[0] * wn
        drive = p_table.lookup(c.vdd, 0.05, 0.0, lp)[0] * wp
        rows.append((c, leak / drive))
    if max(x for _, x in rows) > INVERTER_LEAK:
        raise SizingError(f"the start-up inverter's nmos leaks more than {INVERTER_LEAK:g} of its pmos drive with "
                          f"its gate at {OFF_VGS:g} V")
    return {"nmos": INVERTER["nmos"], "pmos": INVERTER["pmos"], "rows": rows}


def second_bias(inputs, conds, design, atom: Atom, width: float, length: float) -> dict:
    # a string of rppd units from VDD into the diode that biases the tail and the pull-down: a pull-down
    # biased from G closes a positive loop through G, and at power-up G at VDD leaves the amplifier dead
    middle = next(c for c in conds if c.corner == "tt" and c.temp == 27.0 and c.vdd == design.vdd[1])
    target = middle.point.current * design.second_share
    vgs = mos.diode(inputs.table("nmos", "tt", 27.0), target, atom.w, atom.l).vgs
    units = max(1, round((middle.vdd - vgs) / (target * inputs.rppd["tt"].resistance(27.0, width, length))))
    return {"units": units, "target": target, "rows": string_currents(inputs, conds, atom, units, target, width, length)}


# the string's current into its diode at each condition
def string_currents(inputs, conds, atom: Atom, units: int, target: float, width: float, length: float) -> list:
    rows = []
    for c in conds:
        table = inputs.table("nmos", c.corner, c.temp)
        resistance = units * inputs.rppd[c.res_corner].resistance(c.temp, width, length)

        def excess(current):
            return c.vdd - mos.diode(table, current, atom.w, atom.l).vgs - current * resistance

        low, high = target / 3, 3 * target
        if excess(low) < 0 or excess(high) > 0:
            raise SizingError(f"the second stage's bias of {units} rppd units has no current near "
                              f"{target * 1e6:.3g} uA at {c.where}")
        for _ in range(60):
            mid = math.sqrt(low * high)
            low, high = (mid, high) if excess(mid) > 0 else (low, mid)
        rows.append((c, math.sqrt(low * high)))
    return rows


def pull_down_knees(inputs, atom: Atom, rows) -> list:
    found = []
    for c, current in rows:
        table = inputs.table("nmos", c.corner, c.temp)
        found.append((c, mos.knee(table, mos.bias(table, current, atom.w, atom.l, 0.5).vgs, atom.w, atom.l)))
    return found


def currents(conds, design, startup, second) -> list:
    rows = []
    for c, (_, pull), (_, stage) in zip(conds, startup["pulls"], second["rows"]):
        branch = c.point.current
        mirrors = (3 + design.ibias_copies) * branch
        # the diode carries the string's current, the tail and the second stage twice that
        amplifier = 5 * stage
        sense = startup["units"] * c.point.q1 / design.units
        rows.append({"where": c.where, "corner": c.corner, "temp": c.temp, "vdd": c.vdd, "branch": branch,
                     "mirrors": mirrors, "amplifier": amplifier, "startup": pull + sense,
                     "total": mirrors + amplifier + pull + sense})
    return rows
