from __future__ import annotations

import math
import re
import tomllib
from pathlib import Path

TEMPS = (-40.0, 27.0, 125.0)
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(ValueError):
    pass


def printed(text: str, name: str, source="run.log") -> float:
    found = []
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) == name:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"{source}: {name} = {match.group(2)!r} is not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{source}: {name} = {match.group(2)} is not finite")
            found.append(value)
    if not found:
        raise BenchError(f"{source}: no line '{name} = number'")
    if len(found) > 1:
        raise BenchError(f"{source}: {name} is printed {len(found)} times")
    return found[0]


SECTIONS = ("typ", "bcs", "wcs")
MIRRORS = ("mirror_i1_mv", "mirror_i2_mv", "mirror_i3_mv", "mirror_ibias_mv")


def passives(hbt: str | None, res: str | None) -> tuple[str, str]:
    # signoff leaves SIGNOFF_HBT and SIGNOFF_RES unset at a corner that names no section
    found = []
    for name, value in (("SIGNOFF_HBT", hbt), ("SIGNOFF_RES", res)):
        value = value or "typ"
        if value not in SECTIONS:
            raise BenchError(f"{name} = {value!r} is none of {', '.join(SECTIONS)}")
        found.append(value)
    return found[0], found[1]


def sized_q1(record: dict, sections: tuple[str, str], temp: float, source="sized record") -> float:
    # Q1's current is the core's: it follows the hbt and res sections, and no mos corner
    key = f"hbt_{sections[0]}_res_{sections[1]}"
    table = record.get("q1_ua_low_27c_high")
    if not isinstance(table, dict) or key not in table:
        raise BenchError(f"{source}: no q1_ua_low_27c_high.{key}")
    values = table[key]
    if not isinstance(values, list) or len(values) != len(TEMPS) or not all(isinstance(v, (int, float)) and v > 0 for v in values):
        raise BenchError(f"{source}: q1_ua_low_27c_high.{key} is not three positive currents")
    for known, value in zip(TEMPS, values):
        if abs(temp - known) < 1e-9:
            return float(value)
    raise BenchError(f"{source}: Q1's current is sized at -40, 27 and 125 C, not at {temp:g} C")


def q1_ratio(log: str, record: dict, sections: tuple[str, str], temp: float) -> tuple[float, float]:
    measured = printed(log, "iq1_ua")
    if measured <= 0:
        raise BenchError(f"run.log: iq1_ua = {measured:g}: Q1 carries no current")
    sized = sized_q1(record, sections, temp)
    return measured / sized, sized


def mirror_margin(log: str) -> tuple[float, str]:
    found = [(printed(log, name), name) for name in MIRRORS]
    return min(found)


def corner(env) -> tuple[tuple[str, str], float]:
    temp = env.get("SIGNOFF_TEMP")
    if not env.get("SIGNOFF_CORNER") or temp is None:
        raise BenchError("SIGNOFF_CORNER and SIGNOFF_TEMP must be set")
    try:
        temp_c = float(temp)
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP = {temp!r} is not a number") from None
    return passives(env.get("SIGNOFF_HBT"), env.get("SIGNOFF_RES")), temp_c


def _inputs(log_path, record_path, env) -> tuple[str, dict, tuple[str, str], float]:
    sections, temp_c = corner(env)
    log = Path(log_path).read_text(errors="replace")
    try:
        record = tomllib.loads(Path(record_path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{record_path}: not readable as TOML: {error}") from None
    return log, record, sections, temp_c


PRINTED_BIAS = ("vref_v", "iq1_ua", "headroom_mv", "gate_fraction", *MIRRORS, "vdsat_i3_mv")


def from_files(log_path, record_path, env) -> dict:
    log, record, sections, temp_c = _inputs(log_path, record_path, env)
    ratio, sized = q1_ratio(log, record, sections, temp_c)
    margin, _ = mirror_margin(log)
    return {**{name: printed(log, name) for name in PRINTED_BIAS},
            "q1_sized_ua": sized, "q1_ratio": ratio, "mirror_margin_mv": margin}


# a start-up run counts only if it ends in the window with Q1 at half its sized current or more
VREF_WINDOW = (0.55, 0.65)
Q1_LEAST = 0.5


def settle(log: str, record: dict, sections: tuple[str, str], temp: float) -> tuple[float, str]:
    run = printed(log, "run_us")
    end = printed(log, "vref_end_v")
    current = printed(log, "iq1_end_ua")
    inside = printed(log, "t_inside_us")
    if not 0 <= inside <= run:
        raise BenchError(f"run.log: t_inside_us = {inside:g} lies outside the run of {run:g} us")
    sized = sized_q1(record, sections, temp)
    if not VREF_WINDOW[0] <= end <= VREF_WINDOW[1]:
        return run, f"VREF ends at {end:.4g} V, outside {VREF_WINDOW[0]:g}...{VREF_WINDOW[1]:g} V"
    if current < Q1_LEAST * sized:
        return run, f"Q1 ends at {current:.4g} uA, under half of its sized {sized:.4g} uA"
    return inside, "started"


PRINTED_STARTUP = ("run_us", "vref_end_v", "iq1_end_ua", "t_inside_us")


def settle_from_files(log_path, record_path, env) -> tuple[dict, str]:
    log, record, sections, temp_c = _inputs(log_path, record_path, env)
    settled, why = settle(log, record, sections, temp_c)
    return {**{name: printed(log, name) for name in PRINTED_STARTUP}, "t_settle_us": settled}, why
