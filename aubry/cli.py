from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from . import kit as kits
from .klvs import KlvsError
from .place import DesignError

CELLS = {"hbt_array": "aubry.place.hbt_array", "res_array": "aubry.place.res_array", "bandgap": "aubry.place.bandgap",
         "bias_string": "aubry.place.bias_string", "startup": "aubry.place.startup", "filter": "aubry.place.filter",
         "miller": "aubry.place.miller",
         **{cell: "aubry.place.quad" for cell in ("quad_mirror", "quad_pair", "quad_load", "quad_tail", "second_stage")}}


def _cell(args) -> int:
    import importlib
    from . import netlist, tile
    module = importlib.import_module(CELLS[args.cell])
    design = args.design or getattr(module, "DESIGN", f"designs/{args.cell}.toml")
    start = time.perf_counter()
    inputs = module.read(design)
    kit = kits.load(module.kit_name(inputs))
    if args.gds:
        if not module.DRAWN:
            raise DesignError(f"{args.cell} has no layout yet: it is netlisted only")
        kit.pcells()
    loaded = time.perf_counter()
    placement = module.place(inputs, kit, design)
    placed = time.perf_counter()
    command = f"python -m aubry cell {args.cell}"
    if args.spice:
        netlist.write(placement, args.spice, args.cdl, design, command)
    netlisted = time.perf_counter()
    if args.gds:
        tile.write(placement, kit, args.gds)
    tiled = time.perf_counter()
    for note in placement.notes:
        print(f"{args.cell}: {note}")
    print(f"{args.cell}: kit loaded in {loaded - start:.2f} s, placed in {placed - loaded:.2f} s, netlisted in {netlisted - placed:.2f} s"
          + (f", tiled in {tiled - netlisted:.2f} s" if args.gds else ""))
    return 0


def _wiring(args) -> int:
    import os
    from . import wiring
    sized = args.sized or wiring.bandgap.DESIGN
    path = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise DesignError("no netlist: give --netlist or set SIGNOFF_NETLIST")
    found = wiring.loop_devices(Path(path).read_text(), wiring.bandgap.read(sized)) | wiring.figures(sized)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


def _klvs(args) -> int:
    from . import klvs
    gds, cdl = args.gds or f"build/gds/{args.cell}.gds", args.cdl or f"build/klvs/{args.cell}.cdl"
    result = klvs.run(args.cell, gds, cdl, args.run or f"build/klvs/{args.cell}", kits.load(args.kit))
    print(result.line)
    return 0 if result.match else 1


