from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .bias import environment, ngspice
from .netlist import body, cards as joined, flatten

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
OUTPUT = {"model": "sg13_lv_pmos", "drain": "G", "gate": "C", "source": "VDD", "bulk": "VDD"}
LOAD = "G_LOOP"
DECK = Path(__file__).resolve().parent.parent / "benches" / "loop.sp"


class LoopError(ValueError):
    pass


@dataclass
class Margin:
    pm_deg: float
    ugf_hz: float
    gain_db: float
    crossings: int


def _mos(card: str):
    fields = card.split()
    if not fields or fields[0][0] not in "XxMm":
        return None
    for k, field in enumerate(fields[1:], 1):
        if "=" in field:
            return None
        if field.lower() in MOS:
            return (fields[k].lower(), *fields[1:k]) if k == 5 else None
    return None


def split(text: str, cell: str = "bandgap") -> tuple[str, str]:
    cards = joined(flatten(text, cell, LoopError))
    start, end = body(cards, cell, LoopError)

    # the amplifier's output device, by its nets
    want = (OUTPUT["model"], OUTPUT["drain"], OUTPUT["gate"], OUTPUT["source"], OUTPUT["bulk"])
    found = [k for k in range(start + 1, end) if (device := _mos(cards[k])) and
             (device[0], *(net.upper() for net in device[1:])) == want]
    where = f"{OUTPUT['model']} with drain {OUTPUT['drain']}, gate {OUTPUT['gate']}, source and bulk {OUTPUT['source']}"
    if not found:
        raise LoopError(f"no {where} in {cell}: the amplifier's output device is missing")
    # a drawn output device may stand in parts side by side
    output = ", ".join(cards[k].split()[0] for k in found)
    if any(LOAD.lower() == field.lower() for card in cards[start:end] for field in card.split()):
        raise LoopError(f"net {LOAD} already exists in {cell}")

    # the gates on the output net move to the probe's load side
    moved = 0
    for k in range(start + 1, end):
        device = _mos(cards[k])
        if device and device[2].upper() == OUTPUT["drain"]:
            fields = cards[k].split()
            fields[2] = LOAD
            cards[k] = " ".join(fields)
            moved += 1
    if not moved:
        raise LoopError(f"no gate in {cell} is on {OUTPUT['drain']}: the loop does not close through {output}")
    probe = [f"Vloop {LOAD} {OUTPUT['drain']} dc 0 ac {{loop_v}}", f"Iloop 0 {OUTPUT['drain']} dc 0 ac {{loop_i}}"]
    cards[found[-1] + 1:found[-1] + 1] = probe
    return "\n".join(cards) + "\n", output


def tian(load_v, out_v, drive_i):
    # load side b (the gates), drive side a (the output device); the source runs from b to a and
    # the current probe drives a, so the loop gain T is the return ratio with 1 + T in the denominator
    tv = -np.asarray(out_v) / np.asarray(load_v)
    i = np.asarray(drive_i)
    ti = -(1 + i) / i
    return (tv * ti - 1) / (tv + ti + 2)


def margin(freq, gain) -> Margin:
    freq, gain = np.asarray(freq, dtype=float), np.asarray(gain, dtype=complex)
    if len(freq) < 3 or len(freq) != len(gain) or not np.all(np.diff(freq) > 0):
        raise LoopError("the sweep needs three or more rising frequencies, one loop gain each")
    if not np.all(np.isfinite(gain)):
        raise LoopError("the loop gain is not finite at every frequency")
    first = gain[0]
    if abs(first) <= 1:
        raise LoopError(f"the loop gain is {abs(first):.3g} at {freq[0]:g} Hz: no unity-gain crossing above it")
    if first.real <= 0:
        raise LoopError(f"the loop gain at {freq[0]:g} Hz is {first.real:.3g}{first.imag:+.3g}j: the loop is positive")
    mag = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    logf = np.log(freq)
    margins, ugf = [], None
    for k in range(len(freq) - 1):
        if (mag[k] >= 0) != (mag[k + 1] >= 0):
            x = mag[k] / (mag[k] - mag[k + 1])
            margins.append(180 + phase[k] + x * (phase[k + 1] - phase[k]))
            if ugf is None:
                ugf = math.exp(logf[k] + x * (logf[k + 1] - logf[k]))
    if ugf is None:
        raise LoopError(f"the loop gain stays above 1 up to {freq[-1]:g} Hz")
    return Margin(min(margins), ugf, 20 * math.log10(abs(first)), len(margins))


def read_sweep(path: Path):
    if not path.exists():
        raise LoopError(f"{path}: missing, the ac run wrote no data")
    rows = path.read_text().splitlines()
    if len(rows) < 4:
        raise LoopError(f"{path}: {len(rows)} lines, not a sweep")
    data = []
    for n, row in enumerate(rows[1:], 2):
        try:
            values = [float(x) for x in row.split()]
        except ValueError:
            raise LoopError(f"{path}, line {n}: not numbers: {row[:60]!r}") from None
        if len(values) != 7:
            raise LoopError(f"{path}, line {n}: {len(values)} columns, not 7")
        data.append(values)
    a = np.array(data)
    return a[:, 0], a[:, 1] + 1j * a[:, 2], a[:, 3] + 1j * a[:, 4], a[:, 5] + 1j * a[:, 6]


def run(netlist: Path, header: Path, folder: Path, cell: str = "bandgap") -> tuple[Margin, str]:
    edited, output = split(Path(netlist).read_text(), cell)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "loop.spice"
    copy.write_text(edited)
    body = DECK.read_text().split("\n", 1)[1]
    sweeps = {}
    for name, (v, i) in (("v", (1, 0)), ("i", (0, 1))):
        where = folder / f"inject_{name}"
        ngspice(where, f"* loop gain, {name} injection\n.include {Path(header).resolve()}\n.param loop_v={v} loop_i={i}\n"
                        f".include {copy.resolve()}\n{body}")
        sweeps[name] = read_sweep(where / "loop.txt")
    freq, load_v, out_v, _ = sweeps["v"]
    freq_i, _, _, drive_i = sweeps["i"]
    if len(freq) != len(freq_i) or not np.allclose(freq, freq_i):
        raise LoopError("the two injections were swept over different frequencies")
    return margin(freq, tian(load_v, out_v, drive_i)), output


def from_env() -> tuple[Margin, str]:
    netlist, header, folder = environment(LoopError)
    return run(netlist, header, folder / "loop")
