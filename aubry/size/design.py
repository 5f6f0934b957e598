from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .core import SizingError

CORNERS = ("tt", "ff", "ss")
HELD = ("mirror", "load", "pair")
MOS_CORNERS = ("tt", "ff", "ss", "sf", "fs")


@dataclass(frozen=True)
class Design:
    path: str
    cell: str
    kit: str
    array: str
    units: int
    ratio: int
    corners: tuple
    mos_corners: tuple
    temps: tuple
    vdd: tuple
    window: tuple
    ptat: float
    ibias_copies: int
    ibias_load: float
    resistors: dict
    matching: dict
    noise: dict
    headroom: float
    current: dict
    gate_fraction: float
    miller: dict
    second_share: float
    filter: dict
    # (w_um, l_um, atoms) of the swept groups, where the sizing takes them as given
    held: dict = field(default_factory=dict)
    # W and L of the swept groups grow by its root once they are sized; ratios and bias points stay
    area_factor: float = 1.0


def _get(table: dict, key: str, where: str, kind):
    if key not in table:
        raise SizingError(f"{where}: no {key}")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise SizingError(f"{where}: {key} = {value!r} is not a {kind.__name__}")
    if kind is float and not math.isfinite(value):
        raise SizingError(f"{where}: {key} = {value!r} is not finite")
    return value


def _positive(table: dict, key: str, where: str) -> float:
    value = _get(table, key, where, float)
    if not value > 0:
        raise SizingError(f"{where}: {key} = {value:g} must be above zero")
    return value


def _pair(table: dict, key: str, where: str) -> tuple:
    value = _get(table, key, where, list)
    if len(value) != 2:
        raise SizingError(f"{where}: {key} needs two numbers, low and high")
    low, high = (_get({key: v}, key, where, float) for v in value)
    if not low < high:
        raise SizingError(f"{where}: {key} = {value} is not low then high")
    return low, high


def _section(data: dict, name: str, where: str) -> dict:
    value = data.get(name)
    if not isinstance(value, dict):
        raise SizingError(f"{where}: no [{name}] table")
    return value


