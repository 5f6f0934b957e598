from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from .netlist import cards, flatten
from .place.bandgap import SUBCELLS

GROUPS = ("core", "amplifier", "mirrors", "other")
MIRROR_OUTPUTS = ("A", "B", "VREF")
STARTUP_NETS = ("S", "K")
CORE_MODELS = ("rppd", "hbt_array", "npn13g2")
# the bias string runs from VDD to NS
BIAS_NETS = ("VDD", "NS")
# drawn cells of one group; the quads' devices go by their nets
WHOLE = {"hbt_array": "core", "res_array": "core", "bias_string": "amplifier", "miller": "amplifier", "startup": "other",
         "filter": "other"}
# ngspice's own total against the sum of its device densities, integrated here
AGREE = 0.005


class NoiseError(ValueError):
    pass


def read_raw(path: Path) -> tuple[list[str], np.ndarray]:
    if not Path(path).exists():
        raise NoiseError(f"{path}: missing, the noise run wrote no spectra")
    lines = Path(path).read_text(errors="replace").splitlines()
    head = {}
    for line in lines:
        if line == "Variables:":
            break
        key, _, value = line.partition(":")
        head[key.strip()] = value.strip()
    try:
        count, points = int(head["No. Variables"]), int(head["No. Points"])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: not an ASCII rawfile with its variables and values") from None
    if head.get("Flags") != "real" or points < 3:
        raise NoiseError(f"{path}: a real sweep of three or more points is needed")
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise NoiseError(f"{path}: variable line {line!r} unreadable")
        names.append(fields[1])
    data = []
    for line in lines[values:]:
        fields = line.split()
        if not fields:
            continue
        try:
            data.append(float(fields[-1]))
        except ValueError:
            raise NoiseError(f"{path}: value line {line!r} unreadable") from None
    if len(data) != count * points:
        raise NoiseError(f"{path}: {len(data)} values for {count} variables at {points} points")
    return names, np.array(data).reshape(points, count)


def integrate(freq, density) -> float:
    # power density piecewise linear on log-log axes between points, as ngspice integrates it
    power = np.asarray(density, dtype=float) ** 2
    total = 0.0
    for k in range(len(freq) - 1):
        f0, f1, p0, p1 = freq[k], freq[k + 1], power[k], power[k + 1]
        if p0 > 0 and p1 > 0 and p0 != p1:
            slope = math.log(p1 / p0) / math.log(f1 / f0)
            if abs(slope + 1) > 1e-9:
                total += p0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
            else:
                total += p0 * f0 * math.log(f1 / f0)
        else:
            total += (p0 + p1) / 2 * (f1 - f0)
    return total


# every device of the cell with its drawn cell expanded, as (model, nets, cell it stands in)
def devices(text: str, cell: str = "bandgap") -> dict[str, tuple[str, tuple[str, ...], str | None]]:
    found = {}
    for card in cards(flatten(text, cell, NoiseError))[1:-1]:
        fields = card.split()
        nodes = []
        for field in fields[1:]:
            if "=" in field:
                break
            nodes.append(field)
        if len(nodes) < 2:
            raise NoiseError(f"{cell}: instance card {card[:60]!r} has no model")
        nets = tuple(n.upper() for n in nodes[:-1])
        found[fields[0].lower()] = (nodes[-1].lower(), nets, drawn_in(fields[0], nets))
    if not found:
        raise NoiseError(f"subcircuit {cell} holds no instances")
    return found


# by the instance's prefix on the device's name, or after extraction on one of its inner nets
def drawn_in(name: str, nets: tuple[str, ...]) -> str | None:
    for instance, cell, _ in SUBCELLS:
        prefix = instance.upper() + "_"
        if name.upper().startswith(prefix) or any(net.startswith(prefix) for net in nets):
            return cell
    return None


def group(model: str, nets: tuple[str, ...], cell: str | None = None) -> str:
    if cell in WHOLE:
        return WHOLE[cell]
    if model == "rppd" and (set(nets) & set(BIAS_NETS) or any(n.startswith("RS_") for n in nets)):
        return "amplifier"
    if model in CORE_MODELS and not set(nets) & set(STARTUP_NETS):
        return "core"
    if model == "sg13_lv_pmos" and len(nets) == 4 and nets[1] == "G" and nets[0] in MIRROR_OUTPUTS:
        return "mirrors"
    if "IBIAS" in nets or set(nets) & set(STARTUP_NETS) or any(n.startswith("P_") for n in nets) or nets[1:2] == ("VREF",):
        return "other"
    return "amplifier"


def split(names: list[str], data: np.ndarray, instances: dict, dut: str = "xdut") -> tuple[dict[str, float], float]:
    freq = data[:, 0]
    if names[0] != "frequency" or not np.all(np.diff(freq) > 0):
        raise NoiseError("the first variable must be a rising frequency")
    column = {}
    for k, name in enumerate(names):
        column.setdefault(name, k)
    if "onoise_spectrum" not in column:
        raise NoiseError("no onoise_spectrum in the rawfile")
    spectra = [n for n in column if n.startswith("onoise_") and n != "onoise_spectrum"]
    # a device's total is the vector whose name starts every one of its sources
    totals = [n for n in spectra if not any(n.startswith(t + "_") for t in spectra if t != n)]
    if not totals:
        raise NoiseError("no device spectra in the rawfile: run .noise with a points-per-summary count")
    power = dict.fromkeys(GROUPS, 0.0)
    for name in totals:
        path = name[len("onoise_"):].split(".")
        if dut not in path or path.index(dut) + 1 >= len(path):
            raise NoiseError(f"{name}: not a device of {dut}")
        # xdut.xmirror.xmi1_0.nsg13_lv_pmos is the flattened xmirror_xmi1_0
        inner = path[path.index(dut) + 1:]
        instance = next(("_".join(inner[:k]) for k in range(len(inner), 0, -1) if "_".join(inner[:k]) in instances), None)
        if instance is None:
            raise NoiseError(f"{name}: instance {inner[0]} is not in the netlist")
        power[group(*instances[instance])] += integrate(freq, data[:, column[name]])
    total = integrate(freq, data[:, column["onoise_spectrum"]])
    summed = sum(power.values())
    if total <= 0 or abs(summed / total - 1) > AGREE:
        raise NoiseError(f"the device spectra add to {math.sqrt(max(summed, 0)) * 1e6:.4g} uV, the output to "
                         f"{math.sqrt(max(total, 0)) * 1e6:.4g} uV: a device is missing or counted twice")
    return {g: math.sqrt(p) for g, p in power.items()}, math.sqrt(total)


def from_files(raw, netlist, cell: str = "bandgap") -> tuple[dict[str, float], float]:
    if not Path(netlist).is_file():
        raise NoiseError(f"{netlist}: missing")
    names, data = read_raw(raw)
    return split(names, data, devices(Path(netlist).read_text(), cell))
