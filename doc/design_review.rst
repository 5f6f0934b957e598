# Review table

The project's record of the design review of the plan (Aubry: design review of the plan, one round,
2026-12-25). One row a finding: what covers it now, or the step of the order of work (Aubry:
architecture, section 10) that will. "Open" means no test or run covers it yet.

| finding | what it found | covered by | state |
|---|---|---|---|
| R1 | σ(VREF)/VREF over 1 % at k = 9 | `designs/hbt_array.toml` draws k = 16 (m = 4); `tests/test_place.py::test_default_is_the_architectures_array`. The σ row on the schematic and the 40-seed HBT Monte Carlo against the sizing's budget: steps 2, 3 and 10 | open: σ not yet simulated |
| R2 | whole rppd units quantise B | the (n1, p, n2, n4) search with \|B − B0\| ≤ 0.15: step 3; `res_array`: step 5 | open |
| R3 | the start-up figure passes a reference that never started | the `startup` bench with its dead-state and false-state cases: step 9 | open |
| R4 | no noise budget; 80 µV at risk at 125 °C | the noise bench at 125 °C with per-source contributions: steps 4 and 8 | open |
| R5 | the distributor's device tables have no VSB axis | sg13_lv tables over VSB 0–0.3 V: step 2; the inner-node check: step 13 | open |
| R6 | the design point was for k = 1 | k = 16 drawn (this step); `tests/test_dveb_deck.py::test_veb1_at_27c` holds VEB1(27 °C) = 0.61 V at 0.125 µA a Q1 unit; B0 and M from the sizing: step 3 | partly covered |
| R7 | one NMOS-input stage can't pull the PMOS gates low enough | the op bench's headroom margin at ss, −40 °C, 1.08 V: step 4 | open |
| R8 | two steps of the order of work far over three hours | the order of work has 14 steps; this issue is step 1 | covered by the plan |
| R9 | `loop` can't place its probe after extraction | the `loop` command bench and its schematic comparison: step 8 | open |
| R10 | the ratchet was not enforced | `signoff run` compares signoff/pending with the lock (item lock/pending) in every CI run; this step dropped the rows it met | covered by `signoff run` |
| R11 | dveb_slope could never stand at a release | attempt 1 of 3: `docs/out-of-reach/dveb_slope-1.md`; attempts 2 and 3 with the characterisation (step 2) and the area sweep (step 11) | 1 of 3 records |
| R12 | Magic gives no wire resistance without MOS or on npn wiring | `hbt_array` keeps `parasitics` at signoff's default "c" (its help: Magic gives no resistance to npn13G2 wiring); the "C only" report of `aubry.extract`: step 14 | partly covered |
| R13 | a ring-spacing cut can pass DRC | `tests/faults/ring_spacing.patch` (a gap of 0.105 µm, half of Act.b), the [[fault]] of `signoff/bandgap.toml` caught by drc item `hbt_array/Act.b`, and `tests/test_faults.py::test_ring_spacing_cuts_the_gap_below_act_b_without_a_merge` | covered |
