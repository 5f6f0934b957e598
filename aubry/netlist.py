from __future__ import annotations

import re
from collections import Counter
from pathlib import Path

from .place import Placement

SUBSTRATE = "sub!"


def cards(text: str) -> list[str]:
    found: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and found:
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


def body(found: list[str], cell: str, error=ValueError) -> tuple[int, int]:
    heads = [k for k, card in enumerate(found) if card.split()[:2] and card.split()[0].lower() == ".subckt"
             and card.split()[1].lower() == cell.lower()]
    if len(heads) != 1:
        raise error(f"the netlist holds {len(heads)} subcircuits named {cell}, not one")
    ends = [k for k in range(heads[0] + 1, len(found)) if found[k].split()[:1] and found[k].split()[0].lower() == ".ends"]
    if not ends:
        raise error(f"subcircuit {cell} has no .ends")
    return heads[0], ends[0]


def pins(fields: list[str]) -> tuple[list[str], str]:
    nodes = []
    for field in fields[1:]:
        if "=" in field:
            break
        nodes.append(field)
    return nodes[:-1], (nodes[-1] if nodes else "")


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# a key=value of a card, in SI units; None where the card has no such key
def size(card: str, key: str, error=ValueError) -> float | None:
    for field in card.split()[1:]:
        name, eq, value = field.partition("=")
        if eq and name.lower() == key.lower():
            number = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", value.lower())
            if not number:
                raise error(f"{card.split()[0]}: {key} = {value!r} is no number")
            return float(number[1]) * SCALES.get(number[2] or "", 1.0)
    return None


# elements other than X that a flattened cell may hold, by their count of nets
ELEMENTS = {"R": 2, "C": 2, "L": 2, "V": 2, "I": 2, "D": 2, "E": 4, "G": 4}


# One cell with every own subcircuit expanded in place, as extraction writes it: inner nets and devices take
# their instance's name and an underscore (x1/n becomes X1_n); kit subcircuits stay instances.
def flatten(text: str, cell: str, error=ValueError) -> str:
    found = cards(text)
    body(found, cell, error)
    defined = {}
    for k, card in enumerate(found):
        fields = card.split()
        if fields[:1] and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise error(f"line {k + 1}: .subckt without a name")
            start, end = body(found, fields[1], error)
            ports = [f for f in fields[2:] if "=" not in f]
            params = [f for f in fields[2:] if "=" in f]
            defined[fields[1].lower()] = (ports, params, found[start + 1:end])
    flat: list[str] = []

    def expand(name: str, nets: dict[str, str], prefix: str, path: tuple[str, ...]) -> None:
        def net(n: str) -> str:
            return n if n == "0" else nets.get(n.lower(), prefix + n)

        for card in defined[name][2]:
            fields = card.split()
            if not fields or fields[0].startswith("*"):
                continue
            kind = fields[0][0].upper()
            if kind == "X":
                wires, model = pins(fields)
                if not wires:
                    raise error(f"{name}: instance card {card[:60]!r} has no model")
                child = model.lower()
                if child in defined:
                    ports, params, _ = defined[child]
                    if child in path:
                        raise error(f"{name}: subcircuit {model} instantiates itself")
                    if params or len(fields) > len(wires) + 2:
                        raise error(f"{name}: {fields[0]} passes parameters to {model}, which flattening can't carry")
                    if len(wires) != len(ports):
                        raise error(f"{name}: {fields[0]} gives {model} {len(wires)} nets for its {len(ports)} ports")
                    expand(child, {p.lower(): net(n) for p, n in zip(ports, wires)}, prefix + fields[0] + "_", (*path, child))
                    continue
                flat.append(" ".join([prefix + fields[0], *(net(n) for n in wires), model, *fields[len(wires) + 2:]]))
            elif kind in ELEMENTS and len(fields) > ELEMENTS[kind]:
                count = ELEMENTS[kind]
                flat.append(" ".join([prefix + fields[0], *(net(n) for n in fields[1:count + 1]), *fields[count + 1:]]))
            else:
                raise error(f"{name}: card {card[:60]!r} can't be flattened")

    ports, params, _ = defined[cell.lower()]
    expand(cell.lower(), {p.lower(): p for p in ports}, "", (cell.lower(),))
    twice = sorted(n for n, count in Counter(card.split()[0].lower() for card in flat).items() if count > 1)
    if twice:
        raise error(f"flattened {cell} names {', '.join(twice[:3])} twice")
    return "\n".join([f".subckt {cell} {' '.join([*ports, *params])}", *flat, f".ends {cell}"]) + "\n"


def header(placement: Placement, source: str, command: str) -> list[str]:
    return [f"* {placement.cell}: generated by aubry.netlist from {source} ({command}); do not edit.",
            f"* {placement.summary}"]


def _params(unit) -> str:
    return " ".join(f"{key}={value}" for key, value in unit.params)


# Both dialects are written from the placement's device list, never from its geometry, so that LVS
# still tests the drawing.
def spice(placement: Placement, source: str, command: str) -> str:
    lines = header(placement, source, command)
    lines.append(f".subckt {placement.cell} {' '.join(placement.ports)}")
    lines += [" ".join([unit.name, *unit.nets, unit.model, _params(unit)]).rstrip() for unit in placement.units]
    lines.append(f".ends {placement.cell}")
    return "\n".join(lines) + "\n"


