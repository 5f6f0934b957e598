from __future__ import annotations

import os
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import opcheck
from .opcheck import BenchError
from .netlist import flatten, pins, size

BENCHES = Path(__file__).resolve().parent.parent / "benches"
RECORD = Path(__file__).resolve().parent.parent / "designs/bandgap.sized.toml"
TERMINALS = {"npn13g2": ("collector", "base", "emitter", "substrate"),
             "sg13_lv_nmos": ("drain", "gate", "source", "bulk"), "sg13_lv_pmos": ("drain", "gate", "source", "bulk")}
SENSE = ("VQ1", "Q1_SENSE")


@dataclass(frozen=True)
class Role:
    name: str
    model: str
    nets: tuple[str | None, ...]
    device: str

    def where(self) -> str:
        named = [f"{terminal} {net}" for terminal, net in zip(TERMINALS[self.model], self.nets) if net]
        return f"{self.model} with {', '.join(named)}"


# the found atoms of a role take the schematic's names, X<name>_0 on; Q1's count and each MOS role's width in
# all are the sized record's
ROLES = {role.name: role for role in (
    Role("Q1", "npn13g2", ("A", "A", None, None), "q1"),
    Role("MPA", "sg13_lv_nmos", ("D1", "A", "T", None), "pair"),
    Role("MPB", "sg13_lv_nmos", ("C", "B", "T", None), "pair"),
    Role("MT", "sg13_lv_nmos", ("T", "NS", "VSS", None), "tail"),
    Role("MSD", "sg13_lv_nmos", ("NS", "NS", "VSS", None), "second_diode"),
    Role("MSN", "sg13_lv_nmos", ("G", "NS", "VSS", None), "second_n"),
    Role("MI1", "sg13_lv_pmos", ("A", "G", "VDD", None), "mirror"),
    Role("MI2", "sg13_lv_pmos", ("B", "G", "VDD", None), "mirror"),
    Role("MI3", "sg13_lv_pmos", ("VREF", "G", "VDD", None), "mirror"),
    Role("MIB0", "sg13_lv_pmos", ("IBIAS", "G", "VDD", None), "mirror"),
    Role("MLD", "sg13_lv_pmos", ("D1", "D1", "VDD", None), "load"),
    Role("MLC", "sg13_lv_pmos", ("C", "D1", "VDD", None), "load"),
    Role("MSP", "sg13_lv_pmos", ("G", "C", "VDD", None), "second_p"),
)}


def _device(card: str):
    fields = card.split()
    if not fields or fields[0][0] not in "Xx":
        return None
    nets, model = pins(fields)
    if not nets or model.lower() not in TERMINALS:
        return None
    return model.lower(), tuple(n.upper() for n in nets)


def expected(record: dict, role: Role) -> int:
    section = record.get("devices", {}).get(role.device, {})
    count = section.get("units" if role.model == "npn13g2" else "atoms")
    if not isinstance(count, int) or count < 1:
        raise BenchError(f"sized record: devices.{role.device} gives no count of units or atoms")
    return count


# a MOS role's width in all and its length, um: a drawn cell may split an atom into parts
def drawn(record: dict, role: Role) -> tuple[float, float]:
    section = record.get("devices", {}).get(role.device, {})
    width, length = section.get("w_um"), section.get("l_um")
    if not all(isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0 for v in (width, length)):
        raise BenchError(f"sized record: devices.{role.device} gives no w_um and l_um")
    return expected(record, role) * width, length


def _check(cards: list[str], hits: list[int], record: dict, role: Role, cell: str) -> None:
    listed = ", ".join(cards[k].split()[0] for k in hits[:4]) + (", ..." if len(hits) > 4 else "")
    if role.model == "npn13g2":
        count = expected(record, role)
        if len(hits) != count:
            raise BenchError(f"{len(hits)} devices are {role.where()} in {cell} ({listed}), not the {count} of {role.name}")
        return
    width, length = drawn(record, role)
    sizes = [(size(cards[k], "w", BenchError), size(cards[k], "l", BenchError)) for k in hits]
    if any(w is None or l is None for w, l in sizes):
        raise BenchError(f"a device that is {role.where()} in {cell} ({listed}) has no w or l")
    wrong = [cards[k].split()[0] for k, (_, l) in zip(hits, sizes) if abs(l * 1e6 - length) > 1e-6 * length]
    if wrong:
        raise BenchError(f"{', '.join(wrong[:4])} in {cell}: {role.where()}, but not the l = {length:g} um of {role.name}")
    total = sum(w for w, _ in sizes) * 1e6
    if abs(total - width) > 1e-6 * width:
        raise BenchError(f"{len(hits)} devices are {role.where()} in {cell} ({listed}), {total:g} um wide in all, "
                         f"not the {width:g} um of {role.name}")


