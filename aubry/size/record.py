from __future__ import annotations

import math
from pathlib import Path

from aubry.devices import toml

from . import mos
from .core import SizingError

SWEPT = ("mirror", "load", "pair")
WIDTH_GRID, LENGTH_GRID = 0.02, 0.01  # um; the load is drawn in two halves
THESIS = "Analog integrated circuit design in ultra-thin oxide CMOS technologies with significant direct tunneling-induced gate current"


def r(value, digits: int = 5) -> float:
    value = float(value)
    if not math.isfinite(value):
        raise SizingError(f"the sized record would hold {value}")
    return float(f"{value:.{digits}g}")


def scaled(value: float, area: float, grid: float) -> float:
    return round(round(value * math.sqrt(area) / grid) * grid, 4)


def _least(rows) -> tuple[float, str]:
    c, margin = mos.least(rows, "margin")
    return margin, c.where


def devices(result) -> dict:
    design, pmos, bias, pair, startup = (result[key] for key in ("design", "pmos", "bias", "pair", "startup"))
    p, n, q, load = pmos["atom"], bias["atom"], pair["atom"], pair["load"]
    miller = design.miller
    nominal = pmos["rows"]["nominal"]

    def mos_row(kind, atom, atoms, count, current, nets, about):
        return {"kind": kind, "w_um": atom.w, "l_um": atom.l, "atoms": atoms, "count": count,
                "current_ua": r(current * 1e6), "nets": nets, "about": about}

    branch = result["nominal_current"]["branch"]
    second = result["second"]
    stage = next(x for c, x in second["rows"] if c.where == result["nominal_current"]["where"])
    kick = startup["kick"]
    (wn, ln), (wp, lp) = startup["inverter"]["nmos"], startup["inverter"]["pmos"]
    found = {
        "q1": {"kind": "npn13G2", "units": design.units, "nets": "A A VSS", "about": "diode, base and collector at A"},
        "q2": {"kind": "npn13G2", "units": design.units * design.ratio, "nets": "E E VSS",
               "about": "diode, base and collector at the foot E of R1"},
        "mirror": mos_row("sg13_lv_pmos", p, p.share, 3 + design.ibias_copies, branch, "out G VDD VDD",
                          "I1 into A, I2 into B, I3 into VREF, and each IBIAS copy; one unit is atoms in parallel"),
        "load": mos_row("sg13_lv_pmos", load, load.share // 2, 2, branch / 2, "D1 D1 VDD VDD and C D1 VDD VDD",
                        "first-stage mirror load, diode on the side of the input at A"),
        "second_p": {**mos_row("sg13_lv_pmos", load, 1, 1, 2 * stage, "G C VDD VDD",
                            "second stage, gate at the first stage's output C"), "w_um": 2 * load.w},
        "pair": mos_row("sg13_lv_nmos", q, q.share, 2, branch / 2, "D1 A T VSS and C B T VSS", "input pair"),
        "tail": mos_row("sg13_lv_nmos", n, 2, 1, 2 * stage, "T NS VSS VSS", "tail of the input pair"),
        "second_n": mos_row("sg13_lv_nmos", n, 2, 1, 2 * stage, "G NS VSS VSS",
                            "second stage, pulls the mirror gates G down to its knee"),
        "second_diode": mos_row("sg13_lv_nmos", n, 1, 1, stage, "NS NS VSS VSS", "bias diode of the tail and the pull-down"),
        "second_bias": {"kind": "rppd", "w_um": result["strings"].width, "l_um": result["strings"].length,
                        "units": second["units"], "nets": "VDD NS VSS",
                        "about": "rppd units in series from VDD into the bias diode NS of the tail and the pull-down"},
        "miller": {"kind": "cap_cmim", "w_um": miller["unit_w_um"], "l_um": miller["unit_l_um"], "units": miller["units"],
                   "area_um2": r(miller["unit_w_um"] * miller["unit_l_um"] * miller["units"]), "nets": "G C",
                   "about": "Miller capacitor between the mirror gates G (top plate) and the first stage's output C, units in parallel"},
        "filter": {"kind": "sg13_lv_pmos", "w_um": design.filter["w_um"], "l_um": design.filter["l_um"],
                   "atoms": design.filter["atoms"], "count": 1, "nets": "VSS VREF VSS VSS",
                   "about": "VREF's filter: pmos gates on VREF over their n-well on VSS, about 1.6 pF an atom at 27 C"},
        "sense": {"kind": "npn13G2", "units": startup["units"], "nets": "S A VSS",
                  "about": "start-up sense, base at A, a copy of a Q1 unit's current"},
        "pull_up": {"kind": "sg13_lv_pmos", "w_um": 0.5, "l_um": 10.0, "stack": startup["stack"],
                    "nets": "S VSS VDD VDD", "about": "start-up pull-up, gates at VSS, devices in series"},
        "inverter_n": {"kind": "sg13_lv_nmos", "w_um": wn, "l_um": ln, "nets": "K S VSS VSS", "about": "start-up inverter"},
        "inverter_p": {"kind": "sg13_lv_pmos", "w_um": wp, "l_um": lp, "nets": "K S VDD VDD", "about": "start-up inverter"},
        "kick": {"kind": "sg13_lv_pmos", "w_um": kick["w"], "l_um": kick["l"], "nets": "A K VDD VDD",
                 "about": "start-up kick into A while the sense node S is high"},
    }
    if design.area_factor != 1.0:
        for role in SWEPT:
            found[role]["w_um"] = scaled(found[role]["w_um"], design.area_factor, WIDTH_GRID)
            found[role]["l_um"] = scaled(found[role]["l_um"], design.area_factor, LENGTH_GRID)
    return found


