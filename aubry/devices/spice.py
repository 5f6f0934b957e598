from __future__ import annotations

import hashlib
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

DECKS = Path(__file__).resolve().parents[2] / "benches/devices"
OSDI = ("psp103.osdi", "psp103_nqs.osdi")
TIMEOUT = 1800
# A singular-matrix or gmin-stepping warning that ngspice recovers from is no failure; an aborted sweep
# leaves rows missing, which read_wrdata refuses.
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I | re.M)
CORNERS = {"tt": {"mos": "mos_tt", "hbt": "hbt_typ", "res": "res_typ"},
           "ff": {"mos": "mos_ff", "hbt": "hbt_bcs", "res": "res_bcs"},
           "ss": {"mos": "mos_ss", "hbt": "hbt_wcs", "res": "res_wcs"},
           "sf": {"mos": "mos_sf", "hbt": "hbt_typ", "res": "res_typ"},
           "fs": {"mos": "mos_fs", "hbt": "hbt_typ", "res": "res_typ"}}


class DeviceError(ValueError):
    pass


@dataclass(frozen=True)
class Plan:
    corners: tuple = ("tt", "ff", "ss")
    # the crossed mos corners need only the tables
    mos_corners: tuple = ("tt", "ff", "ss", "sf", "fs")
    temps: tuple = (-40.0, 27.0, 125.0)
    samples: int = 400
    short: bool = False


FULL = Plan()
SHORT = Plan(corners=("tt",), mos_corners=("tt",), temps=(27.0,), samples=100, short=True)


@dataclass
class Job:
    name: str
    deck: str
    output: str
    names: tuple
    blocks: int
    rows: int
    meta: dict = field(default_factory=dict)


def deck(template: str, **fields) -> str:
    text = (DECKS / f"{template}.sp").read_text()
    try:
        return text.format(**fields)
    except (KeyError, IndexError) as error:
        raise DeviceError(f"deck {template}: no value for field {error}") from None


def libraries(kit, *sections) -> str:
    models = kit.path("models")
    lines = []
    for library, section in sections:
        path = models / library
        if not path.is_file():
            raise DeviceError(f"kit {kit.name!r} lacks the model library {path}")
        lines.append(f".lib {path} {section}")
    return "\n".join(lines)


def osdi(kit) -> str:
    lines = []
    for name in OSDI:
        path = kit.path("osdi") / name
        if not path.is_file():
            raise DeviceError(f"kit {kit.name!r} lacks the compiled model {path}")
        lines.append(f"pre_osdi {path}")
    return "\n".join(lines)


def kit_digest(kit) -> str:
    digest = hashlib.sha256()
    for folder in (kit.path("models"), kit.path("osdi")):
        for path in sorted(folder.iterdir()):
            if path.is_file():
                digest.update(path.name.encode())
                digest.update(hashlib.sha256(path.read_bytes()).digest())
    return digest.hexdigest()


def key(job: Job, kit_hash: str) -> str:
    digest = hashlib.sha256(kit_hash.encode())
    digest.update(job.deck.encode())
    digest.update(repr((job.output, job.names, job.blocks, job.rows)).encode())
    return digest.hexdigest()


def cached(folder: Path, job_key: str):
    folder = Path(folder)
    if (folder / "key").is_file() and (folder / "key").read_text().strip() == job_key and (folder / "data.npy").is_file():
        return np.load(folder / "data.npy")
    return None


def read_wrdata(path, names, blocks: int, rows: int) -> np.ndarray:
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"{path}: ngspice wrote no table")
    text = path.read_text(errors="replace")
    want = [name.lower() for name in names]
    found, block = [], None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if not _number(words[0]):
            if [word.lower() for word in words[1:]] != want:
                raise DeviceError(f"{path}, line {number}: columns {' '.join(words[1:])[:80]!r}, not {' '.join(want)[:80]!r}")
            block = []
            found.append(block)
            continue
        if block is None:
            raise DeviceError(f"{path}, line {number}: numbers before the column names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DeviceError(f"{path}, line {number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if len(values) != len(want) + 1 or not all(math.isfinite(v) for v in values):
            raise DeviceError(f"{path}, line {number}: not {len(want) + 1} finite numbers")
        block.append(values)
    if len(found) != blocks:
        raise DeviceError(f"{path}: {len(found)} sweeps, not {blocks}")
    for index, block in enumerate(found):
        if len(block) != rows:
            raise DeviceError(f"{path}: sweep {index + 1} has {len(block)} rows, not {rows}")
    return np.array(found)


def _number(word: str) -> bool:
    try:
        float(word)
    except ValueError:
        return False
    return True


def run(job: Job, folder, kit_hash: str, ngspice: str = "ngspice") -> np.ndarray:
    folder = Path(folder)
    job_key = key(job, kit_hash)
    data = cached(folder, job_key)
    if data is not None:
        return data
    if not shutil.which(ngspice):
        raise DeviceError(f"{ngspice} is not on PATH: {job.name} can't run")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(job.deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT, env=environment)
    except subprocess.TimeoutExpired:
        raise DeviceError(f"{job.name}: ngspice ran past {TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.out").write_text(log)
    if done.returncode != 0:
        raise DeviceError(f"{job.name}: ngspice exit {done.returncode}, see {folder / 'ngspice.out'}")
    failure = FAILURE.search(log)
    if failure:
        raise DeviceError(f"{job.name}: ngspice reports {failure.group(0).strip()!r}, see {folder / 'ngspice.out'}")
    data = read_wrdata(folder / job.output, job.names, job.blocks, job.rows)
    np.save(folder / "data.npy", data)
    (folder / "key").write_text(job_key + "\n")
    return data
