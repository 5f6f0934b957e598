import ast
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import planted_measures  # noqa: E402

DECK = "libs.tech/klayout/tech/drc/run_drc.py"
TABLES = {"lu": ["latchup"], "metal1": ["metal1"], "topmetal2": ["topmetal2"]}
ASKED = ("lu_break", "lu_clear", "lu_apart", "lu_long_strip", "lu_uncontacted", "lu_diagonal")


class DeckError(RuntimeError):
    pass


# the rules that the kit's deck says fired, from its log
def fired(log: str) -> set:
    if "KLayout DRC Check Passed" in log:
        return set()
    found = re.search(r"Violated rules are : (\{.*\})", log)
    if not found:
        raise DeckError("the kit's DRC log gives neither a pass nor its violated rules")
    try:
        return set(ast.literal_eval(found[1]))
    except (ValueError, SyntaxError):
        raise DeckError(f"the kit's DRC log names its rules in a form not read: {found[1]}") from None


def tables(name: str) -> list:
    head = name.split("_")[0]
    return TABLES.get(head, ["metaln"])


def run(path: Path, folder: Path) -> set:
    deck = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / DECK
    command = [sys.executable, str(deck), f"--path={path}", f"--run_dir={folder}", "--mp=1", "--no_density"]
    command += [f"--table={table}" for table in tables(path.stem)]
    done = subprocess.run(command, capture_output=True, text=True, timeout=900)
    return fired(done.stdout + done.stderr)


def main(folder):
    folder = Path(folder)
    cases = planted_measures.main(folder / "gds")
    chosen = [name for name in cases if name in ASKED or name.endswith(("_break", "_edges_past", "_both_wide"))]
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = dict(zip(chosen, pool.map(lambda name: run(cases[name], folder / name), chosen)))
    for name in chosen:
        print(f"{name}\t{', '.join(sorted(results[name])) or 'none'}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/kit_deck")