# Pelgrom: the swept groups' spread falls as one over the root of their area
def sigma(result) -> dict:
    design, pmos, pair = result["design"], result["pmos"], result["pair"]
    root = math.sqrt(design.area_factor)
    mirror, offset = result["mirror_part"] / root, result["vos_part"] / root
    total = math.sqrt(result["hbt_part"] ** 2 + result["r_part"] ** 2 + mirror ** 2 + offset ** 2)
    return {"target_pct": design.matching["sigma_vref_pct"], "area_factor": design.area_factor,
            "total_pct": r(total * 100, 4), "hbt_pct": r(result["hbt_part"] * 100, 4), "mirror_pct": r(mirror * 100, 4),
            "resistor_pct": r(result["r_part"] * 100, 4), "offset_pct": r(offset * 100, 4),
            "vos_mv": r(pair["offset"]["sigma"] / root * 1e3, 4), "vos_allowed_mv": r(result["vos_allowed"] * 1e3, 4),
            "hbt_unit_mv": r(result["hbt_sigma"] * 1e3, 4), "rppd_unit_pct": r(result["r_single"] * 100, 4),
            "mirror_unit_pct": r(pmos["rows"]["single_pct"] / root, 4)}


def gate(result) -> dict:
    # IG of a device over the branch current: its atoms' IG/ID times its share of the branch
    pmos, bias, pair = result["pmos"]["fraction"], result["bias"]["fraction"], result["pair"]["fraction"]
    load = result["pair"]["load_fraction"]
    shares = {"mirror": (pmos, 1.0), "load": (load, 0.5), "second_p": (load, 1.0),
              "pair": (pair, 0.5), "tail": (bias, 1.0), "second_n": (bias, 1.0), "second_diode": (bias, 0.5)}
    found = {"fraction_max": result["design"].gate_fraction,
             **{role: r(fraction * share, 3) for role, (fraction, share) in shares.items()},
             "kick_off": r(max(x for _, x in result["startup"]["kick"]["off"]), 3)}
    return found