# The kit's KLayout dialect: each npn13G2 a Q device with its emitter size, each rppd an R device, each cap_cmim
# a C device and each nmos an M device with its bulk on the substrate, the ptap guard ring and each contacted
# npn13G2 ring a ptap1 device from VSS to the substrate, which is the inner net sub!. A well ring has no 'well'
# text, so it is a plain tie there.
def klayout_cdl(placement: Placement, source: str, command: str) -> str:
    if placement.units and all(unit.role == "cell" for unit in placement.units):
        return _klayout_top(placement, source, command)
    lines = header(placement, source, command)
    rings = placement.design.get("_rings", [])
    ptap = [ring for ring in rings if ring["kind"] == "ptap"]
    if not rings and all(unit.model == "cap_cmim" for unit in placement.units):
        lines.append("* The kit's KLayout LVS dialect: MIM units alone, with no terminal on the substrate.")
    elif rings and not ptap:
        lines.append("* The kit's KLayout LVS dialect: the well ring is a plain tie, and the pmos bulk is its net.")
    else:
        lines.append("* The kit's KLayout LVS dialect: the substrate is the inner net sub!, and the guard ring is a ptap1 device.")
    lines.append(f".subckt {placement.cell} {' '.join(placement.ports)}")
    for unit in placement.units:
        if unit.model == "rppd":
            a, b, _ = unit.nets
            lines.append(f"R{unit.name[1:]} {a} {b} {SUBSTRATE} rppd {_params(unit)}")
            continue
        if unit.model.startswith("sg13_lv_"):
            d, g, s, b = unit.nets
            bulk = SUBSTRATE if unit.model.endswith("nmos") and ptap else b
            lines.append(f"M{unit.name[1:]} {d} {g} {s} {bulk} {unit.model} {_params(unit)} m=1")
            continue
        if unit.model == "cap_cmim":
            lines.append(f"C{unit.name[1:]} {' '.join(unit.nets)} {unit.model} {_params(unit)} m=1")
            continue
        c, b, e, _ = unit.nets
        # The kit's xschem symbol writes an npn13G2 for LVS as "Q... le=900e-9 we=70.0n m=@Nx": m carries Nx.
        lines.append(f"Q{unit.name[1:]} {c} {b} {e} {SUBSTRATE} {unit.model} le=900e-9 we=70.0n m={dict(unit.params).get('Nx', 1)}")
    for ring in ptap:
        lines.append(_ptap1("R_ring", ring["net"], ring["outer"], ring["inner"]))
    for n, tie in enumerate(placement.design.get("_ties", [])):
        lines.append(_ptap1(f"R_tie_{n}", "VSS", tie[:4], tie[4:]))
    lines.append(f".ends {placement.cell}")
    return "\n".join(lines) + "\n"


# a rectangular ring of Activ, nm
def _ptap1(name, net, outer, inner) -> str:
    area = ((outer[2] - outer[0]) * (outer[3] - outer[1]) - (inner[2] - inner[0]) * (inner[3] - inner[1])) * 1e-6
    perimeter = 2 * ((outer[2] - outer[0]) + (outer[3] - outer[1]) + (inner[2] - inner[0]) + (inner[3] - inner[1])) * 1e-3
    return f"{name} {net} {SUBSTRATE} ptap1 A={area * 1e-12:.6e} P={perimeter * 1e-6:.6e}"


# A top cell in the kit's KLayout dialect: each drawn cell's own netlist under it, with the substrate as the
# last port of each cell that has one, so that one substrate runs through the hierarchy as in the layout.
def _klayout_top(placement: Placement, source: str, command: str) -> str:
    from .place import DesignError
    cells = placement.design.get("_cells")
    if not cells:
        raise DesignError(f"{placement.cell}: its cells are not placed, so it has no KLayout netlist")
    lines, grounded = header(placement, source, command), set()
    lines.append(f"* The kit's KLayout LVS dialect: each cell's own, with the substrate {SUBSTRATE} as the last port where it has one.")
    for cell, sub in cells.items():
        text = klayout_cdl(sub, source, command)
        if re.search(rf"(?<![\w!]){re.escape(SUBSTRATE)}", text):
            grounded.add(cell)
            text = re.sub(rf"^(\.subckt {re.escape(cell)} .*)$", rf"\1 {SUBSTRATE}", text, count=1, flags=re.M)
        lines += [line for line in text.splitlines() if not line.startswith("*")]
    lines.append(f".subckt {placement.cell} {' '.join(placement.ports)}")
    for unit in placement.units:
        nets = [*unit.nets, SUBSTRATE] if unit.model in grounded else list(unit.nets)
        lines.append(" ".join([unit.name, *nets, unit.model]))
    lines.append(f".ends {placement.cell}")
    return "\n".join(lines) + "\n"


def write(placement: Placement, spice_path: str | Path, cdl_path: str | Path | None, source: str, command: str) -> None:
    Path(spice_path).parent.mkdir(parents=True, exist_ok=True)
    Path(spice_path).write_text(spice(placement, source, command))
    if cdl_path:
        Path(cdl_path).parent.mkdir(parents=True, exist_ok=True)
        Path(cdl_path).write_text(klayout_cdl(placement, source, command))