def _rules(args) -> int:
    from . import rules
    if not args.gds and not args.unmatched and not args.passive and not args.top:
        print("aubry rules: no layout given", file=sys.stderr)
        return 2
    try:
        ok, lines = rules.run(args.gds, kits.load(args.kit), args.unmatched, args.passive, args.top)
    except rules.RulesError as error:
        print(f"aubry rules: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0 if ok else 1


def _dveb(args) -> int:
    from . import dveb
    result = dveb.from_file(args.file, ratio=args.ratio)
    print(f"slope_uv_per_k = {result.slope * 1e6:.4f}")
    print(f"ideal_uv_per_k = {result.ideal * 1e6:.4f}")
    print(f"slope_err_pct = {result.error_pct:.4f}")
    return 0


def _bench(name: str, sized):
    from . import bias
    try:
        return getattr(bias, name)(sized) if sized else getattr(bias, name)()
    except bias.BenchError as error:
        print(f"aubry {name}: {error}", file=sys.stderr)
        return None


def _bias(args) -> int:
    found = _bench("bias", args.sized)
    if found is None:
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


def _loop(args) -> int:
    from . import loop
    try:
        found, output = loop.from_env()
    except loop.LoopError as error:
        print(f"aubry loop: {error}", file=sys.stderr)
        return 1
    print(f"loop: probe at the drain of {output}")
    print(f"pm_deg = {found.pm_deg:.3f}")
    print(f"ugf_khz = {found.ugf_hz / 1e3:.4g}")
    print(f"loop_gain_db = {found.gain_db:.3f}")
    return 0


def _noise(args) -> int:
    from . import vrefnoise
    try:
        groups, total = vrefnoise.from_files(args.raw, args.netlist)
    except vrefnoise.NoiseError as error:
        print(f"aubry noise: {error}", file=sys.stderr)
        return 1
    for name in vrefnoise.GROUPS:
        print(f"{name}_uv = {groups[name] * 1e6:.4g}")
    print(f"spectra_uv = {total * 1e6:.4g}")
    return 0


def _startup(args) -> int:
    found = _bench("startup", args.sized)
    if found is None:
        return 1
    figures, why = found
    print(f"startup: {why}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def _crossings(args) -> int:
    from . import crossings
    try:
        text = crossings.report(args.values)
    except crossings.CrossingError as error:
        print(f"aubry crossings: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"crossings: {args.out} from {args.values}")
    return 0


def _study(args) -> int:
    from . import study
    from .study import report
    folder = Path(args.out)
    try:
        if not args.report:
            chosen = [study.parse(name) for name in args.points.split(",")] if args.points else study.points()
            folder.mkdir(parents=True, exist_ok=True)
            study.run(folder, chosen, args.samples, args.jobs, args.confirm)
        data = report.load(folder)
        Path(args.doc).write_text(report.text(data, str(folder)))
        if args.plot:
            report.plot(data, Path(args.plot))
    except study.StudyError as error:
        print(f"aubry study: {error}", file=sys.stderr)
        return 1
    kept = data["kept"]
    print(f"study: {len(data['points'])} points, {args.doc}" + (f" and {args.plot}" if args.plot else ""))
    print("study: kept " + (f"k = {kept['k']}, area factor {kept['area_factor']:g}" if kept else "no point"))
    return 0


def _characterise(args) -> int:
    from . import devices
    plan = devices.SHORT if args.short else devices.FULL
    out = args.out or ("build/devices-short" if args.short else "build/devices")
    path = args.facts or (f"{out}/kit_facts.toml" if args.short else "designs/kit_facts.toml")
    start = time.perf_counter()
    facts, _, jobs = devices.characterise(kits.load(args.kit), plan, out, args.workers)
    command = "python -m aubry characterise" + (" --short" if args.short else "")
    devices.write_facts(facts, path, command)
    for corner in plan.corners:
        hbt = facts["hbt"][corner]
        print(f"{corner}: dveb slope {hbt['dveb_slope_uv_per_k']} uV/K, {hbt['dveb_slope_err_pct']} % above k/q ln 8; VEB1(27 C) {hbt['veb1_27c_v']} V")
    spread = facts["hbt"]["mismatch"]
    print(f"hbt: sigma(VEB) {spread['sigma_veb_mv']} mV for {spread['parallel']} in parallel, {spread['samples']} samples")
    for kind in ("nmos", "pmos"):
        match = facts["mismatch"][kind]
        print(f"{kind}: AVT {match['avt_mv_um']} mV um, Abeta {match['abeta_pct_um']} % um")
    for corner in plan.corners:
        unit = facts["res"][corner]
        print(f"rppd {corner}: 1 x 20 um unit {unit['unit_27c_ohm']} ohm at 27 C, {unit['unit_tc_27c_ppm_per_k']} ppm/K")
    print(f"rppd: A_R {facts['res']['mismatch']['a_r_pct_um']} % um")
    for kind in ("nmos", "pmos"):
        found = facts["noise"][kind].get("27c")
        if found:
            print(f"{kind} noise, 27 C: Kf {found['kf_v2_um2']} V2 um2, gamma {found['gamma']}, "
                  f"10/10 um at 1 uA {found['integrated_uv']} uV over 10 Hz to 100 kHz")
    count = sum(len(group) for group in jobs.values())
    print(f"characterise: {count} ngspice jobs in {out}, facts in {path}, {time.perf_counter() - start:.1f} s")
    return 0


def _size(args) -> int:
    from . import devices, size
    from .size import inputs, record
    start = time.perf_counter()
    design = size.read(args.design)
    kit = kits.load(design.kit)
    _, data, jobs = devices.characterise(kit, devices.FULL, args.devices, args.workers)
    loaded = time.perf_counter()
    result = size.size(design, inputs.load(data, jobs, design))
    sized = args.sized or str(args.design).replace(".toml", ".sized.toml")
    record.write(result, sized, args.doc, "python -m aubry size")
    found = record.record(result)
    core, res, sigma, noise = found["core"], found["resistors"], found["sigma"], found["noise"]
    print(f"size: T0 {core['t0_c']} C, B0 {core['b0']}, M0 {core['m0']}, VREF {res['vref_units_v']} V")
    print(f"size: R1 {res['p']} strings of {res['n1']} units, R2 = R3 {res['n2']} units ({res['r2_shared']} shared), "
          f"R4 {res['n4']}; B {res['b']}, M {res['m']}")
    print(f"size: box TC of the core at tt {res['tc_units_ppm']} ppm/C in whole units, {res['tc_b0_ppm']} ppm/C at B0; "
          f"the rounding costs {res['tc_rounding_ppm']:+g} ppm/C")
    print(f"size: sigma(VREF)/VREF {sigma['total_pct']} %, noise {noise['sum_uv']} uV at {noise['temp_c']:g} C, "
          f"supply {found['current']['nominal_ua']} uA at 27 C, tt")
    for flag in found["flags"]["text"]:
        print(f"size: flag: {flag}")
    print(f"size: {sized} and {args.doc}; device data in {loaded - start:.1f} s, sized in {time.perf_counter() - loaded:.1f} s")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="aubry")
    commands = parser.add_subparsers(dest="command", required=True)
    cell = commands.add_parser("cell", help="place a cell and write its netlist and GDS")
    cell.add_argument("cell", choices=sorted(CELLS))
    cell.add_argument("--design")
    cell.add_argument("--spice")
    cell.add_argument("--cdl")
    cell.add_argument("--gds")
    lvs = commands.add_parser("klvs", help="the kit's KLayout LVS of a cell")
    lvs.add_argument("cell", choices=sorted(CELLS))
    lvs.add_argument("--gds")
    lvs.add_argument("--cdl")
    lvs.add_argument("--run")
    lvs.add_argument("--kit", default="ihp-sg13g2")
    guard = commands.add_parser("rules", help="guard rings, end dummies, LU.b and wide-metal space of built layouts, read from their GDS")
    guard.add_argument("gds", nargs="*")
    guard.add_argument("--unmatched", nargs="+", default=[], metavar="GDS", help="layouts whose devices are not matched: no end dummies or centroids")
    guard.add_argument("--passive", nargs="+", default=[], metavar="GDS", help="layouts of metal and MIM alone: wide-metal space only")
    guard.add_argument("--top", nargs="+", default=[], metavar="GDS", help="layouts that place and wire the others: LU.b and wide-metal space only")
    guard.add_argument("--kit", default="ihp-sg13g2")
    slope = commands.add_parser("dveb", help="the dVEB slope error from a table of T and dVEB")
    slope.add_argument("file")
    slope.add_argument("--ratio", type=float, default=8.0)
    biased = commands.add_parser("bias", help="device figures at the operating point, each device found by its nets in a copy of the netlist")
    biased.add_argument("--sized", help="the sized record (default designs/bandgap.sized.toml)")
    commands.add_parser("loop", help="phase margin of the reference by a Tian probe at its output device")
    wired = commands.add_parser("wiring", help="the metal resistance of the core loop's wires in the top cell's drawing, and B with it counted")
    wired.add_argument("--sized", help="the sized record (default designs/bandgap.sized.toml)")
    wired.add_argument("--netlist", help="the reference's netlist (default $SIGNOFF_NETLIST)")
    noise = commands.add_parser("noise", help="VREF's output noise by source group from a .noise rawfile")
    noise.add_argument("raw")
    noise.add_argument("netlist")
    started = commands.add_parser("startup", help="settling time of a start-up run, or its length if it never started, with Q1 found by its nets")
    started.add_argument("--sized", help="the sized record (default designs/bandgap.sized.toml)")
    crossed = commands.add_parser("crossings", help="the table of the crossed corners from a signoff run's figures")
    crossed.add_argument("values", nargs="?", default="build/signoff/crossings/spec/values.csv")
    crossed.add_argument("--out", default="doc/crossings.md")
    sweep = commands.add_parser("study", help="the area sweep: sizing, netlists and signoff sim at each point, into a report")
    sweep.add_argument("--points", help="names such as k16_a1, with commas; default every point")
    sweep.add_argument("--samples", type=int, default=40)
    sweep.add_argument("--confirm", type=int, default=0, help="samples for the best point of the two best k")
    sweep.add_argument("--jobs", type=int, default=1)
    sweep.add_argument("--out", default="build/study")
    sweep.add_argument("--doc", default="doc/area_sweep.md")
    sweep.add_argument("--plot", default="")
    sweep.add_argument("--report", action="store_true", help="the report alone, from the last run's study.json")
    character = commands.add_parser("characterise", help="ngspice characterisation of the kit's devices")
    character.add_argument("--short", action="store_true")
    character.add_argument("--out")
    character.add_argument("--facts")
    character.add_argument("--workers", type=int)
    character.add_argument("--kit", default="ihp-sg13g2")
    sizing = commands.add_parser("size", help="size the reference from its design and the device runs")
    sizing.add_argument("--design", default="designs/bandgap.toml")
    sizing.add_argument("--sized")
    sizing.add_argument("--doc", default="doc/sizing.md")
    sizing.add_argument("--devices", default="build/devices")
    sizing.add_argument("--workers", type=int)
    args = parser.parse_args(argv)
    try:
        return {"cell": _cell, "klvs": _klvs, "rules": _rules, "dveb": _dveb, "bias": _bias, "loop": _loop, "wiring": _wiring, "noise": _noise, "startup": _startup, "characterise": _characterise, "crossings": _crossings, "size": _size, "study": _study}[args.command](args)
    except (DesignError, kits.KitError, KlvsError, ValueError, OSError) as error:
        print(f"aubry: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
