# Layout rules measured by aubry.rules

`make rules` (`python -m aubry rules`) reads each built GDS and, besides its rings, dummies and centroids,
measures two rules of the kit on the whole layout: LU.b and the space beside wide metal. The values come
from the kit's rule-value file (`sg13g2_tech_default.json`, `drc_rules`); a key that is missing fails by
name. A layout that can't be read, or that has no Activ or no metal from Metal1 to TopMetal2, fails.

## Terms

| term | layers |
|---|---|
| well | NWell.drawing |
| p-well | the layout's extent less NWell and PWell.block |
| N+ Activ | Activ less pSD and nSD.block, in the p-well |
| tie | Activ under pSD in the p-well whose merged piece carries a Cont |
| wide line | a metal line that survives an opening by half the class width (a line exactly at the width does not) |
| run | the projected length of two facing parallel edges, above the class length (a run exactly at the length does not count) |

The kit's npn13G2 draws a pSD Activ ring round each unit with no contact and no pin. Its netlist gives the
device's fourth terminal to the substrate, and the kit's LVS takes that terminal from the p-well under the
device, not from the ring: the ring only bounds the device for recognition. A ring that is not contacted
drains no current to VSS, so it is no tie here. `hbt_array` contacts every unit's ring, straps it on
Metal1 to its row's emitter rail (VSS) and marks it as the kit's ptap1 (design review, R31).

## LU.b

Every point of the N+ Activ must lie within LU_b (20 µm) of a tie. The distance is Euclidean, from each
point, not from each shape: the N+ is cut into convex parts, and for each part a branch-and-bound search
finds its farthest point from the tie edges to within 0.25 nm, in at most 200,000 cells a layout. A search
that runs out of cells, or a farthest point that lies within the bound of the limit, fails as undecided.
The report gives the largest distance, the cell, the place and the number of parts beyond.

## Wide-metal space

| class | layer | line wider than | run above | space at least |
|---|---|---|---|---|
| M1.e | Metal1 | M1_e_w = 0.3 µm | M1_e_cr = 1 µm | M1_e = 0.22 µm |
| M1.f | Metal1 | M1_f_w = 10 µm | M1_f_cr = 10 µm | M1_f = 0.6 µm |
| Mn.e | Metal2 to Metal5 | Mn_e_w = 0.39 µm | Mn_e_cr = 1 µm | Mn_e = 0.24 µm |
| Mn.f | Metal2 to Metal5 | Mn_f_w = 10 µm | Mn_f_cr = 10 µm | Mn_f = 0.6 µm |
| TM2.bR | TopMetal2 less IND | TM2_bR_w = 5 µm | TM2_bR_cr = 50 µm | TM2_bR = 5 µm |

Each layer's merged metal takes a space check with projection metrics, out to 1 µm past the class's
space: a notch in one polygon counts, and a line between two others hides their pair. A pair counts for a
class where the edge of a wide line faces the other over more than the run, on either side of the pair.
The report gives each layer's least margin, its class and its place.

The kit's deck checks the metal against its wide lines alone (`metal1_drw.sep(wide, ...)`). There the
wide line's own metal edge lies on its wide edge, between the two, and hides the pair, so two wide lines
side by side pass at any space: the `_both_wide` cases below, on every class. signoff's drc runs that deck.

## Built cells

`make rules`, 2026-12-27, on the cells of this commit:

