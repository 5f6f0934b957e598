from __future__ import annotations

import math
from dataclasses import replace

import numpy as np

from . import circuit, core, mos, noise, point, units
from .core import Errors, SizingError
from .design import Design, read

SWEEP_STEP = 5.0
NOMINAL_LENGTH = 20.0
STEP = 1e-4


def scale_for(inputs, corner: str, width: float, length: float):
    reference = inputs.rppd["tt"].resistance(27.0, width, length)
    table = inputs.rppd[corner]
    return lambda temp: table.resistance(temp, width, length) / reference


def _limits(design: Design) -> units.Limits:
    r = design.resistors
    return units.Limits(r["b_tolerance"], r["strings"], r["series"], r["units"], r["share_gain_rise_pct"] / 100,
                        r["width_um"], r["length_um"][0], r["length_um"][1])


def response(hbt, network, temp, build, step=STEP) -> float:
    return core.response(hbt, network, temp, build, step)


def gains(hbt, network, temp) -> dict:
    return {"vos": response(hbt, network, temp, lambda s: Errors(vos=s)),
            "veb1": response(hbt, network, temp, lambda s: Errors(veb1=s)),
            "veb2": response(hbt, network, temp, lambda s: Errors(veb2=s)),
            "mirror": [closed for closed, _ in noise.mirror_gains(hbt, network, temp)]}


def resistor_gain(hbt, network, temp, field: str) -> float:
    def build_network(step):
        return replace(network, **{field: getattr(network, field) * (1 + step)})
    base = core.solve(hbt, network, temp)
    plus = core.solve(hbt, build_network(STEP), temp, start=base).vref
    minus = core.solve(hbt, build_network(-STEP), temp, start=base).vref
    return (plus - minus) / (2 * STEP)


def corner_sweeps(inputs, design, network_for, temps) -> dict:
    found = {}
    for corner in design.corners:
        points = core.sweep(inputs.hbt[corner], network_for(corner), temps)
        values = [p.vref for p in points]
        turning = temps[int(np.argmax(values))]
        found[corner] = {"tc_ppm": core.box_tc_ppm(temps, values), "vref_low_v": values[0], "vref_high_v": values[-1],
                         "vref_27c_v": float(np.interp(27.0, temps, values)), "turning_c": float(turning),
                         "vref_max_v": max(values), "vref_min_v": min(values),
                         "current_ua": [float(np.interp(t, temps, [p.current for p in points])) * 1e6
                                        for t in (design.temps[0], 27.0, design.temps[1])],
                         "q1_ua": [float(np.interp(t, temps, [p.q1 for p in points])) * 1e6
                                   for t in (design.temps[0], 27.0, design.temps[1])]}
    return found