def record(result) -> dict:
    design, dp, strings, rounding = (result[key] for key in ("design", "point", "strings", "rounding"))
    gains, closed = result["gains"], result["closed"]
    pmos, pair = result["pmos"], result["pair"]
    lines = {name: _least(rows) for name, rows in result["lines"].items()}
    flags = result["flags"]
    out = {
        "design": {"cell": design.cell, "kit": design.kit, "source": design.path, "array": design.array,
                   "q1_units": design.units, "q2_units": design.units * design.ratio, "ratio": design.ratio,
                   "vdd_v": list(design.vdd), "temp_c": list(design.temps), "corners": list(design.corners)},
        "core": {"t0_c": r(dp.t0, 4), "vref_target_v": r(dp.vref), "veb1_t0_v": r(dp.veb1), "dveb_t0_mv": r(dp.dveb * 1e3),
                 "dveb1_dt_mv_per_k": r(dp.dveb1_dt * 1e3), "ddveb_dt_uv_per_k": r(dp.ddveb_dt * 1e6),
                 "b0": r(dp.b0), "m0": r(dp.m0), "r1_kohm_t0": r(dp.r1 / 1e3), "ptat_ua_t0": r(dp.current * 1e6),
                 "pick": dp.reason},
        "resistors": {"device": "rppd", "unit_w_um": strings.width, "unit_l_um": strings.length,
                      "unit_kohm_27c": r(strings.unit / 1e3), "unit_kohm_t0": r(strings.unit_t0 / 1e3),
                      "n1": strings.n1, "p": strings.p, "n2": strings.n2, "r2_own": strings.own,
                      "r2_shared": strings.shared, "n4": strings.n4, "units": strings.count,
                      "b": r(strings.b), "m": r(strings.m), "b_error": r(strings.b - dp.b0, 3),
                      "b_tolerance": design.resistors["b_tolerance"],
                      "least_own_kohm": r(result["search"].least_own / 1e3),
                      "tc_b0_ppm": r(rounding["tc_b0_ppm"], 4), "tc_units_ppm": r(rounding["tc_units_ppm"], 4),
                      "tc_rounding_ppm": r(rounding["tc_units_ppm"] - rounding["tc_b0_ppm"], 3),
                      "vref_units_v": r(result["t0_point"].vref), "candidates": result["search"].tried,
                      "candidates_met": result["search"].met},
        "corners": {corner: {"tc_ppm": r(v["tc_ppm"], 4), "tc_mirrors_ppm": [r(x, 4) for x in v["tc_mirrors_ppm"]],
                             "vref_27c_v": r(v["vref_27c_v"]),
                             "vref_low_v": r(v["vref_low_v"]), "vref_high_v": r(v["vref_high_v"]),
                             "vref_max_v": r(v["vref_max_v"]), "vref_min_v": r(v["vref_min_v"]),
                             "turning_c": v["turning_c"], "branch_ua_low_27c_high": [r(x) for x in v["current_ua"]],
                             "q1_ua_low_27c_high": [r(x) for x in v["q1_ua"]],
                             "floor_b0": r(result["floors"][corner]["b0"]),
                             "floor_tc_ppm": r(result["floors"][corner]["tc_ppm"], 4)}
                    for corner, v in result["sweeps"].items()},
        "q1_ua_low_27c_high": {key: [r(x) for x in values] for key, values in result["q1_passives"].items()},
        "gains": {"offset": r(gains["vos"], 4), "veb1": r(gains["veb1"], 4), "veb2": r(gains["veb2"], 4),
                  "offset_closed": r(closed["vos"], 4), "veb1_closed": r(closed["veb1"], 4),
                  "mirror_v": [r(g, 4) for g in gains["mirror"]]},
        "sigma": sigma(result),
        "devices": devices(result),
        "headroom": {"least_mv": r(design.headroom * 1e3, 3),
                     **{name: {"margin_mv": r(m * 1e3, 4), "at": where} for name, (m, where) in lines.items()}},
        "current": {"budget_ua": design.current["budget_ua"], "limit_ua": design.current["limit_ua"],
                    "nominal_ua": r(result["nominal_current"]["total"] * 1e6, 4),
                    "nominal_at": result["nominal_current"]["where"],
                    "hot_ua": r(result["hot_current"]["total"] * 1e6, 4), "hot_at": result["hot_current"]["where"],
                    "top_ua": r(result["top_current"]["total"] * 1e6, 4), "top_at": result["top_current"]["where"],
                    "amplifier_ua": r(result["nominal_current"]["amplifier"] * 1e6, 4),
                    "startup_ua": r(result["nominal_current"]["startup"] * 1e6, 4)},
        "gate": gate(result),
        "noise": {"temp_c": design.noise["temp_c"], "band_hz": list(design.noise["band_hz"]),
                  "loop_hz": design.noise["loop_hz"][1],
                  "core_uv": r(result["core_total"] * 1e6, 4), "amplifier_uv": r(pair["noise"]["vref"] * 1e6, 4),
                  "mirrors_uv": r(pmos["noise"] * 1e6, 4), "sum_uv": r(result["noise_sum"] * 1e6, 4),
                  "amplifier_input_uv": r(pair["noise"]["input"] * 1e6, 4),
                  "targets_uv": [design.noise[key] for key in ("core_uv", "amplifier_uv", "mirrors_uv", "sum_uv")],
                  "core": {name.replace(", ", "_").replace(" ", "_").lower(): r(value * 1e6, 4)
                           for name, value in result["core_noise"].items()}},
        "flags": {"count": len(flags), "text": flags},
    }
    return out


