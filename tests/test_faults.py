import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, patched_copy, patched_probe

FAULTS = sorted((ROOT / "tests/faults").glob("*.patch"))


@pytest.mark.parametrize("patch", FAULTS, ids=[path.stem for path in FAULTS])
def test_each_fault_says_it_is_deliberate_and_applies(tmp_path, patch):
    assert patch.read_text().startswith("deliberate test bug")
    shutil.copytree(ROOT / "aubry", tmp_path / "aubry")
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_ring_spacing_cuts_the_gap_below_act_b_without_a_merge(tmp_path):
    probe = ("import klayout.db as db\n"
             "from aubry import kit\nfrom aubry.place import hbt_array\n"
             "k = kit.load('ihp-sg13g2'); p = hbt_array.load('designs/hbt_array.toml', k)\n"
             "box = k.device_box('npn13G2', 'Activ.drawing', (('Nx', 1),))\n"
             "units = db.Region([db.Box(u.x + round(box[0] * 1000), u.y + round(box[1] * 1000), u.x + round(box[2] * 1000), "
             "u.y + round(box[3] * 1000)) for u in p.units])\n"
             "ring = db.Region([db.Box(b.left, b.bottom, b.right, b.top) for b in p.ring if b.layer == 'Activ.drawing']).merged()\n"
             "print(p.design['_ring']['gap'], round(k.rule('Act_b') * 1000), (ring & units.sized(1)).count(), ring.separation_check(units, 210).count())\n")
    gap, rule, touching, violations = map(int, patched_probe(tmp_path, "ring_spacing.patch", probe).split())
    assert 0 < gap < rule
    assert touching == 0  # the ring touches no unit's own ring: no merge
    assert violations > 0


# the kit's metal1 table passes this layout; the own measure finds the ring's Metal1 0.21 um from the frames
def test_hbt_ring_at_act_b_breaks_m1e_and_only_that(tmp_path):
    probe = ("from pathlib import Path\nfrom aubry import kit, rules, tile\nfrom aubry.place import hbt_array\n"
             "k = kit.load('ihp-sg13g2'); p = hbt_array.load('designs/hbt_array.toml', k)\n"
             "path = tile.write(p, k, Path('hbt_array.gds'))\n"
             "print(p.design['_ring']['gap'], *[f'{f.rule}={f.value:.3f}' for f in rules.measure(path, k) if f.value is not None])\n")
    gap, *figures = patched_probe(tmp_path, "hbt_ring_at_act_b.patch", probe, timeout=300).split()
    assert int(gap) == 210
    assert figures == ["LU.b=2.100", "Metal1=-0.010"]


def test_emitter_ratio_leaves_half_of_q2_and_the_rest_alone(tmp_path):
    probe = ("from collections import Counter\nfrom aubry import kit\nfrom aubry.place import hbt_array\n"
             "p = hbt_array.load('designs/hbt_array.toml', kit.load('ihp-sg13g2'))\n"
             "print(*[Counter(u.role for u in p.units)[r] for r in ('Q1', 'Q2', 'dummy')], "
             "*sorted((u.col, u.row) for u in p.units if u.role == 'Q1')[0])\n")
    found = {}
    for name, folder in (("before", ROOT), ("after", patched_copy(tmp_path, "emitter_ratio.patch"))):
        done = subprocess.run([sys.executable, "-c", probe], cwd=folder, capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, done.stderr
        found[name] = list(map(int, done.stdout.split()))
    q1, q2, dummies, *corner = found["before"]
    assert found["after"] == [q1, q2 // 2, dummies + q2 // 2, *corner]
    assert (q1, q2) == (25, 200)


@pytest.mark.xfail(strict=True, reason="the reference starts without its kick: the amplifier, biased from VDD, "
                   "pulls G down at power-up, and ss at -40 C settles in 55.5 us with the drawn cells at k = 25 (signoff "
                   "sim of the startup bench, 2026-12-26), under the 100 us limit")
def test_startup_removed_fails_startup_at_ss_cold(tmp_path):
    from aubry import opcheck
    from test_bandgap_benches import command
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/startup_removed.patch")], cwd=tmp_path, check=True, capture_output=True)
    assert "XMKICK" not in (tmp_path / "cells/startup.spice").read_text()
    log = command(tmp_path / "run", "startup", corner="ss", temp=-40, cells=tmp_path / "cells")
    assert opcheck.printed(log, "t_settle_us") >= 100
