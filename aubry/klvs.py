from __future__ import annotations

import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import kit as kits

MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"
DECK = "libs.tech/klayout/tech/lvs/run_lvs.py"


class KlvsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Result:
    cell: str
    match: bool
    folder: Path
    extracted: str

    @property
    def line(self) -> str:
        return f"{self.cell}: KLayout LVS {'matches' if self.match else 'does not match'} ({self.folder})"


def verdict(log: str, source="log") -> bool:
    match, mismatch = MATCH in log, MISMATCH in log
    if match == mismatch:
        raise KlvsError(f"{source}: no verdict of the kit's LVS ({'both' if match else 'neither'} of '{MATCH}' and '{MISMATCH}')")
    return match


def run(cell: str, gds: str | Path, cdl: str | Path, folder: str | Path, kit: kits.Kit, minutes: float = 10) -> Result:
    gds, cdl, folder = Path(gds), Path(cdl), Path(folder)
    for path in (gds, cdl):
        if not path.is_file():
            raise KlvsError(f"{path}: missing (run `make layout` first)")
    deck = kit.root / DECK
    if not deck.is_file():
        raise KlvsError(f"the kit has no LVS deck at {deck}")
    if not shutil.which("klayout"):
        raise KlvsError("klayout is not on PATH: the kit's LVS deck runs it")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = [sys.executable, str(deck), f"--layout={gds.resolve()}", f"--netlist={cdl.resolve()}", f"--topcell={cell}",
               f"--run_dir={folder.resolve()}", "--run_mode=deep"]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=minutes * 60,
                              env=os.environ | {"OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise KlvsError(f"{cell}: the kit's LVS ran past {minutes:g} minutes") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    log = folder / f"{gds.name.split('.')[0]}.log"
    if not log.is_file():
        raise KlvsError(f"{cell}: the kit's LVS wrote no log (exit {done.returncode}); see {folder / 'run.log'}")
    extracted = folder / f"{gds.name.split('.')[0]}_extracted.cir"
    match = verdict(log.read_text(errors="replace"), str(log))
    return Result(cell, match, folder, extracted.read_text() if extracted.is_file() else "")
