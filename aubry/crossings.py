from __future__ import annotations

import csv
import datetime
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

CONFIGS = ("signoff/bandgap.limits.toml", "signoff/reference.toml", "signoff/crossings.toml")
CORNER = re.compile(r"[^\s,]+")


class CrossingError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool
    samples: bool

    def margin(self, value: float) -> float:
        found = [value - self.low] if self.low is not None else []
        found += [self.high - value] if self.high is not None else []
        return min(found)

    @property
    def limit(self) -> str:
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        return f"at least {self.low:g}" if self.low is not None else f"at most {self.high:g}"


def _load(path: Path) -> dict:
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: {error}") from None


def configuration(root) -> tuple[list[Row], list[str]]:
    rows, corners, benches = [], [], set()
    for name in CONFIGS:
        data = _load(Path(root) / name)
        corners += [corner["name"] for corner in data.get("corner", [])]
        benches |= {bench["name"] for bench in data.get("bench", [])}
        for spec in data.get("spec", []):
            if "min" not in spec and "max" not in spec:
                raise CrossingError(f"{name}: row {spec.get('name')!r} has no limit")
            rows.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", ""),
                            bool(spec.get("stretch")), "samples" in spec))
    # rows whose figure no bench of the configuration prints (area) are left out
    return [row for row in rows if row.figure.split(".")[0] in benches], corners


def values(path) -> list[tuple[str, str, str, float]]:
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing: run `signoff run signoff/crossings.toml --only spec` first")
    found = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CrossingError(f"{path}: no header with row, where and value")
        for line, record in enumerate(reader, start=2):
            match = CORNER.match(record["where"] or "")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise CrossingError(f"{path}, line {line}: value {record['value']!r} is not a number") from None
            if match is None or not math.isfinite(value):
                raise CrossingError(f"{path}, line {line}: {record['where']!r}, {record['value']!r} is no figure")
            found.append((record["row"], match.group(0), record["where"], value))
    if not found:
        raise CrossingError(f"{path} holds no figure")
    return found


def worst(rows: list[Row], corners: list[str], found) -> list[dict]:
    unknown = sorted({corner for _, corner, _, _ in found} - set(corners))
    if unknown:
        raise CrossingError(f"figures at corners the configuration does not name: {', '.join(unknown)}")
    strange = sorted({name for name, _, _, _ in found} - {row.name for row in rows})
    if strange:
        raise CrossingError(f"figures of rows the configuration does not name: {', '.join(strange)}")
    table = []
    for corner in corners:
        for row in rows:
            if row.samples and corner != "tt":
                continue
            points = [(row.margin(v), v, where) for name, c, where, v in found if name == row.name and c == corner]
            if not points:
                table.append({"corner": corner, "row": row, "value": None, "margin": None, "where": ""})
                continue
            margin, value, where = min(points)
            table.append({"corner": corner, "row": row, "value": value, "margin": margin, "where": where})
    return table


def status(entry: dict) -> str:
    if entry["value"] is None:
        return "not measured"
    met = "met" if entry["margin"] >= 0 else "missed"
    return f"{met} (stretch)" if entry["row"].stretch else met


def by_row(table: list[dict]) -> list[dict]:
    found = []
    for name in dict.fromkeys(e["row"].name for e in table):
        entries = [e for e in table if e["row"].name == name]
        measured = [e for e in entries if e["value"] is not None]
        worst_entry = min(measured, key=lambda e: e["margin"]) if measured else None
        found.append({"row": entries[0]["row"], "worst": worst_entry, "corners": len(entries),
                      "missed": sum(1 for e in measured if e["margin"] < 0),
                      "unmeasured": len(entries) - len(measured)})
    return found


def _figure(value, unit: str) -> str:
    return f"{value:.5g} {unit}".strip()


def markdown(table: list[dict], source: str, date: str) -> str:
    head = [f"<!-- generated by `python -m aubry crossings` from {source}; do not edit -->", "",
            "# The reference at the crossed corners", "",
            "Every bench of the reference at each corner of `signoff/crossings.toml` and of the specification, on "
            f"the schematic: `make crossings` (`signoff run signoff/crossings.toml --only spec`), run of {date}. "
            "A row's worst figure at a corner is taken over the temperatures and supplies the row asks; the margin "
            "is the distance to the nearer limit, negative where the row is missed.", "",
            "## By row", ""]
    summary = ["| row | kind | limit | worst | margin | at | corners missed | not measured |",
               "|---|---|---|---|---|---|---|---|"]
    for r in by_row(table):
        row, w = r["row"], r["worst"]
        kind = "stretch" if row.stretch else "binding"
        if w is None:
            summary.append(f"| {row.name} | {kind} | {row.limit} | | | | | {r['unmeasured']} of {r['corners']} |")
            continue
        summary.append(f"| {row.name} | {kind} | {row.limit} | {_figure(w['value'], row.unit)} | {w['margin']:.4g} | "
                       f"{w['where']} | {r['missed']} of {r['corners']} | {r['unmeasured']} of {r['corners']} |")
    binding = [e for e in table if not e["row"].stretch and (e["value"] is None or e["margin"] < 0)]
    misses = ["", "## Binding rows missed or not measured", ""]
    if binding:
        misses += ["| crossing | row | worst | limit | margin | status |", "|---|---|---|---|---|---|"]
        misses += [f"| {e['corner']} | {e['row'].name} | "
                   f"{'' if e['value'] is None else _figure(e['value'], e['row'].unit)} | {e['row'].limit} | "
                   f"{'' if e['margin'] is None else format(e['margin'], '.4g')} | {status(e)} |" for e in binding]
    else:
        misses.append("None.")
    lines = ["", "## Every figure", "", "| crossing | row | worst | limit | margin | at | status |",
             "|---|---|---|---|---|---|---|"]
    for e in table:
        if e["value"] is None:
            lines.append(f"| {e['corner']} | {e['row'].name} | | {e['row'].limit} | | | not measured |")
            continue
        lines.append(f"| {e['corner']} | {e['row'].name} | {_figure(e['value'], e['row'].unit)} | {e['row'].limit} | "
                     f"{e['margin']:.4g} | {e['where']} | {status(e)} |")
    return "\n".join(head + summary + misses + lines) + "\n"


def report(values_path, root=".") -> str:
    rows, corners = configuration(root)
    found = values(values_path)
    date = datetime.datetime.fromtimestamp(Path(values_path).stat().st_mtime, datetime.UTC).strftime("%Y-%m-%d")
    return markdown(worst(rows, corners, found), str(values_path), date)