def text(result, command: str) -> str:
    return f"# generated by `{command}` from {result['design'].path} and the device runs of `make characterise`; do not edit\n" \
        + toml(record(result))


def write(result, sized, document, command: str) -> None:
    body, page = text(result, command), markdown(result, command)
    for path, content in ((sized, body), (document, page)):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(content)


def _table(header: list, rows: list) -> list:
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines + [""]


def markdown(result, command: str) -> str:
    data = record(result)
    core, res, sigma, noise, current = (data[key] for key in ("core", "resistors", "sigma", "noise", "current"))
    gains = data["gains"]
    d = result["design"]
    out = [f"<!-- generated by `{command}` from {d.path}; do not edit -->", "", "# Sizing of the reference", "",
           f"The reference is the Banba-type current-mode bandgap of {THESIS} (Bohannon, 2011), sections 3.3.5 and "
           f"4.7, with Q1 of {d.units} npn13G2 units, Q2 of {d.units * d.ratio} and a two-stage error amplifier. "
           "The figures below come from the kit's models through `make characterise` and were computed by "
           f"`{command}`. The core's VREF over temperature and its offset gain are checked against an ngspice run "
           "of the same ideal core; the benches of the whole reference are not built yet.", "",
           "## Core", "",
           "The null temperature T0 is where VEB1 meets VREF, so that R2 and R3 carry no current there "
           "(thesis, section 4.7, equation 4.9). B nulls the slope of VREF at T0 (equation 4.7) with the slopes of "
           "VEB1 and dVEB taken along the PTAT current that R1 sets, rppd's own TC included. "
           f"{core['pick']}.", ""]
    out += _table(["relation", "inputs", "result"], [
        ["dVEB = VEB1 − VEB2 at T0", f"T0 = {core['t0_c']} °C, {core['ptat_ua_t0']} µA in R1", f"{core['dveb_t0_mv']} mV"],
        ["VEB1(T0)", f"{d.units} units", f"{core['veb1_t0_v']} V"],
        ["slopes at T0", "local quadratic over ±15 K", f"dVEB1/dT = {core['dveb1_dt_mv_per_k']} mV/K, "
                                                         f"d dVEB/dT = {core['ddveb_dt_uv_per_k']} µV/K"],
        ["B0 = −3 (dVEB1/dT) / (d dVEB/dT), equation 4.7", "the slopes", f"{core['b0']}"],
        ["M0 = VEB1 / dVEB, equation 4.9", "VREF = VEB1(T0)", f"{core['m0']}"],
        ["R1 = dVEB(T0) / I", f"I = {core['ptat_ua_t0']} µA", f"{core['r1_kohm_t0']} kΩ"],
        ["VREF = (B dVEB + 3 VEB1) / (B/M + 3), equation 4.6", f"B = {res['b']}, M = {res['m']}", f"{res['vref_units_v']} V"],
    ])
    out += ["## Resistor units", "",
            f"R1 is {res['p']} parallel strings of {res['n1']} series rppd units under one strap; R2 and R3 are "
            f"{res['n2']} units each, of which {res['r2_shared']} series units on the VREF side are shared, so that "
            f"each keeps {res['r2_own']} own units (thesis, section 4.8.4). The shared part counts twice, because "
            "it carries the currents of both. The own part keeps the offset gain within "
            f"{d.resistors['share_gain_rise_pct']:g} % of that of unshared resistors (at least "
            f"{res['least_own_kohm']} kΩ). The search tried {res['candidates']} (n1, p) pairs.", ""]
    out += _table(["quantity", "value"], [
        ["unit", f"{res['unit_w_um']} × {res['unit_l_um']} µm, {res['unit_kohm_27c']} kΩ at 27 °C"],
        ["B = n2 p / n1", f"{res['b']} (B0 {core['b0']}, error {res['b_error']}, bound ±{res['b_tolerance']})"],
        ["M = n4 p / n1", f"{res['m']} (M0 {core['m0']}), n4 = {res['n4']}"],
        ["units in all", f"{res['units']}"],
        ["box TC at tt, B0 and M0", f"{res['tc_b0_ppm']} ppm/°C"],
        ["box TC at tt, whole units", f"{res['tc_units_ppm']} ppm/°C (rounding costs {res['tc_rounding_ppm']} ppm/°C)"],
    ])
    out += ["## Corners", "",
            "VREF over −40…125 °C from the core with an ideal amplifier and ideal mirrors, the resistors at the "
            "corner's rppd section and the HBTs at its HBT section. The floor is the box TC with that corner's own "
            "zero-slope B. With the mirrors' drains, I2 and I3 carry what the sized mirror atom carries at their own "
            "drain voltages (B and VREF) with the gate set by I1 at A, from the sg13_lv tables at −40, 27 and 125 °C "
            "and a quadratic between them.", ""]
    out += _table(["corner", "box TC (ppm/°C)", f"with the mirrors' drains at {d.vdd[0]:g} / {d.vdd[1]:g} V (ppm/°C)",
                   "VREF at 27 °C (V)", "VREF at −40 / 125 °C (V)", "turning point (°C)", "floor (ppm/°C)"],
                  [[c, v["tc_ppm"], " / ".join(str(x) for x in v["tc_mirrors_ppm"]), v["vref_27c_v"],
                    f"{v['vref_low_v']} / {v['vref_high_v']}", v["turning_c"], v["floor_tc_ppm"]]
                   for c, v in data["corners"].items()])
    out += ["## Matching", "",
            "Each gain is the change of VREF for a unit change of its source, from the core's operating point at T0 "
            "with the loop closed; the offset is V(A) − V(B), and a positive one lowers the PTAT voltage across R1, "
            "so its gain is negative. The closed forms B/(B/M + 3) and (B + 3)/(B/M + 3) hold VEB1 fixed; the offset "
            "also moves the PTAT current and so VEB1 (by rd/R1 = 1/ln N of it), which the solved gain includes. "
            "MOS pairs follow Pelgrom's spread (thesis, equation 3.20) with the fitted AVT and Abeta and ID/gm "
            "in place of (VGS − VT)/2.", ""]
    out += _table(["source", "spread", "gain", "share of σ(VREF)/VREF"], [
        ["VEB of Q1 and Q2", f"{sigma['hbt_unit_mv']} mV a unit", f"{gains['veb1']} and {gains['veb2']} "
                                                                 f"(closed form {gains['veb1_closed']})", f"{sigma['hbt_pct']} %"],
        ["amplifier offset", f"{sigma['vos_mv']} mV (allowed {sigma['vos_allowed_mv']})",
         f"{gains['offset']} (closed form {gains['offset_closed']})", f"{sigma['offset_pct']} %"],
        ["mirrors I1, I2, I3", f"{sigma['mirror_unit_pct']} % a unit", ", ".join(f"{g} V" for g in gains["mirror_v"]),
         f"{sigma['mirror_pct']} %"],
        ["rppd units", f"{sigma['rppd_unit_pct']} % a unit", "R1, R2, R3, R4", f"{sigma['resistor_pct']} %"],
        ["total", "", "", f"{sigma['total_pct']} % (target {sigma['target_pct']} %)"],
    ])
    out += ["## Devices", "",
            "Every MOS is a whole number of atoms in parallel. The mirrors, the bias copy and the second stage's "
            "pull-down share one current density a kind; the first stage's load and the second stage's pmos share "
            "another, low enough in VSG to leave the input pair its drain headroom, so that C sits at the level of D1. "
            "Sizes come from the sg13_lv tables at every corner and temperature. The Miller capacitor is a design "
            "input, not sized here.", ""]
    if d.area_factor != 1.0:
        out += [f"The mirrors, the load and the input pair are sized at the atoms the design holds and drawn with "
                f"W and L each times the root of the area factor {d.area_factor:g} (the area sweep's kept point), "
                "which keeps every W/L and bias point. The matching figures above count the larger area; the "
                "headroom, noise and gate-current figures below are those of the held atoms.", ""]
    out += _table(["role", "device", "W/L (µm)", "atoms", "count", "µA at 27 °C, tt", "nets (d g s b)"],
                  [[name, row["kind"], f"{row.get('w_um', '')}/{row.get('l_um', '')}" if "w_um" in row else "",
                    row.get("atoms", row.get("units", row.get("stack", ""))), row.get("count", 1),
                    row.get("current_ua", ""), row["nets"]] for name, row in data["devices"].items()])
    head = data["headroom"]
    out += ["## Headroom", "",
            "Each line is held at 1.08 and 1.2 V, at tt, ff and ss and at −40, 27 and 125 °C. The gate and mirror "
            "lines are held again at 1.08 V, −40 and 125 °C at every mos corner (tt, ff, ss, sf, fs) against every "
            "pair of hbt and res sections (typ, bcs, wcs). The gate line is VDD − VSG of a mirror atom − the knee of the second stage's "
            "pull-down; the mirror lines are VDD − V(drain) − the mirror's knee with the drain at A and B (I1, I2), "
            "at VREF (I3) and at the IBIAS load; the tail line is the tail node − the knee of the tail; the drain "
            "line is VDD − VSG of a load atom − the pair's source − the knee of a pair atom. A knee is where the "
            "current falls to 90 % of the saturated line through VDS = 0.6 V, and a mirror's where it falls to "
            "98.5 %, near the psp model's VDSAT.", ""]
    out += _table(["line", "least margin (mV)", "at", "bound (mV)"],
                  [[name, head[name]["margin_mv"], head[name]["at"], head["least_mv"]]
                   for name in ("gate", "mirror", "vref_mirror", "ibias_mirror", "tail", "drain")])
    out += ["## Current", ""]
    out += _table(["case", "supply current (µA)", "bound (µA)"], [
        [current["nominal_at"], current["nominal_ua"], current["budget_ua"]],
        [current["hot_at"], current["hot_ua"], current["limit_ua"]],
        [current["top_at"], current["top_ua"], current["limit_ua"]]])
    out += ["## Noise", "",
            f"At {noise['temp_c']:g} °C over {noise['band_hz'][0]:g} Hz to {noise['band_hz'][1]:g} Hz. Each source "
            "reaches VREF by its closed-loop gain inside the loop's bandwidth and by its gain with the mirrors held "
            f"above it, through a first-order loop of {noise['loop_hz']:g} Hz. Resistor flicker noise is not in "
            "these figures.", ""]
    out += _table(["group", "estimate (µV)", "target (µV)"], [
        ["core (rppd and HBT)", noise["core_uv"], noise["targets_uv"][0]],
        ["amplifier", noise["amplifier_uv"], noise["targets_uv"][1]],
        ["mirrors I1 to I3", noise["mirrors_uv"], noise["targets_uv"][2]],
        ["sum", noise["sum_uv"], noise["targets_uv"][3]]])
    out += ["## Gate current", "",
            "The gate current of each device over the branch current, the largest of 27 and 125 °C at tt, and "
            "the kick device's current when it is off. The sense units' base current is not in the tables.", ""]
    out += _table(["device", "IG / branch current"],
                  [[role, value] for role, value in data["gate"].items() if role != "fraction_max"])
    out += ["## Flags", ""]
    out += [f"- {flag}" for flag in data["flags"]["text"]] or ["None."]
    return "\n".join(out) + "\n"
