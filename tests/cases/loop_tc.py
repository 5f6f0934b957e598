import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "tests")]

import test_bandgap_benches as benches  # noqa: E402
from aubry import wiring  # noqa: E402

# Outside CI, after `signoff run signoff/bandgap.toml`: the box TC of the extracted reference as extracted
# and with the core loop's metal added as resistors (review L3), at tt, ff and ss. Q2's units move to a node
# of their own behind E's wire, and the rppd unit at R2's top behind R2's wire. 3.5e-3/K is review L3's
# metal TC; the kit's LEF gives none.
METAL_TC = 3.5e-3
OUT = ROOT / "build/l3"


def wired(text: str, figures: dict) -> tuple[str, dict]:
    lines, moved = [], {"q2": 0, "r2": 0}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5] == "npn13g2" and fields[1:3] == ["e", "e"]:
            fields[1:3] = ["e_q2", "e_q2"]
            moved["q2"] += 1
            line = " ".join(fields)
        elif len(fields) > 4 and fields[4] == "rppd" and "a" in fields[1:3]:
            fields[1:3] = ["a_r2" if net == "a" else net for net in fields[1:3]]
            moved["r2"] += 1
            line = " ".join(fields)
        elif line.startswith(".ends"):
            lines.append(f"Rwire_e e e_q2 r={figures['e_ohm']:.4f} tc1={METAL_TC}")
            lines.append(f"Rwire_r2 a a_r2 r={figures['r2_wire_ohm']:.4f} tc1={METAL_TC}")
        lines.append(line)
    return "\n".join(lines) + "\n", moved


def run(kind: str, corner: str) -> float:
    folder = OUT / f"{kind}_{corner}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return benches.value(benches.deck(folder, "tc", corner, cell=OUT / f"{kind}.spice"), "tc_ppm")


if __name__ == "__main__":
    figures = wiring.figures(ROOT / "designs/bandgap.sized.toml")
    extracted = (ROOT / "build/signoff/bandgap/netlists/bandgap.spice").read_text()
    text, moved = wired(extracted, figures)
    units = tomllib.loads((ROOT / "designs/bandgap.sized.toml").read_text())["design"]["q2_units"]
    if moved != {"q2": units, "r2": 1}:
        sys.exit(f"loop_tc: found {moved}, not {units} Q2 units and one rppd at R2's top")
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "wired.spice").write_text(text)
    (OUT / "plain.spice").write_text(extracted)
    runs = [(kind, corner) for corner in ("tt", "ff", "ss") for kind in ("plain", "wired")]
    with ThreadPoolExecutor(2) as pool:
        for (kind, corner), tc in zip(runs, pool.map(lambda r: run(*r), runs)):
            print(f"{corner} {kind}: tc_ppm = {tc:.4f}")