def size(design: Design, inputs) -> dict:
    tt = inputs.hbt["tt"]
    width, (shortest, longest) = design.resistors["width_um"], design.resistors["length_um"]
    limits = _limits(design)
    temps = np.arange(design.temps[0], design.temps[1] + SWEEP_STEP / 2, SWEEP_STEP)

    # null temperature and resistor units, twice, the second time with the drawn unit's own TC
    length = min(max(NOMINAL_LENGTH, shortest), longest)
    for _ in range(2):
        scale = scale_for(inputs, "tt", width, length)
        design_point = point.pick(tt, scale, design.ptat, design.window, design.temps)
        found = units.search(tt, design_point, inputs.rppd["tt"], limits, scale)
        length = found.strings.length
    strings = found.strings
    scale = scale_for(inputs, "tt", width, strings.length)
    units.check_b(strings.b, design_point.b0, limits.b_tolerance)

    def network_for(corner):
        return strings.network(scale_for(inputs, corner, width, strings.length))

    network = network_for("tt")
    t0_point = core.solve(tt, network, design_point.t0)
    point.check_window(t0_point.vref, design.window)
    rounding = units.rounding_cost(tt, design_point, strings, scale, temps)
    sweeps = corner_sweeps(inputs, design, network_for, temps)
    floors = {}
    for corner in design.corners:
        own_scale = scale_for(inputs, corner, width, strings.length)
        own = point.pick(inputs.hbt[corner], own_scale, design.ptat, (0.0, design.vdd[0]), design.temps)
        values = [p.vref for p in core.sweep(inputs.hbt[corner], own.network(own_scale), temps)]
        floors[corner] = {"b0": own.b0, "t0_c": own.t0, "tc_ppm": core.box_tc_ppm(temps, values)}

    # gains at T0
    found_gains = gains(tt, network, design_point.t0)
    closed = {"vos": core.offset_gain(strings.b, strings.m), "veb1": core.veb1_gain(strings.b, strings.m)}
    vref = t0_point.vref

    # matching budget
    sigma_unit = inputs.hbt_sigma
    hbt_part = math.hypot(found_gains["veb1"] * sigma_unit / math.sqrt(design.units),
                          found_gains["veb2"] * sigma_unit / math.sqrt(design.units * design.ratio)) / vref
    r_single = inputs.rppd_mismatch.sigma_ratio(width, strings.length) / math.sqrt(2)
    r_parts = {"R1": (resistor_gain(tt, network, design_point.t0, "r1"), strings.n1 * strings.p),
               "R4": (resistor_gain(tt, network, design_point.t0, "r4"), strings.n4),
               "R2, R3 own": (resistor_gain(tt, network, design_point.t0, "own"), 2 * strings.own)}
    if strings.shared:
        r_parts["R2, R3 shared"] = (resistor_gain(tt, network, design_point.t0, "shared"), strings.shared)
    r_part = math.sqrt(sum((g * r_single / math.sqrt(n)) ** 2 for g, n in r_parts.values())) / vref
    if r_part > design.matching["resistor_pct"] / 100:
        raise SizingError(f"the rppd units give sigma(VREF)/VREF = {r_part * 100:.3f} %, over their share of "
                          f"{design.matching['resistor_pct']:g} %")

    conds = circuit.conditions(inputs, network_for, design)
    q1_passives = {f"hbt_{circuit.SECTIONS[h]}_res_{circuit.SECTIONS[r]}":
                   [core.solve(inputs.hbt[h], network_for(r), t).q1 * 1e6 for t in (design.temps[0], 27.0, design.temps[1])]
                   for h in design.corners for r in design.corners}
    # the headroom lines hold at the crossed corners as well
    every = conds + circuit.crossed(inputs, network_for, design)
    temp_noise = design.noise["temp_c"]
    hot = {"vos": response(tt, network, temp_noise, lambda s: Errors(vos=s)),
           "mirror": noise.mirror_gains(tt, network, temp_noise)}
    bias = circuit.size_bias(inputs, conds, design)
    second = circuit.second_bias(inputs, every, design, bias["atom"], width, strings.length)
    knees = circuit.pull_down_knees(inputs, bias["atom"], second["rows"])
    pmos = circuit.size_pmos(inputs, every, design, found_gains, hot, vref, temp_noise, knees)
    second["rows"] = second["rows"][:len(conds)]
    for corner in design.corners:
        sweeps[corner]["tc_mirrors_ppm"] = [
            core.box_tc_ppm(temps, [p.vref for p in circuit.mirror_sweep(inputs, pmos["atom"], inputs.hbt[corner],
                                                                         network_for(corner), corner, vdd, temps)])
            for vdd in design.vdd]
    target = design.matching["sigma_vref_pct"] / 100
    mirror_part = pmos["rows"]["sigma_pct"] / 100
    rest = target ** 2 - hbt_part ** 2 - mirror_part ** 2 - r_part ** 2
    if rest <= 0:
        raise SizingError(f"sigma(VREF) of the HBTs ({hbt_part * 100:.3f} %), the mirrors ({mirror_part * 100:.3f} %) "
                          f"and the resistors ({r_part * 100:.3f} %) leaves nothing of {target * 100:g} % for the offset")
    vos_allowed = min(design.matching["sigma_vos_mv"] * 1e-3, math.sqrt(rest) * vref / abs(found_gains["vos"]))
    loads = circuit.load_candidates(inputs, conds, design)
    pair = circuit.size_pair(inputs, conds, design, hot, loads, bias["atom"], temp_noise, vos_allowed)
    pair["load_fraction"] = circuit.gate_fraction(inputs, pair["load"], conds, pair["load"].share)
    vos_part = abs(found_gains["vos"]) * pair["offset"]["sigma"] / vref
    total = math.sqrt(hbt_part ** 2 + mirror_part ** 2 + r_part ** 2 + vos_part ** 2)

    # start-up and currents
    startup = circuit.size_startup(inputs, conds, design)
    current_rows = circuit.currents(conds, design, startup, second)
    nominal_row = next(r for r in current_rows if r["corner"] == "tt" and r["temp"] == 27.0 and r["vdd"] == design.vdd[1])
    hot_rows = [r for r in current_rows if r["corner"] == "ff" and r["temp"] == design.temps[1]]
    if not hot_rows:
        raise SizingError("the design has no ff corner at the hot end for the current limit")
    hot_row = max(hot_rows, key=lambda r: r["total"])
    mos.check_current(nominal_row["total"], design.current["budget_ua"] * 1e-6, nominal_row["where"])
    mos.check_current(hot_row["total"], design.current["limit_ua"] * 1e-6, hot_row["where"])
    # the hot end at the supply's top, where the bias string and the pull-ups draw most
    top = [replace(c, vdd=design.current["supply_top_v"]) for c in conds
           if c.corner == "ff" and c.temp == design.temps[1] and c.vdd == design.vdd[1]]
    stage = circuit.string_currents(inputs, top, bias["atom"], second["units"], second["target"], width, strings.length)
    top_rows = circuit.currents(top, design, {**startup, "pulls": circuit.pull_up(inputs, top, startup["stack"])}, {"rows": stage})
    top_row = max(top_rows, key=lambda r: r["total"])
    mos.check_current(top_row["total"], design.current["limit_ua"] * 1e-6, top_row["where"])

    # headroom lines
    lines = {"gate": pmos["gate"], **{line: pmos["rows"][line] for line in circuit.MIRROR_LINES},
             "tail": [(c, m) for c, m, *_ in pair["tails"]], "drain": pair["drain"]}
    for name, rows in lines.items():
        c, m = mos.least(rows, name)
        mos.check_margin(name, m, design.headroom, c.where)

    f = noise.band(*design.noise["band_hz"])
    core_parts = noise.core_noise(tt, network, temp_noise, f, design.noise["loop_hz"][1])
    core_total = math.sqrt(sum(v ** 2 for v in core_parts.values()))
    noise_sum = math.sqrt(core_total ** 2 + pair["noise"]["vref"] ** 2 + pmos["noise"] ** 2)
    if total > target * (1 + 1e-9):
        raise SizingError(f"sigma(VREF)/VREF = {total * 100:.3f} % is over its target of {target * 100:g} %")
    flags = []
    for name, value, key in (("core", core_total, "core_uv"), ("amplifier", pair["noise"]["vref"], "amplifier_uv"),
                             ("mirror", pmos["noise"], "mirrors_uv"), ("summed", noise_sum, "sum_uv")):
        if value > design.noise[key] * 1e-6:
            flags.append(f"{name} noise of {value * 1e6:.1f} uV at {temp_noise:g} C is over its target of "
                         f"{design.noise[key]:g} uV")
    amplifier = nominal_row["amplifier"] * 1e6
    low, high = design.current["amplifier_ua"]
    if not low <= amplifier <= high:
        flags.append(f"the amplifier draws {amplifier:.2f} uA at 27 C, tt, outside its {low:g} to {high:g} uA")
    if nominal_row["startup"] * 1e6 > design.current["startup_ua"]:
        flags.append(f"the start-up draws {nominal_row['startup'] * 1e6:.2f} uA at 27 C, tt, over its "
                     f"{design.current['startup_ua']:g} uA")

    return {"design": design, "point": design_point, "strings": strings, "search": found, "rounding": rounding,
            "network": network, "t0_point": t0_point, "sweeps": sweeps, "floors": floors, "gains": found_gains,
            "closed": closed, "hbt_part": hbt_part, "r_single": r_single, "r_parts": r_parts, "r_part": r_part,
            "pmos": pmos, "bias": bias, "second": second, "pair": pair, "vos_allowed": vos_allowed, "vos_part": vos_part,
            "mirror_part": mirror_part, "sigma_total": total, "startup": startup,
            "currents": current_rows, "nominal_current": nominal_row, "hot_current": hot_row, "top_current": top_row, "lines": lines,
            "core_noise": core_parts, "core_total": core_total, "noise_sum": noise_sum, "conditions": conds,
            "every": every, "knees": knees, "q1_passives": q1_passives, "hbt_sigma": sigma_unit, "flags": flags}
