from __future__ import annotations

import functools
import json
import os
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

KITS = {"ihp-sg13g2": {"lyp": "libs.tech/klayout/tech/sg13g2.lyp",
                       "rules": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
                       "python": ["libs.tech/klayout/python", "libs.tech/klayout/python/pycell4klayout-api/source/python"],
                       "technology": "sg13g2", "pcells": "SG13_dev", "pcell_module": "sg13g2_pycell_lib",
                       "models": "libs.tech/ngspice/models", "osdi": "libs.tech/ngspice/osdi",
                       "drawn_by": {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos", "cap_cmim": "cmim"},
                       "lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"}}


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Layer:
    name: str
    number: int
    datatype: int

    @property
    def pair(self):
        return self.number, self.datatype


class Kit:
    def __init__(self, name: str, root: str | os.PathLike | None = None):
        root = root if root is not None else os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set: point it at the folder that holds the process kits")
        if name not in KITS:
            raise KitError(f"kit {name!r} is not one that aubry knows (known: {', '.join(sorted(KITS))})")
        self.name, self.root, self.spec = name, Path(root) / name, KITS[name]
        if not self.root.is_dir():
            raise KitError(f"kit {name!r} is not installed: {self.root} is no folder")
        for key in ("lyp", "rules"):
            if not (self.root / self.spec[key]).is_file():
                raise KitError(f"kit {name!r} lacks its {key} file {self.root / self.spec[key]}")

    def path(self, key: str) -> Path:
        return self.root / self.spec[key]

    @functools.cached_property
    def layers(self) -> dict[str, Layer]:
        text = self.path("lyp").read_text()
        found = {}
        for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>([^<]+)</source>", text):
            match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
            if match:
                found[name.strip()] = Layer(name.strip(), int(match[1]), int(match[2]))
        if not found:
            raise KitError(f"no layer could be read from {self.path('lyp')}")
        return found

    def layer(self, name: str) -> Layer:
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"kit {self.name!r} has no layer {name!r}") from None

    @functools.cached_property
    def rules(self) -> dict[str, float]:
        try:
            data = json.loads(self.path("rules").read_text())["drc_rules"]
        except (ValueError, KeyError) as error:
            raise KitError(f"the rule values in {self.path('rules')} can't be read: {error}") from None
        return {key: float(value) for key, value in data.items() if isinstance(value, (int, float))}

    def rule(self, name: str) -> float:
        try:
            return self.rules[name]
        except KeyError:
            raise KitError(f"kit {self.name!r} has no rule value {name!r}") from None

    # ohm a square of each routing layer and ohm a cut of each via, from the kit's tech LEF
    @functools.cached_property
    def resistance(self) -> dict[str, float]:
        path = self.path("lef")
        try:
            text = path.read_text()
        except OSError:
            raise KitError(f"the kit's tech LEF {path} can't be read") from None
        found = {}
        for name, body in re.findall(r"^LAYER\s+(\S+)\s*$(.*?)^END\s+\1\b", text, re.M | re.S):
            kind = re.search(r"^\s*TYPE\s+(\w+)", body, re.M)
            # a commented-out value stays out: only lines that start with RESISTANCE count
            values = re.findall(r"^\s*RESISTANCE\s+(RPERSQ\s+)?([-\d.eE+]+)\s*;", body, re.M)
            if kind and kind.group(1) in ("ROUTING", "CUT") and values:
                found[name] = float(values[-1][1])
        if not found:
            raise KitError(f"the kit's tech LEF {path}: no layer resistance could be read")
        return found

    def ohm(self, layer: str) -> float:
        try:
            return self.resistance[layer]
        except KeyError:
            raise KitError(f"kit {self.name!r}: its tech LEF gives {layer} no resistance") from None

    def pcells(self):
        return _pcell_library(str(self.root), tuple(self.spec["python"]), self.spec["pcell_module"], self.spec["pcells"])

    # a MOS or MIM model is drawn by a PCell of another name, which takes the model as a parameter
    def pcell(self, model: str, params: tuple = ()) -> tuple[str, dict]:
        name = self.spec.get("drawn_by", {}).get(model)
        return (name, {"model": model, **dict(params)}) if name else (model, dict(params))

    def device_shapes(self, model: str, params: tuple = ()) -> dict[str, list[tuple[float, float, float, float]]]:
        # {layer name: [boxes in um]}
        return _device_shapes(self, model, tuple(sorted(params)))

    def device_holes(self, model: str, layer: str, params: tuple = ()) -> list[tuple[float, float, float, float]]:
        # bounding boxes of the holes in the device's shapes on a layer, um
        return _device_holes(self, model, layer, tuple(sorted(params)))

    def device_box(self, model: str, layer: str, params: tuple = ()) -> tuple[float, float, float, float]:
        boxes = self.device_shapes(model, params).get(layer)
        if not boxes:
            raise KitError(f"the kit's {model} draws nothing on {layer}")
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


@functools.lru_cache(maxsize=None)
def _pcell_library(root, folders, module, library):
    import klayout.db as db
    for folder in folders:
        if str(Path(root) / folder) not in sys.path:
            sys.path.insert(0, str(Path(root) / folder))
    # The kit's loader writes preprocessed modules under fixed names in the temp folder and removes them,
    # so two processes loading it at once break each other. Each load gets a temp folder of its own.
    saved, tempfile.tempdir = tempfile.tempdir, tempfile.mkdtemp(prefix="aubry-pcells-")
    try:
        import pya  # noqa: F401  the kit's PCell code imports pya, which the klayout package provides
        __import__(module)
    except Exception as error:  # the kit's PCell code raises many kinds
        raise KitError(f"the kit's PCell library {library} can't be loaded: {error}") from None
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = saved
    found = db.Library.library_by_name(library)
    if found is None:
        raise KitError(f"the kit's PCell library {library} did not register itself")
    return found


# one instance of the kit's PCell in a layout of its own
@functools.lru_cache(maxsize=None)
def _device_cell(kit, model, params):
    import klayout.db as db
    kit.pcells()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = kit.spec["technology"]
    name, values = kit.pcell(model, params)
    cell = layout.create_cell(name, kit.spec["pcells"], values)
    if cell is None:
        raise KitError(f"the kit's PCell library has no {model}")
    return layout, cell


@functools.lru_cache(maxsize=None)
def _device_shapes(kit, model, params):
    import klayout.db as db
    layout, cell = _device_cell(kit, model, params)
    names = {layer.pair: layer.name for layer in kit.layers.values()}
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index))
        name = names.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")
        boxes = [polygon.bbox() for polygon in region.each()]
        if boxes:
            shapes[name] = [(b.left * 1e-3, b.bottom * 1e-3, b.right * 1e-3, b.top * 1e-3) for b in boxes]
    return shapes


@functools.lru_cache(maxsize=None)
def _device_holes(kit, model, layer, params):
    import klayout.db as db
    layout, cell = _device_cell(kit, model, params)
    found = layout.find_layer(*kit.layer(layer).pair)
    if found is None:
        return []
    holes = []
    for polygon in db.Region(cell.begin_shapes_rec(found)).merged().each():
        for hole in range(polygon.holes()):
            b = db.Polygon(list(polygon.each_point_hole(hole))).bbox()
            holes.append((b.left * 1e-3, b.bottom * 1e-3, b.right * 1e-3, b.top * 1e-3))
    return holes


def load(name: str, root=None) -> Kit:
    return Kit(name, root)