def _array(path: Path) -> tuple[int, int]:
    if not path.is_file():
        raise SizingError(f"the array's design {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    m, ratio = _get(data, "m", str(path), int), _get(data, "ratio", str(path), int)
    if m < 1 or ratio < 2:
        raise SizingError(f"{path}: m = {m} and ratio = {ratio} draw no 1:N array")
    return m * m, ratio


def _held(data: dict, where: str) -> dict:
    if "held" not in data:
        return {}
    table = _section(data, "held", where)
    unknown = [role for role in table if role not in HELD]
    if unknown:
        raise SizingError(f"{where} [held]: unknown role(s) {', '.join(unknown)}; the held groups are {', '.join(HELD)}")
    found = {}
    for role, row in table.items():
        inner = f"{where} [held.{role}]"
        if not isinstance(row, dict):
            raise SizingError(f"{inner}: not a table")
        atoms = _get(row, "atoms", inner, int)
        if atoms < 1:
            raise SizingError(f"{inner}: atoms = {atoms} must be one or more")
        found[role] = (_positive(row, "w_um", inner), _positive(row, "l_um", inner), atoms)
    return found


def _area(data: dict, where: str) -> float:
    if "area" not in data:
        return 1.0
    return _positive(_section(data, "area", where), "factor", where + " [area]")


def read(path, root=None) -> Design:
    path = Path(path)
    where = str(path)
    if not path.is_file():
        raise SizingError(f"design {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{where}: {error}") from None
    root = Path(root) if root else Path.cwd()
    array = _get(data, "array", where, str)
    units, ratio = _array(root / array)
    corners = tuple(_get(data, "corners", where, list))
    if not corners or any(corner not in CORNERS for corner in corners) or "tt" not in corners:
        raise SizingError(f"{where}: corners = {list(corners)} must be among {', '.join(CORNERS)} and hold tt")
    mos_corners = tuple(_get(data, "mos_corners", where, list))
    if any(corner not in MOS_CORNERS for corner in mos_corners) or not set(corners) <= set(mos_corners):
        raise SizingError(f"{where}: mos_corners = {list(mos_corners)} must be among {', '.join(MOS_CORNERS)} "
                          f"and hold every corner")
    temps = _pair(data, "temp_c", where)
    vdd = _pair(data, "vdd_v", where)
    vref = _section(data, "vref", where)
    branch = _section(data, "branch", where)
    resistors = _section(data, "resistors", where)
    matching = _section(data, "matching", where)
    noise = _section(data, "noise", where)
    headroom = _section(data, "headroom", where)
    current = _section(data, "current", where)
    gate = _section(data, "gate", where)
    miller = _section(data, "miller", where)
    second = _section(data, "second_bias", where)
    filtering = _section(data, "filter", where)
    window = _pair(vref, "window_v", where + " [vref]")
    if not (0 < window[0] and window[1] < vdd[0]):
        raise SizingError(f"{where}: the VREF window {window} does not lie between 0 and VDD")
    resistor = {"width_um": _positive(resistors, "width_um", where + " [resistors]"),
                "length_um": _pair(resistors, "length_um", where + " [resistors]"),
                "b_tolerance": _positive(resistors, "b_tolerance", where + " [resistors]"),
                "series": _get(resistors, "series", where + " [resistors]", int),
                "strings": _get(resistors, "strings", where + " [resistors]", int),
                "units": _get(resistors, "units", where + " [resistors]", int),
                "share_gain_rise_pct": _positive(resistors, "share_gain_rise_pct", where + " [resistors]")}
    for key in ("series", "strings", "units"):
        if resistor[key] < 1:
            raise SizingError(f"{where} [resistors]: {key} = {resistor[key]} must be one or more")
    match = {key: _positive(matching, key, where + " [matching]")
             for key in ("sigma_vref_pct", "sigma_vos_mv", "mirror_pct", "resistor_pct")}
    noises = {key: _positive(noise, key, where + " [noise]")
              for key in ("temp_c", "core_uv", "amplifier_uv", "mirrors_uv", "sum_uv")}
    noises["band_hz"] = _pair(noise, "band_hz", where + " [noise]")
    noises["loop_hz"] = _pair(noise, "loop_hz", where + " [noise]")
    currents = {key: _positive(current, key, where + " [current]") for key in ("limit_ua", "budget_ua", "startup_ua")}
    currents["amplifier_ua"] = _pair(current, "amplifier_ua", where + " [current]")
    currents["supply_top_v"] = _positive(current, "supply_top_v", where + " [current]")
    if not currents["supply_top_v"] > vdd[1]:
        raise SizingError(f"{where} [current]: supply_top_v = {currents['supply_top_v']:g} does not lie above the upper supply {vdd[1]:g}")
    caps = {key: _positive(miller, key, where + " [miller]") for key in ("unit_w_um", "unit_l_um")}
    caps["units"] = _get(miller, "units", where + " [miller]", int)
    if caps["units"] < 1:
        raise SizingError(f"{where} [miller]: units = {caps['units']} must be one or more")
    share = _positive(second, "share", where + " [second_bias]")
    filters = {key: _positive(filtering, key, where + " [filter]") for key in ("w_um", "l_um")}
    filters["atoms"] = _get(filtering, "atoms", where + " [filter]", int)
    if filters["atoms"] < 1:
        raise SizingError(f"{where} [filter]: atoms = {filters['atoms']} must be one or more")
    copies = _get(branch, "ibias_copies", where + " [branch]", int)
    ibias_load = _positive(branch, "ibias_load_v", where + " [branch]")
    if not ibias_load < vdd[0]:
        raise SizingError(f"{where} [branch]: ibias_load_v = {ibias_load:g} does not lie below VDD")
    if copies < 0:
        raise SizingError(f"{where} [branch]: ibias_copies = {copies} is negative")
    try:
        named = str(path.resolve().relative_to(root.resolve()))
    except ValueError:
        named = where
    return Design(named, _get(data, "cell", where, str), _get(data, "kit", where, str), array, units, ratio,
                  corners, mos_corners, temps, vdd, window, _positive(branch, "ptat_ua", where + " [branch]") * 1e-6, copies,
                  ibias_load,
                  resistor, match, noises, _positive(headroom, "margin_mv", where + " [headroom]") * 1e-3,
                  currents, _positive(gate, "fraction_max", where + " [gate]"), caps, share, filters, _held(data, where),
                  _area(data, where))
