# Aubry

Aubry sizes and compiles a low-noise sub-1 V current-mode bandgap reference of the Banba type on IHP
SG13G2 ("Analog integrated circuit design in ultra-thin oxide CMOS technologies with significant direct
tunneling-induced gate current", Bohannon, 2011, sections 3.3.5 and 4.7). The relations of the thesis
are recomputed as Python, the sized circuit is proven in ngspice over the kit's cornerMOSlv, cornerHBT
and cornerRES, and the matched arrays are compiled. Each cell has one placement, from which both its
netlist and its GDS (klayout.db with the kit's PCells) are written, so the netlist cannot drift from the
layout.

## hbt_array

The 1:8 npn13G2 array of the reference's core. Q1 is a 4 × 4 block of diode-connected units (k = 16) in
the centre of a 12 × 12 core, and the other 128 core units are Q2. A ring of 52 dummies, with every
terminal on VSS, and a ptap guard ring surround the core. Each unit is one npn13G2 PCell with Nx = 1 and
one netlist instance, so that each unit takes its own mismatch draw.

| port | net |
|---|---|
| Q1 | collector and base of the 16 Q1 units |
| Q2 | collector and base of the 128 Q2 units |
| VSS | every emitter, the dummies and the guard ring |

| parameter | value |
|---|---|
| unit pitch | 7.5 µm on both axes, 14 × 14 units |
| guard ring | 0.6 µm of Activ at Act.b (0.21 µm) from the dummies' Activ; outer edge 105.42 µm × 105.83 µm |
| bounding box with the Q1 and Q2 buses | 105.78 µm × 108.83 µm, 11,512 µm² |
| inputs | `designs/hbt_array.toml` |

Sign-off, `signoff run signoff/bandgap.toml` on 2026-12-25 (verdict OPEN):

| item | result |
|---|---|
| drc hbt_array | no violation |
| lvs hbt_array | 196 devices and 3 ports match |
| pex hbt_array | 242.8 fF of wiring, capacitance only |
| rebuilt | `cells/hbt_array.spice` equals the one just built |
| fault ring_spacing | caught by drc:hbt_array/Act.b |
| spec dveb_slope, tt / ff / ss | 8.2449 / 8.2372 / 8.2574 % (limit 5 %), open |

The slope of dVEB is 193.97 µV/K at tt against k/q ln 8 = 179.19 µV/K. The model's NF and TNF alone
account for 6.9 %, so the row is expected to stay out of reach. The analysis and the first of three
attempts are in `doc/out-of-reach/dveb_slope-1.md`.

The kit's KLayout LVS (`make klvs`, 2026-12-25) matches hbt_array. It extracts 196 npn13G2
(le = 0.9 µm, we = 0.07 µm) and the guard ring as one ptap1 (252.06 µm², 840.2 µm). The ring carries
the kit's Substrate.drawing marker and a `sub!` text, as the kit's ptap1 PCell draws them, so the
substrate is a net of its own in that dialect.

The kit's DRC deck (`run_drc.py`, default rule set without density) was run once on 2026-12-25 on the
array drawn at m = 1, 3 and 5 (k = 1, 9 and 25) and found no violation. These sizes are not in CI.

## Set-up

| command | what it does |
|---|---|
| `make` | installs the Python packages of `pyproject.toml` by pip, then places, netlists and tiles every cell into `build/` |
| `make test` | runs the tests (pytest) |
| `make klvs` | the kit's KLayout LVS (`run_lvs.py`, deep mode) of every array, in `build/klvs/` |
| `make signoff` | `signoff run signoff/bandgap.toml` |
| `make netlist` | copies the netlists just built into `cells/`; CI never runs it |

## What it needs

| tool | use |
|---|---|
| IHP SG13G2 under `$PDK_ROOT` (default `/opt/pdk`) | KLayout tech files, PCells, DRC rule values and ngspice models; nothing of the kit is copied here |
| `signoff` | the project's sign-off (`signoff help`): the kit's KLayout DRC deck, Magic and Netgen for LVS and extraction, ngspice for the benches, and the planted faults |
| ngspice 45, KLayout, GNU make, patch | benches, the kit's LVS deck, the flow, planting the faults |
| Python 3.11 with pip | `klayout`, `numpy`; `pytest` and `docutils` for the tests, all from PyPI |

The last line of `signoff run` is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failing item stands on `signoff/pending`.

## The specification

`signoff/bandgap.limits.toml` and `signoff/biasdist.limits.toml` are the locked specification, copied
unchanged from the project's lock. `signoff/bandgap.toml` includes the first and names what is built.
`signoff/pending` lists every row, cell, fault and view not yet met or built, and `.ci/run` prints it.
The reference itself, the resistor arrays, the mirror quads and the bias distributor are not built yet.
Their rows stay on that list.

## Benchmark

`python -m aubry cell hbt_array`, timed as a whole process over 5 runs after one warm-up on this machine
(AMD EPYC, 8 cores, 2026-12-25): 1.10 s wall (0.77 to 1.14 s), 113 MiB peak. Of that, the kit's PCell
library takes 0.45 to 0.73 s to load, placing 0.02 s, netlisting under 0.01 s and tiling 0.03 to 0.05 s,
as the command prints them.

## Files

| path | contents |
|---|---|
| `aubry/` | `kit.py` (layers, rules and PCells from `$PDK_ROOT`), `place/` (placements), `netlist.py`, `tile.py`, `dveb.py` (the dVEB slope), `klvs.py`, `cli.py` |
| `designs/` | design inputs (TOML) |
| `cells/` | SPICE of every cell, generated by `make netlist` |
| `benches/` | ngspice decks |
| `signoff/` | `bandgap.toml`, the locked limits, `pending` |
| `tests/` | pytest; `tests/faults/*.patch` (each begins 'deliberate test bug'); `tests/cases/` for inputs that the project writes and `tests/fixtures/` for files from elsewhere (none yet) |
| `doc/` | `design_review.rst` (the review table), `out-of-reach/` (attempt records) |