| cell | LU.b: farthest N+ from a tie | least wide-metal margin |
|---|---|---|
| hbt_array | 2.100 µm | Metal1 +0.000 µm (M1.e, the guard ring beside the outer units' frames) |
| res_array | no N+ Activ | Metal1 +0.450 µm (M1.e) |
| quad_mirror | no N+ Activ (PMOS in NWell) | Metal1 +0.060 µm (M1.e) |
| quad_pair | 13.750 µm | Metal1 +0.210 µm (M1.e) |
| quad_load | no N+ Activ (PMOS in NWell) | Metal1 +0.060 µm (M1.e) |
| quad_tail | 7.280 µm | Metal1 +0.210 µm (M1.e) |
| second_stage | no N+ Activ (PMOS in NWell) | Metal1 +0.060 µm (M1.e) |
| bias_string | no N+ Activ | Metal1 +0.450 µm (M1.e) |
| startup | 5.100 µm | Metal1 +0.520 µm (M1.e), Metal2 +0.540 µm (M2.e) |
| filter | no N+ Activ (PMOS in NWell) | Metal1 +0.000 µm (M1.e, the ring over the top row's gate bars) |
| miller | no Activ (passive) | none within 1 µm (M5.e, M5.f, TM2.bR) |
| bandgap, the top cell (`--top`) | 13.750 µm | Metal1 +0.000 µm (M1.e), Metal2 +0.540 µm (M2.e) |

The hbt_array figures match hand values from the drawing. A collector runs from y = 0.98 to 1.28 µm, and
its ring's hole ends at y = 3.08 µm, 2.10 µm above the collector's lower edge. The outer units' Metal1
frames end at x = −3.15 µm and the guard ring's hole starts at −3.37 µm, 0.22 µm off, both lines wider
than 0.3 µm over 6.71 µm. With the unit rings' contacts taken out, the guard ring is the only tie and
121 N+ parts lie beyond: the farthest, the centre unit's collector at 60.000, 60.980 µm, is 62.820 µm
below the ring's hole at y = 123.80 µm (hand value and measure agree). The kit's deck passes that layout
(one run of `run_drc.py --table=latchup`, 2026-12-27), as it counts the uncontacted rings as ties.

## Planted cases and the kit's deck

`tests/cases/planted_measures.py` writes the planted layouts at test time (no GDS is committed; each
file's library name says it was generated there), and `tests/test_measures.py` expects each verdict.
`tests/cases/kit_deck.py` ran the kit's `run_drc.py` (`--no_density`, with the latchup, metal1, metaln
or topmetal2 table) once on each breaking layout and on lu_clear, outside CI. Distances in µm; the tie is a
contacted 2 µm square.

| case | layout | own verdict | kit's deck |
|---|---|---|---|
| lu_break | N+ 0.3 µm long, far end 20.005 from the tie | fails, 20.005 | none |
| lu_clear | the same, far end 19.995 | passes, 19.995 | none |
| lu_apart | N+ wholly beyond, near end 20.005 | fails, 20.305 | LU.b |
| lu_long_strip | N+ strip from 1 to 31 | fails, 31.000 | none |
| lu_uncontacted | N+ 25 off, inside an uncontacted pSD Activ ring | fails, 25.300 | none |
| lu_diagonal | N+ whose nearest corner is 20.1 off at 53° | fails, 20.520 | none |
| M1.e, M1.f, M2.e to M5.f, TM2.bR `_break` | space one grid step under the rule, width and run well inside the class | fails, −0.005 | the same rule (M1.e ... TM2.bR) |
| the same `_edges_past` | width and run one grid step past the class edges, space one step under | fails, −0.005 | the same rule |
| the same `_both_wide` | both lines as wide as the class's wide line, space one grid step under | fails, −0.005 | none |
| the same `_clear` | space one grid step over | passes, +0.005 | not run |
| the same `_width_at`, `_run_at` | width or run exactly at the class edge, space one step under | passes (not subject) | not run |

The `_both_wide` cases ran on 2026-12-27, the others on 2026-12-25. Every space case agrees but
`_both_wide`, which the kit's deck passes on every class, as set out above. The LU.b cases that disagree:

- lu_break and lu_long_strip: the kit's deck flags an N+ shape only when no part of it comes within
  20 µm of a tie (`nact_fet.not_interacting(ptap sized by 20 µm)`), so a shape with its near end in reach
  passes whole. LU.b asks it of any portion of the N+.
- lu_uncontacted: the kit's tie is `pactiv.and(pwell)`, contact or not.
- lu_diagonal: the kit grows the tie by 0.5 µm octagon steps, whose reach between the 45° facets is up to
  20/cos(22.5°) = 21.6 µm; at 53° it reaches 20.2 µm, past the corner at 20.1 µm.