def found(cards: list[str], role: Role) -> list[int]:
    hits = []
    for k, card in enumerate(cards):
        device = _device(card)
        if device and device[0] == role.model and len(device[1]) == len(role.nets) and \
                all(want is None or want == net for want, net in zip(role.nets, device[1])):
            hits.append(k)
    return hits


def copy(text: str, roles: tuple[str, ...], record: dict, cell: str = "bandgap") -> str:
    flat = flatten(text, cell, BenchError).splitlines()
    head, cards, tail = flat[0], flat[1:-1], flat[-1]
    names = {card.split()[0].upper(): k for k, card in enumerate(cards)}
    renamed = {}
    for name in roles:
        role = ROLES[name]
        hits = found(cards, role)
        if not hits:
            raise BenchError(f"no {role.where()} in {cell}: {name} is missing")
        _check(cards, hits, record, role, cell)
        for n, k in enumerate(hits):
            if k in renamed:
                raise BenchError(f"{cards[k].split()[0]} is found for both {renamed[k][0]} and {name}")
            renamed[k] = (name, f"X{name}_{n}")
    for k, (_, new) in renamed.items():
        if names.get(new.upper(), k) not in renamed:
            raise BenchError(f"{new} is already the name of another device in {cell}")
    for k, (name, new) in renamed.items():
        fields = cards[k].split()
        fields[0] = new
        if name == "Q1":
            fields[1] = SENSE[1]
        cards[k] = " ".join(fields)
    if "Q1" in roles:
        if any(SENSE[1] == field.upper() for card in flat for field in card.split()[1:]):
            raise BenchError(f"net {SENSE[1]} already exists in {cell}")
        cards.append(f"{SENSE[0]} {ROLES['Q1'].nets[0]} {SENSE[1]} 0")
    return "\n".join([head, *cards, tail]) + "\n"


def ngspice(folder: Path, deck: str, error=BenchError) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines() if "error" in line.lower() or "could not be simulated" in line]
    if done.returncode != 0 or bad:
        raise error(f"ngspice failed in {folder} (exit {done.returncode}): " + " / ".join(bad[:3]))
    return log


def environment(error=BenchError) -> tuple[Path, Path, Path]:
    paths = [os.environ.get(name) for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR")]
    if not all(paths):
        raise error("the netlist, the header and the run folder are needed (SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR)")
    for path in paths[:2]:
        if not Path(path).is_file():
            raise error(f"{path}: missing")
    return Path(paths[0]), Path(paths[1]), Path(paths[2])


def _record(path: Path) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: not readable as TOML: {error}") from None


def run(bench: str, roles: tuple[str, ...], netlist: Path, header: Path, folder: Path, record: Path = RECORD) -> Path:
    edited = copy(Path(netlist).read_text(), roles, _record(record))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{bench}.spice").write_text(edited)
    title, body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)
    ngspice(folder, f"{title}\n.include {Path(header).resolve()}\n.include {(folder / f'{bench}.spice').resolve()}\n{body}")
    return folder / "run.log"


def bias(record: Path = RECORD, env=os.environ) -> dict:
    netlist, header, folder = environment()
    opcheck.corner(env)
    log = run("bias", tuple(ROLES), netlist, header, folder / "bias", record)
    return opcheck.from_files(log, record, env)


def startup(record: Path = RECORD, env=os.environ) -> tuple[float, str]:
    netlist, header, folder = environment()
    opcheck.corner(env)
    log = run("startup", ("Q1",), netlist, header, folder / "startup", record)
    return opcheck.settle_from_files(log, record, env)
