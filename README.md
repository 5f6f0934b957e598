# Aubry

Aubry sizes and compiles a low-noise sub-1 V current-mode bandgap reference of the Banba type on IHP
SG13G2 ("Analog integrated circuit design in ultra-thin oxide CMOS technologies with significant direct
tunneling-induced gate current", Bohannon, 2011, sections 3.3.5 and 4.7). The relations of the thesis
are recomputed as Python, the sized circuit is proven in ngspice over the kit's cornerMOSlv, cornerHBT
and cornerRES, and the matched arrays are compiled. Each cell has one placement, from which both its
netlist and its GDS (klayout.db with the kit's PCells) are written, so the netlist cannot drift from the
layout.

## bandgap

The reference (use case 1): the Banba core on `hbt_array`, a two-stage error amplifier that holds
V(A) = V(B) by pulling the gates G of the PMOS mirrors I1, I2 and I3, and a start-up that senses Q1's
current (thesis, section 4.8.2). Its schematic, `cells/bandgap.spice`, places the eleven drawn cells and
holds no device of its own; `aubry.place.bandgap` writes it from `designs/bandgap.sized.toml` (`make`
to `build/cells/bandgap.spice`, `make netlist` to `cells/bandgap.spice`). Every unit of every cell is one
instance; no `m=` on a subcircuit of the project's own.

| port | use |
|---|---|
| VDD, VSS | supply, 1.08 to 1.32 V |
| VREF | the reference, at I3 into R4 |
| IBIAS | one mirror unit's current, sourced from VDD |

| part | devices (`designs/bandgap.sized.toml`) | cell |
|---|---|---|
| Q1, Q2 | 16 and 128 npn13G2 units, diodes at A and at the foot E of R1 | `hbt_array` |
| R1 | 3 strings of 4 rppd units of 1 × 64.31 µm, from B to one strap net E | `res_array` |
| R2, R3 | 21 units each from A and from B to J, then 5 shared units from J to VREF | `res_array` |
| R4 | 15 units from VREF to VSS | `res_array` |
| I1, I2, I3, IBIAS copy | sg13_lv_pmos, 2 atoms of 3/10 µm a unit | `quad_mirror` |
| first stage | NMOS pair of 8 atoms of 8/5 µm a side; PMOS load 10/5 µm, drawn as two halves of 5/5 µm | `quad_pair`, `quad_load` |
| tail, pull-down, bias diode | NMOS 2 × 10/2 µm, 2 × 10/2 µm on G, 1 × 10/2 µm (NS) | `quad_tail` |
| second stage | PMOS common source 20/5 µm from the first stage's output C, drawn as two halves of 10/5 µm | `second_stage` |
| amplifier bias | 49 rppd units from VDD into the NMOS diode NS, mirrored by the tail and the pull-down | `bias_string` |
| Miller capacitor | 4 cap_cmim of 50 × 50 µm, top plate on G, bottom plate on C | `miller` |
| filter | 72 sg13_lv_pmos of 20/20 µm, gates on VREF, n-well and diffusions on VSS (about 120 pF) | `filter` |
| start-up | 2 sense npn13G2 units with their base on A, 16 series 0.5/10 µm PMOS pull-ups, an inverter and a 0.5/1 µm kick into A | `startup` |

The amplifier takes its bias from VDD, not from G. Biased from G, the pull-down closed a positive loop
through G, which rang, and at power-up the amplifier had no current (design review, R18). The netlists
leave the kit's self-heating on (selft = 1, its default), as the extracted netlist has it (L2). The op,
tc, line and bias benches start near 27 °C and step to −40 and 125 °C by 1 °C (R19).

Every bench reads the netlist as extraction writes it, where devices are renamed (L1). The binding
figures come from nets and sources alone. The device figures come from commands that flatten a copy of
`$SIGNOFF_NETLIST`, find each device by its nets, give one role's atoms the schematic's names and put a
0 V source in series with Q1's collectors. Q1, for example, is the npn13G2 group with collector and base on
A. A drawn cell may split an atom into parts, so a MOS role is held to the sized record's width in all and
its length. A device that is not found, or found in another count or width than the sized record's, fails
with its nets named.

| role | found as | count, or width in all |
|---|---|---|
| Q1 | npn13G2, collector A, base A | 16 units |
| MPA, MPB | nmos D1, A, T and C, B, T (drain, gate, source) | 64 µm each (8 atoms) |
| MT, MSN, MSD | nmos T, NS, VSS; G, NS, VSS; NS, NS, VSS | 20, 20, 10 µm |
| MI1, MI2, MI3, MIB0 | pmos A, B, VREF and IBIAS from G and VDD | 6 µm each (2 atoms) |
| MLD, MLC, MSP | pmos D1, D1, VDD; C, D1, VDD; G, C, VDD | 10, 10, 20 µm (two halves each) |

| bench | what it runs | prints |
|---|---|---|
| `op` | operating point, stepped to the run's temperature | vref_v, idd_ua, ibias_ua |
| `bias` | `python -m aubry bias` on a copy of the netlist, each role found by its nets; the operating point, stepped as in `op` | iq1_ua, q1_ratio, headroom_mv, gate_fraction, each mirror's VDD − V(drain) − VDSAT (mirror_i1_mv, mirror_i2_mv, mirror_i3_mv, mirror_ibias_mv) and mirror_margin_mv, the least of the four |
| `tc` | VREF from 27 °C down to −40 °C and up to 125 °C | tc_ppm, vref_max, vref_min, turning_c |
| `noise` | `.noise` of VREF from 10 Hz to 100 kHz, one summary a point | vn_uvrms; core_uv, amplifier_uv, mirrors_uv, other_uv by `python -m aubry noise`, grouped by each device's cell, or in a quad by its nets |
| `loop` | `python -m aubry loop` on a copy of the netlist: the pmos with drain G, gate C and source VDD (both halves) is found by its nets, the gates on G move to a new net, a Tian probe joins the two, two ac runs | pm_deg, ugf_khz, loop_gain_db |
| `res` | four copies of res_array, each fed apart by 1 µA, op | r1_kohm, b_units, m_units |
| `line` | op at the corner's supply, then at 1.08 and at 1.32 V, each stepped to the run's temperature | vref_v, vref_low_v, vref_high_v, dv_signed_mv, dv_mv (its magnitude) |
| `startup` | `python -m aubry startup` on a copy of the netlist with Q1 found by its nets: VDD ramps from 0 in 10 µs from a zero state (uic), 1000 µs | t_inside_us, iq1_end_ua, and t_settle_us, the run's length when VREF ends outside 0.55 to 0.65 V or Q1 under half its sized current |
| `psrr` | ac from VDD to VREF at 10 kHz | gain_db, psrr_db (its negative) |

`signoff run signoff/bandgap.toml` on 2026-12-26 (verdict OPEN), on the schematic of drawn cells with the
HBTs' self-heating on (the top cell is not drawn, so each row also stands on `signoff/pending`). signoff
simulates the cells' own netlists under the schematic:

| row | figure | limit | margin | worst at |
|---|---|---|---|---|
| tc, tt / ff / ss | 10.3 / 21.2 / 13.3 ppm/°C | 50 | 28.8 | ff |
| vref, −40 / 27 / 125 °C | 0.6144 to 0.6217 V | 0.55 to 0.65 | 28.3 mV | ss, 125 °C |
| idd, −40 / 27 / 125 °C | 13.9 to 23.2 µA | 25 | 1.8 µA | ff, 125 °C |
| sigma_vref, 40 samples at tt | 0.799 % | 1 % | 0.201 % | tt |
| noise, −40 / 27 / 125 °C | 48.9 to 72.7 µV | 80 | 7.3 µV | ss, 125 °C |
| startup, −40 / 27 / 125 °C | 45.5 to 67.0 µs | 100 | 33.0 µs | ss, 125 °C |
| pm, −40 / 27 / 125 °C | 60.6 to 69.1° | 45 | 15.6° | ff, −40 °C |
| line (stretch), −40 / 27 / 125 °C | 0.81 to 2.72 mV | 2 | missed at 125 °C | ss, 125 °C |
| psrr (stretch), −40 / 27 / 125 °C | 33.3 to 41.7 dB | 35 | missed at ss, 125 °C (R39) | ss, 125 °C |
| tc_supply (own, stretch), 1.08 / 1.32 V | 18.7 / 7.7, 32.2 / 17.5, 7.7 / 18.3 ppm/°C at tt, ff, ss | 50 | 17.8 | ff, 1.08 V |
| mirror_margin (own, stretch), 1.08 V | 108.5 to 192.9 mV | 50 | 58.5 mV | ff, 125 °C (I3) |
| headroom (own, stretch), 1.08 and 1.2 V | 216.7 mV | 50 | 166.7 mV | ss, 125 °C, 1.08 V |
| q1_current (own, stretch) | 0.997 to 1.004 of the sized value | 0.95 to 1.05 | 0.046 | ff, −40 °C |
| gate_current (own, stretch) | 2.3e-4 of the drain current | 1e-3 | | ff, 125 °C |
| noise at 125 °C (own, stretch): core, amplifier, mirrors | 19.3, 55.2, 43.2 µV | 40, 45, 30 | amplifier and mirrors missed | ss |
| ugf (own, stretch) | 78.7 to 208.3 kHz | 8 to 15 | missed | ff, −40 °C |
| fault emitter_ratio | tc 624.1 ppm/°C | must fail tc | caught | ff |

σ(VREF)/VREF was 0.786 % before the cells whose unit counts follow k (the start-up, the bias string,
res_array and hbt_array) became the schematic's last instances, which deals the 40 draws anew (design
review, S5); every other figure of the table stayed. Against the run of 2026-12-25 on the flat schematic, VREF fell by 0.5 to 0.7 mV and the box TC moved by
+0.6, +0.9 and −1.4 ppm/°C at tt, ff and ss. That is the drawn halves of the load and the second stage,
not the hierarchy (design review, R42): with the same halves, the flat netlist and the schematic of drawn
cells give VREF within 0.3 µV and the box TC within 0.003 ppm/°C at tt, ff and ss
(`tests/test_bandgap_benches.py::test_the_drawn_cells_hold_the_flat_schematics_figures`, bounds 0.1 mV and
0.5 ppm/°C).

The own rows are stretch rows until the reference is drawn: a row of an undrawn cell fails, and
`signoff/pending` takes no new rows but 'tool:' ones. `tests/test_bandgap_benches.py` holds them at tt
and 27 °C, with the box TC against a hand calculation from the deck's printed VREF and the op bench's
supply current (17.48 µA) against the sizing's sum of branch currents (16.53 µA).

`tests/test_renumbered.py` runs every bench of the reference at tt and 27 °C on the schematic and on a
flat copy in which every device is renamed X0, X1, ... in a shuffled order, as extraction writes it. Every
figure agrees within the test's bounds: 1e-4, 0.2 µs in startup, about 1 µV of VREF in tc and line, and
one 1 °C step in tc's turning point, where VREF's top is flat to 0.1 µV from 19 to 21 °C. The psrr
bench's 37.38 dB at tt and 27 °C against a transient with a 10 mV sine at 10 kHz on VDD gives 37.37 dB
(`tests/test_bandgap_benches.py::test_psrr_against_a_transient_sine`).

### Crossed corners

`make crossings` runs every bench of the reference on the schematic at the 23 corners of
`signoff/crossings.toml` and of the specification: mos sf and fs; ss with bcs and ff with wcs passives;
hbt bcs against res wcs and the other way round; 1.08 and 1.32 V at all five mos corners, each with its
own passives; and the worst cases of the plan review (L4) and of the sizing at 1.08 V (fs with bcs
passives; ff, sf and ss with hbt wcs and res bcs). Each row holds at −40, 27 and 125 °C as it asks.
`doc/crossings.md` holds every figure; the run of 2026-12-25 (25 minutes on 5 cores, beside a sign-off run) gave:

| row | worst over the crossings | limit | at |
|---|---|---|---|
| tc | 31.1 ppm/°C | 50 | tt, hbt bcs, res wcs, 1.2 V (ff, 1.08 V: 31.0; fs with bcs passives, 1.08 V: 30.4) |
| tc_supply (own, stretch), 1.08 and 1.32 V | 40.0 ppm/°C | 50 | tt, hbt bcs, res wcs, 1.08 V |
| idd | 24.34 µA | 25 | ff, 1.32 V, 125 °C (R38) |
| noise | 72.9 µV | 80 | ss, 1.08 V, 125 °C |
| startup | 67.2 µs | 100 | ss, 1.08 V, 125 °C |
| pm | 59.6° | 45 | ff, 1.32 V, −40 °C |
| vref | 0.6262 V | 0.55 to 0.65 | tt, hbt wcs, res bcs, 125 °C |
| mirror_margin (own, stretch), 1.08 V | 86.7 mV | 50 | ss, hbt wcs, res bcs, 125 °C |
| headroom (own, stretch) | 171.5 mV | 50 | ss, hbt wcs, res bcs, 125 °C, 1.08 V |
| line (stretch) | 3.34 mV, missed at 22 of 23 corners | 2 | ss, hbt wcs, res bcs, 125 °C (R37) |
| psrr (stretch) | 29.2 dB, missed at 14 of 23 corners | 35 | ss, hbt wcs, res bcs, 125 °C, 1.08 V (R39) |

Every binding row holds at every crossing, with the HBTs' self-heating on, and no bench lost its figure
after the start-up deck took abstol = 1e-13 (R36) and reltol = 1e-5 (L2). The bias and startup commands take Q1's sized current by the corner's hbt and res
sections (R35), so they run at any corner.

### Area sweep

`make study` sizes, netlists and runs the reference at growing device area (thesis, section 4.8.6):
k = 9, 16 and 25 Q1 units, and the matched MOS groups (input pair, load, and the mirrors I1, I2, I3 with
the IBIAS copy) with W and L both scaled by the root of an area factor from 0.5 to 8. Each point is sized
by `aubry.size` with the design's atoms held (`[held]` in its design input), its atoms are then scaled,
and every cell is netlisted by the same placers as the design; the point k = 16, area factor 1 gives the
committed netlists. Its schematic runs through `signoff sim signoff/study.toml` with signoff's fixed
seeds: σ(VREF)/VREF and the box TC over 40 samples at tt, noise and start-up at ss and 125 °C, the phase
margin at ff and −40 °C, the supply current and the input pair's gate current at ff and 125 °C
(`benches/gate.sp`). The cells whose unit counts follow k are the schematic's last instances, so the
matched groups take the same draws at every point (design review, S5). The kept point has the least σ
among the points that meet every binding row there with the TC's 90th percentile at 50 ppm/°C or less,
after 200 samples at the best point of each of the two best k.

`doc/area_sweep.md` and `doc/area_sweep.png` hold every figure. The run of 2026-12-26 (`make study`, 45
minutes on 6 cores) gave:

| k | area factor | σ (%) | σ predicted (%) | TC p90 (ppm/°C) | noise (µV) | pm (°) | rows missed |
|---|---|---|---|---|---|---|---|
| 16 | 0.5 | 0.869 | 0.808 | 39.7 | 95.0 | 64.3 | noise |
| 16 | 1 | 0.799 | 0.721 | 38.6 | 72.7 | 60.6 | none |
| 16 | 2 | 0.760 | 0.674 | 38.2 | 58.5 | 53.7 | none |
| 16 | 4 | 0.737 | 0.649 | 37.8 | 50.2 | 41.2 | pm |
| 16 | 8 | 0.725 | 0.636 | 37.4 | 46.2 | 21.6 | pm |
| 25 | 0.5 | 0.686 | 0.728 | 29.1 | 95.8 | 64.1 | noise |
| 25 | 1 | 0.593 | 0.628 | 27.9 | 73.3 | 60.5 | none |
| 25 | 2 | 0.537 | 0.571 | 28.6 | 59.1 | 53.6 | none |
| 25 | 4 | 0.505 | 0.541 | 28.8 | 50.7 | 41.3 | pm |
| 25 | 8 | 0.487 | 0.525 | 29.2 | 46.8 | 21.8 | pm |

Kept: k = 25 and area factor 2. Over 200 samples its σ(VREF)/VREF is 0.578 %, against 0.694 % at k = 16
and area factor 2, the best of k = 16. Area factors of 4 and more put the phase margin at ff and −40 °C
under 45°, and 0.5 puts the noise at ss and 125 °C over 80 µV. k = 9 is not sized with the design's input
pair, whose drains keep 40.1 mV at ss, −40 °C and 1.08 V against the sizing's 50 mV (design review, R50).
At k = 25 the strings take 116 rppd units, past the design's cap of 96, so the study's points allow 128
(R49). The pair's gate current moves VREF by at most 5.9e-04 of σ at any point, so mismatch alone decides.
The design stays at k = 16 and area factor 1 until its cells are generated again at the kept point, the
next step of the order of work (Aubry: architecture, section 10), so the sign-off figures above are those
of k = 16 and area factor 1.

`tests/test_study.py` runs the sweep's two-point, four-sample form (k = 16 with area factor 1, k = 25
with 2) and holds VREF's sensitivity to 1 nA against R4 ∥ R2/3 by hand within 15 % (90.5 against
93.2 kΩ at the design point, ff and 125 °C, in the run above). It also holds the design point's sized record and every netlist
equal to the committed ones, and six matched atoms' draws at one seed unchanged when a unit is added to
hbt_array and res_array.

## hbt_array

The 1:8 npn13G2 array of the reference's core. Q1 is a 4 × 4 block of diode-connected units (k = 16) in
the centre of a 12 × 12 core, and the other 128 core units are Q2. A ring of 52 dummies, with every
terminal on VSS, and a ptap guard ring surround the core. Each unit is one npn13G2 PCell with Nx = 1 and
one netlist instance, so that each unit takes its own mismatch draw. The PCell's own pSD Activ ring round
each unit carries no contact; the array contacts it on all four sides, straps it on Metal1 and takes it to
the row's emitter rail by Via1, so that every collector lies within 2.1 µm of a tie (LU.b, design review
R31).

| port | net |
|---|---|
| Q1 | collector and base of the 16 Q1 units |
| Q2 | collector and base of the 128 Q2 units |
| VSS | every emitter, the dummies, the units' rings and the guard ring |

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
| pex hbt_array | 252.3 fF of wiring, capacitance only |
| rebuilt | `cells/hbt_array.spice` equals the one just built |
| fault ring_spacing | caught by drc:hbt_array/Act.b |
| fault hbt_unit_ties_removed | caught by `make rules`: LU.b, 64 N+ Activ parts beyond 20 µm of a contacted tie |
| spec dveb_slope, tt / ff / ss | 8.2449 / 8.2372 / 8.2574 % (limit 5 %), open |

The slope of dVEB is 193.97 µV/K at tt against k/q ln 8 = 179.19 µV/K. The model's NF and TNF alone
account for 6.9 %, so the row is expected to stay out of reach. The analysis and the first of three
attempts are in `doc/out-of-reach/dveb_slope-1.md`.

The kit's KLayout LVS (`make klvs`, 2026-12-25) matches hbt_array. It extracts 196 npn13G2
(le = 0.9 µm, we = 0.07 µm), the guard ring as one ptap1 (252.06 µm², 840.2 µm) and each unit's ring
as one more (12.01 µm², 48.04 µm). The rings carry the kit's Substrate.drawing marker and a `sub!` text,
as the kit's ptap1 PCell draws them, so the substrate is a net of its own in that dialect.

The kit's DRC deck (`run_drc.py`, default rule set without density) was run once on 2026-12-25 on the
array drawn at m = 1, 3 and 5 (k = 1, 9 and 25) and found no violation. These sizes are not in CI.

## res_array

The rppd strings of the reference's core. All 74 units are rppd of 1 × 64.31 µm, upright, in two rows of
37 with an end dummy at each end of each row. The string list is the one the reference's netlist uses
(`aubry.place.bandgap.strings`, thesis, section 4.8.4 for the shared units).

| resistor | units | from | to |
|---|---|---|---|
| R1 | 3 strings of 4, joined at E by one strap | B | E |
| R2 | 21 | A | J |
| R3 | 21 | B | J |
| shared | 5 | J | VREF |
| R4 | 15 | VREF | VSS |

Each resistor is spread evenly along each row with its strings in turn, and the second row is mirrored.
A string runs along the first row and back along the second, and its units alternate between their
bottom and top heads. Each head is taken up or down on a Metal2 stub to a Metal3 track of its net in the
channel beside the row. Nets that leave a channel, and the ports, run on Metal2 columns to the right of
the ring. The dummies are strapped to the ring on Metal1. The R1 strap is the one Metal3 track of E,
which the three strings reach in the channel under the second row. In the rows below, 1 to 4 are R1 to
R4, J the shared units and d a dummy.

```
row 1  d324132J43214321432J32413243214J321432d
row 0  d2341234231J2342312341234231J234231423d
```

| port | net |
|---|---|
| A | R2's start |
| B | the starts of the R1 strings and of R3 |
| E | the strap at the ends of the R1 strings |
| VREF | the end of the shared units, R4's start |
| VSS | R4's end, the dummies and the guard ring |

| parameter | value |
|---|---|
| unit | rppd, 1 × 64.31 µm, b = 0 (`designs/bandgap.sized.toml`, [resistors]) |
| rows | 2 rows of 39, 2.0 µm pitch (Sal.b: at least 1.82 µm) |
| guard ring | 0.6 µm of Activ; its pSD at EXTB.c (0.31 µm) from the units' EXTBlock; outer edge 79.58 × 143.08 µm |
| bounding box with the columns | 86.99 × 154.72 µm, 13,459 µm² |
| routing | 35 Metal3 tracks in four channels, 13 Metal2 columns |
| inputs | `designs/res_array.toml` |

Centroid of each resistor from the centre of the units, in µm (x along the rows, y across):

| resistor | units | row 0 / row 1 | x | y |
|---|---|---|---|---|
| R1 | 12 | 6 / 6 | +0.17 | 0.00 |
| R2 | 21 | 11 / 10 | −0.19 | −1.79 |
| R3 | 21 | 11 / 10 | −0.10 | −1.79 |
| shared | 5 | 2 / 3 | +0.40 | +7.54 |
| R4 | 15 | 7 / 8 | +0.13 | +2.51 |

R2 and R3 take the same rows so that a gradient across the rows moves them alike; the odd counts leave
the shared units and R4 off the centre across the rows.

The bench `res` (`benches/res.sp`) feeds four copies of the extracted array apart and prints R1 from B to
E, and B = R2/R1 and M = R4/R1, with R2 counted as (R2 + R3)/2 plus twice the shared units. Sign-off,
`signoff run signoff/bandgap.toml` on 2026-12-25:

| item | result |
|---|---|
| drc res_array | no violation |
| lvs res_array | 78 devices and 5 ports match |
| pex res_array | 1273.5 fF of wiring, capacitance only |
| rebuilt | `cells/res_array.spice` equals the one just built |
| res, tt / ff / ss | R1 22.123 / 19.920 / 24.325 kΩ; B 23.253 / 23.253 / 23.254; M 11.250 |
| b_units (own row) | 23.253 to 23.254 against 23.089 to 23.389 (\|B − B0\| ≤ 0.15, B0 = 23.239) |
| fault r1_strap_open | caught by lvs:res_array: the three string ends are nets of one rppd end each, and port E lacks its rppd end |
| fault guard_ring_removed | caught by `make rules`: no guard ring around the units |
| fault end_dummy_removed | caught by `make rules`: the left end unit of row 0 is no dummy |
| fault wide_metal_space | caught by `make rules`: a Metal1 line 0.215 µm beside the ring, margin −0.005 µm (M1.e) |

R1 by hand from the kit's sheet resistance (260 Ω/□ at res_typ) and the unit counts is 4/3 × 260 ×
64.31 = 22.294 kΩ. The extracted array gives 22.123 kΩ at tt and 27 °C in signoff's run (Magic), and
22.053 kΩ from the kit's KLayout LVS extraction simulated in ngspice
(`tests/test_res_array.py::test_r1_of_the_drawing_against_the_hand_value`, within 3 %), which merges
each string into one device and so counts its heads once. The bench on the schematic gives R1 within
0.2 % of n1/p of the sized unit and B and M within 0.01 of the sizing's whole-unit ratios, and a string
one unit short moves M to 10.5 or B to 21.75 (`tests/test_res_bench.py`).

The kit's KLayout LVS (`make klvs`) matches res_array: 4 dummies, R1 as one device of 4 units with
m = 3, the guard ring as one ptap1; a string one unit short, a unit twice as long or R2's end moved to
VREF does not match. Drawn with 1 and 3 rows (2026-12-25, outside CI), `make rules`, KLayout LVS and the
kit's DRC deck (`run_drc.py`, without density) pass; those sizes are not in CI.

## Mirror quads

The matched MOS groups of the reference, each a cell `quad_*` drawn from the sizing's atoms
(`designs/bandgap.sized.toml`) by `aubry.place.quad`. The atoms of a group interleave in the pattern of
its design input, which the placer refuses unless every device's centroid lies on the centre of the
pattern on both axes. Each atom is one instance of the kit's sg13_lv PCell at the sized W and L, its
source on the left and its drain on the right. Every row ends in a dummy atom at each side, with its
source, drain and gate on the ring's rail. A PMOS group sits in one NWell inside an ntap ring on VDD at
Act.b (0.21 µm) from the dummies' Activ, which puts the ring 0.03 µm from their pSD (pSD.d1). An NMOS
group sits inside a ptap ring on VSS whose pSD stands at pSD.d (0.18 µm) from the dummies' Activ.

| cell | devices (atoms) | atom W/L (µm) | pattern | ports |
|---|---|---|---|---|
| `quad_mirror` | I1 (A), I2 (B), I3 (VREF), IBIAS copy (2 each) | pmos 3/10 | ABCD / DCBA | A B G IBIAS VREF VDD |
| `quad_pair` | input pair, gates A and B, drains D1 and C, source T (8 each) | nmos 8/5 | ABBAABBA / BAABBAAB | A B C D1 T VSS |
| `quad_load` | load diode on D1, load on C (2 halves each) | pmos 5/5 | ABBA | C D1 VDD |
| `quad_tail` | tail on T (2), pull-down on G (2), bias diode NS (1) | nmos 10/2 | ABCBA | G NS T VSS |

The load has one 10/5 µm atom a side in the sizing, and one atom a side has no common centroid, so
`quad_load` draws each atom as two halves of 5/5 µm (`parts = 2`). The reference's netlist still writes
one atom a side (design review, R29). The tail, the second stage's pull-down and their bias diode share
the atom and the gate NS, so they form one group.

Gates are contacted on GatPoly above the channel. Each terminal drops on Metal1 to a Metal2 track of its
net in the channel beside its row (sources and drains below, gates above), and the tracks leave the ring
on Metal2 to a Metal3 column of their net on the right, labelled at its top. Tracks of the ring's net
end on the ring's right side. The implant of a PMOS row is one pSD shape over all its atoms, since the
atoms' own pSD shapes would stand 0.24 µm apart, under pSD.b (R30).

| cell | row pitch × rows | ring, outer edge (µm) | bounding box (µm) | area (µm²) |
|---|---|---|---|---|
| `quad_mirror` | 11.28 µm × 2 | 68.70 × 16.98 | 71.85 × 18.72 | 1345.0 |
| `quad_pair` | 6.28 µm × 2 | 64.12 × 25.90 | 67.21 × 27.58 | 1853.7 |
| `quad_load` | 6.28 µm × 1 | 38.70 × 10.22 | 40.23 × 11.96 | 481.2 |
| `quad_tail` | 3.28 µm × 1 | 24.28 × 15.76 | 26.29 × 17.44 | 458.5 |

Sign-off, `signoff run signoff/bandgap.toml` on 2026-12-25 (verdict OPEN, for the rows of the undrawn
reference):

| item | quad_mirror | quad_pair | quad_load | quad_tail |
|---|---|---|---|---|
| drc | no violation | no violation | no violation | no violation |
| lvs (devices, with the dummies; ports) | 12; 6 | 20; 6 | 6; 3 | 7; 4 |
| pex, wiring, capacitance only | 114.5 fF | 195.5 fF | 33.5 fF | 37.0 fF |
| rebuilt | equal | equal | equal | equal |

The fault quad_end_dummy_removed (the left end dummy of quad_mirror's lower row taken out of the built
GDS) is caught by `make rules`, which prints "is no dummy". No bench measures the quads yet, which
signoff notes. The kit's KLayout LVS
(`make klvs`) matches each quad, and a drain moved to another output, a width halved, a gate moved to the
drain or the bias diode left out does not match (`tests/test_quad.py`).

The spread of the mirrors was simulated a second time: 40 copies of `cells/quad_mirror.spice` in one
ngspice run with the kit's mismatch models (mos_tt_mismatch, seed 1501), their gates on one diode at the
sized 2.49 µA, every drain at 0.6 V. With the 3/10 µm atom the current of each mirror against I1 spreads
by 0.274, 0.281 and 0.260 % (mean 0.272 %), against 0.263 % from the sizing's Pelgrom figure for two atoms
a unit (`tests/test_quad.py::test_mirror_spread_against_the_sizings_pelgrom_figure` holds the ratio within
0.7 to 1.4, and `tests/test_quad.py::test_mirror_spread_within_a_tenth_of_the_sizing` within 10 %). The
kit draws each device's width with σ = 4 nm whatever its area, 0.13 % of a 3 µm atom; the Pelgrom fit on
square devices takes that term as area-scaled, which cost 0.08 % at the former 1.5 µm atom (0.355 %
against 0.276 %; design review, R27).

## Second stage, bias string and start-up

Three more groups of the reference's devices are drawn as cells of their own, so that the top cell will
only place and wire cells. Each is one placement of the sizing's devices (`designs/bandgap.sized.toml`),
from which `python -m aubry cell NAME` writes `cells/NAME.spice`, the KLayout netlist and the GDS. Every
device is one instance.

| cell | placer | devices | ports |
|---|---|---|---|
| `second_stage` | `aubry.place.quad` | the second stage's pmos, 20/5 µm, drawn as two halves of 10/5 µm (`parts = 2`), and 2 dummies | C G VDD |
| `bias_string` | `aubry.place.bias_string` (the `res_array` placer) | 49 rppd units of 1 × 64.31 µm in series from VDD to the bias diode NS, and 5 dummies | VDD NS VSS |
| `startup` | `aubry.place.startup` | 2 sense npn13G2 (collector S, base A), 16 pull-ups of 0.5/10 µm in series from VDD to S with their gates on VSS, the inverter (nmos 0.5/10 µm and pmos 2/1 µm, S to K) and the kick (pmos 0.5/1 µm, K to A) | A VDD VSS |

The second stage's pull-down and the bias diode are in `quad_tail`, beside the tail, so `second_stage`
holds the PMOS device alone. It is drawn as a quad with the pattern AA in an ntap ring on VDD.
`bias_string` runs along its first row and back along the second (25 and 24 units) with a dummy at each
end of each row and a ptap ring on VSS, as in `res_array`.

In `startup` the sense units and the inverter's nmos sit in a ptap ring on VSS, and the pmos devices in
one NWell inside an ntap ring on VDD, 2 µm above it. The pull-ups are folded into four rows of four that
run left to right and back (`stack_rows = 4`), so that each device's drain meets the next one's source
on Metal1, beside it or straight above at a row's end. The 15 nodes inside the stack get no track. The
other terminals drop to Metal2 tracks and Metal3 columns as in the quads. The sense units' emitters sit
on a Metal2 rail to both sides of the ptap ring, as in `hbt_array`. The ptap ring stands at pSD.c plus
pSD.b (0.49 µm) from the devices' outline, so that its pSD keeps pSD.b from the sense units' own pSD
(design review, R40). The start-up is not matched, so it has no dummies and `make rules` checks its
rings but asks no end dummies or centroids of it (`--unmatched`, R41).

| cell | bounding box (µm) | area (µm²) |
|---|---|---|
| `second_stage` | 27.67 × 16.42 | 454.3 |
| `bias_string` | 58.13 × 139.06 | 8083.6 |
| `startup` | 49.67 × 40.35 | 2004.2 |

Sign-off, `signoff run signoff/bandgap.toml` on 2026-12-25 (verdict OPEN, for the rows of the undrawn
reference):

| item | second_stage | bias_string | startup |
|---|---|---|---|
| drc | no violation | no violation | no violation |
| lvs (devices, with the dummies; ports) | 4; 3 | 54; 3 | 21; 3 |
| pex, wiring, capacitance only | 21.35 fF | 635.9 fF | 119.3 fF |
| rebuilt | equal | equal | equal |

The kit's KLayout LVS (`make klvs`) matches each cell. A gate moved to the drain, a unit left out of the
string, the kick's drain moved to K, a pull-up left out of the stack and a sense unit's base moved to S
each fail to match (`tests/test_cells.py`). `make rules` passes on all three. The faults
bias_string_end_dummy_removed (the left end dummy of the first row taken out) and startup_ring_removed
(both rings taken out) are caught by `make rules`. No bench measures these cells yet, which signoff
notes.

| cell | LU.b, farthest N+ from a contacted tie | least wide-metal margin |
|---|---|---|
| `second_stage` | no N+ outside NWell | no neighbour within reach of M1.e, no line wide enough on Metal2 and Metal3 |
| `bias_string` | no N+ outside NWell | no neighbour within reach of M1.e and M2.e |
| `startup` | 4.765 µm (limit 20 µm) | +0.520 µm on Metal1 (M1.e), +0.540 µm on Metal2 (M2.e) |

## VREF filter and Miller capacitor

The last two groups of devices, drawn as cells in the same way (`aubry.place.filter`,
`aubry.place.miller`).

| cell | devices | ports |
|---|---|---|
| `filter` | 72 sg13_lv_pmos of 20/20 µm, gates on VREF, sources, drains and bulk on VSS, in 8 rows of 9 | VREF VSS |
| `miller` | 4 cap_cmim of 50 × 50 µm in 2 rows of 2, top plate on G, bottom plate on C | G C (top plate first) |

The filter's atoms stand in one NWell on VSS inside an ntap ring on VSS. The kit's deck asks every P+
Activ in an NWell within 20 µm of an n-tie (LU.a), and an atom is 20 µm on a side, so an n-tie runs
between each two columns, apart from the ring's Activ and joined to it on Metal1 (R44). Sources and
drains go on Metal1 straight to the tie or the ring beside them; each gate's contact bar takes four vias
onto a Metal2 track a row, which a Metal2 spine right of the ring joins. The filter holds no N+ Activ
outside its NWell, so LU.b has nothing to measure, and it draws nothing above Metal2. Its atoms are
capacitors in parallel and are not matched: no dummies, and `make rules` checks its ring alone
(`--unmatched`).

The Miller capacitor's Metal5 bottom plates merge into one sheet on C. The TopMetal1 top plates take a
square of 5 × 5 TopVia2 each, and a TopMetal2 mesh over the vias joins them on G: a TopMetal2 sheet over
the four units needed slits (Slt.c), and lines under TM2.b apart merge into one. The cell draws nothing
below Metal5, so the top cell may place it over the filter: the two overlaid, the Miller capacitor at the
filter's centre, pass the kit's DRC (a trial configuration of `signoff run --only drc`, 2026-12-26; not
part of CI). It holds no Activ, so `make rules` measures its metal alone (`--passive`), and fails a
passive layout that holds any Activ.

| cell | bounding box (µm) | area (µm²) |
|---|---|---|
| `filter` | 197.13 × 170.49 | 33,608.7 |
| `miller` | 102.00 × 102.00 | 10,404.0 |

Sign-off, `signoff run signoff/bandgap.toml` on 2026-12-26 (verdict OPEN, for the rows of the undrawn
top cell):

| item | filter | miller |
|---|---|---|
| drc | no violation | no violation |
| lvs (devices; ports) | 72; 2 | 4; 2 |
| pex, wiring, capacitance only | 2898 fF | 174.1 fF |
| rebuilt | equal | equal |

The kit's KLayout LVS (`make klvs`) matches both. An atom left out and an atom's drain moved to VREF in
the filter, and a unit left out and the plates swapped in the Miller capacitor, each fail to match
(`tests/test_cells.py`). `make rules`: the filter's ring is closed around 72 units, and its least Metal1
margin is +0.000 µm (M1.e, the ring's top edge over the top row's gate bars); the Miller capacitor has no
wide-metal neighbour within reach of M5.e, M5.f or TM2.bR. The fault filter_ring_removed (the ring and the
n-ties taken out) is caught by `make rules`. Without the n-ties between the columns the kit's deck finds
72 LU.a errors (a trial drawing, 2026-12-26).

### Area

| cells | area (µm²) |
|---|---|
| `hbt_array`, `res_array` | 11,512.0 + 13,459.1 |
| `quad_mirror`, `quad_pair`, `quad_load`, `quad_tail`, `second_stage` | 1,345.0 + 1,853.7 + 481.2 + 458.5 + 454.3 |
| `bias_string`, `startup` | 8,083.6 + 2,004.2 |
| `filter`, with `miller` over it | 33,608.7 |
| sum of the cells' bounding boxes | 73,260.2 |
| channels 10 µm wide between cells: each bounding box grown by 5 µm a side | about 15,400 |
| estimate | about 88,600 |

The estimate lies about 11 % over the stretch area row (80,000 µm², the bounding box of the whole
reference). A bounding box adds the floorplan's dead space, which the top cell will measure; the filter,
at 46 % of the cells' area, is where the row is won or lost.

## Guard rings, dummies and measured rules

`make rules` runs `python -m aubry rules` on the GDS of every array and fails when an array's ring is
open, a matched row lacks an end dummy or a MOS device's centroid is off its group's centre, naming the
cell and the place. A cell named after `--unmatched` (`UNMATCHED` in the Makefile, the start-up and the
filter) is checked for its rings alone. A cell named after `--passive` (`PASSIVE`, the Miller capacitor)
must hold no Activ, and only its metal is measured. It reads the layout, not the placement. The units are the instances of the kit's
npn13G2, rppd, pmos and nmos cells, and the units of one kind at one height form a row. The ring of units
outside NWell is a ptap polygon (Activ and pSD outside NWell), and that of units in NWell an ntap polygon
(Activ in NWell, not pSD) in the units' own NWell, with a hole that holds every unit. Where it is open,
the opening is named. A unit counts as a dummy when all its Metal1 lies on the ring's net, traced from
Metal1 to TopMetal2 through their vias, and for a MOS unit its gate too, traced from its GatPoly through
Cont (GatPoly under a resistor marker is not traced, and Activ never is). Both ends of every row must be
dummies. A MOS unit whose source or drain is off the ring's net is live, and live units with the same
source, drain and gate nets form a device. The centroid of each device must lie within one grid step
(5 nm) of the centre of all live units of its group, and the report gives each device's offset, named
by its nets. `make` runs it. It rebuilds nothing, so that a damaged copy stays damaged.

It also measures two of the kit's rules on every layout, as `doc/rules.md` sets out: LU.b, with the
distance of every point of the N+ Activ outside NWell to the nearest contacted tie, and the space beside
wide Metal1 to Metal5 and TopMetal2 lines. It prints each cell's farthest N+ and each layer's least
margin, and fails past either rule. The kit's deck checks both, but passes an N+ shape that has any part
in reach and counts an uncontacted pSD Activ as a tie (design review, R32).

The kit's DRC deck has no rule for the rings, dummies or centroids. res_array with its ring taken out, and res_array without
the left end dummy of row 0, were each clean in one run of `run_drc.py` (2026-12-25, outside CI).

| case (`tests/cases/planted_rules.py` and `tests/test_rules.py`, written at test time) | `make rules` |
|---|---|
| closed ring, an end dummy at both ends of both rows (rppd, pmos in an ntap ring, nmos in a ptap ring) | passes |
| ring open by one grid step (5 nm), ptap or ntap | fails: "the guard ring is open at ..." |
| second row without its right end dummy | fails: "row of rppd at y = 12.570 um: the right end unit ... is no dummy" |
| an end dummy's gate on a live gate, or floating, at either end of either row | fails: "... is no dummy (its gate is not on the guard ring's net)", "(its gate floats ...)" |
| pmos in a ptap ring, or in a well apart from its ring's | fails: "no guard ring around the units ...", "not in the NWell of their well ring" |
| quad_pair with one A atom one pitch to the left and a B in its place, devices in both orders | fails: "device D1/T gate A: its 8 atoms' centroid lies −0.785, +0.000 um ..." and +0.785 for the other |
| the built quads | pass, each device at +0.000, +0.000 |

## Device characterisation

`aubry.devices` runs the kit's own models in ngspice and fits what the sizing needs, so that no
square-law or textbook constant enters it. Each run is one deck of `benches/devices/`, one thread and one
folder under `build/devices/`, with a fixed seed where it draws. A run's result is cached with a key of
the deck and a digest of the kit's model and OSDI files, and is run again when either changes.
`designs/kit_facts.toml` is the summary, generated by `make characterise` and committed.

| deck | devices | sweep | fit |
|---|---|---|---|
| `veb.sp` | npn13G2 units (Nx = 1) at 10 nA to 10 µA, and pairs at Ibr/k and Ibr/(8k) | −40 to 125 °C, hbt typ, bcs, wcs | VEB(T, I); least-squares slope of ΔVEB; ideality n(T) |
| `hbt_mismatch.sp` | 1, 2, 4 and 8 separate units in parallel at 0.125 µA a unit | 400 samples, seed 11 | σ(VEB) |
| `mos_pairs.sp` | sg13_lv nmos and pmos pairs, square, 0.5 to 8 µm a side, VDS = 50 mV | VGS 0 to 1.2 V, 400 pairs an area | VT at peak gm and β; AVT and Abeta through the origin against 1/√(WL) |
| `mos_pair_vgs.sp` | diode pairs of 3/3 µm at a forced current | 400 pairs | σ(ΔVGS) against the thesis's equation 3.20 from the fit |
| `mos_table.sp` | W = 10 µm, 14 lengths from 0.13 to 10 µm | VGS, VDS 0 to 1.35 V by 25 mV, VSB 0 to 0.3 V by 50 mV; tt, ff, ss; −40, 27, 125 °C | ID, gm, gds, gmb, VTH per µm |
| `mos_gate.sp` | W = 1, 3, 10 µm and the 14 lengths, VDS = 0.6 V | VGS 0 to 1.35 V; tt at 27 and 125 °C | IG and IG/ID |
| `rppd.sp` | rppd units, W = 0.5, 1, 2 µm and L = 5 to 80 µm, at 1 µA | −40 to 125 °C; res typ, bcs, wcs | R = a(T)·L + c(T) at each width |
| `rppd_mismatch.sp` | rppd unit pairs of 0.5/10, 1/20 and 2/40 µm | 400 pairs a size, seed 8101 | σ(ΔR/R), A_R against 1/√(WL) |
| `mos_noise.sp` | sg13_lv squares of 4, 16 and 100 µm² at 1 µA, VDS = 0.6 V | 1 Hz to 1 MHz; tt at 27 and 125 °C | Kf/(WL·f^af) + 4kT·γ/gm at the gate |

Results of `make characterise` on 2026-12-25 (`designs/kit_facts.toml`):

| figure | tt | ff (hbt bcs) | ss (hbt wcs) |
|---|---|---|---|
| ΔVEB slope, k = 16, 2 µA a branch | 193.97 µV/K | 193.95 µV/K | 193.99 µV/K |
| the same over k/q ln 8 = 179.19 µV/K | +8.245 % | +8.237 % | +8.257 % |
| ideality n at 27 °C, (dn/dT)/n | 1.0235, 173 ppm/K | 1.0235, 173 ppm/K | 1.0236, 173 ppm/K |
| VEB1 at 27 °C, 0.125 µA a unit | 0.6103 V | 0.6042 V | 0.6182 V |
| nmos VTH, 10/1.25 µm, VDS = 0.6 V, 27 °C | 0.212 V | 0.173 V | 0.253 V |
| pmos VTH, the same | 0.353 V | 0.307 V | 0.399 V |

| mismatch, tt, 27 °C | fitted | the kit's mismatch parameters | check |
|---|---|---|---|
| σ(VEB), 1 / 2 / 4 / 8 units | 2.680 / 1.743 / 1.255 / 0.916 mV | NF·Vt·0.1 = 2.63 mV for one | 8 units: σ1/√8 = 0.947 mV |
| nmos AVT, Abeta | 5.51 mV·µm, 0.950 %·µm | √2·delvto 5.52 mV·µm, 0.949 %·µm | 3/3 µm diodes at 10 µA: σ(ΔVGS) 1.836 mV, fit 1.879 mV |
| pmos AVT, Abeta | 3.16 mV·µm, 0.759 %·µm | 3.11 mV·µm, 0.786 %·µm | 3/3 µm diodes at 3 µA: 1.018 mV, fit 1.112 mV |

A VSB of 80 mV lowers ID of a 1.25 µm nmos at VGS = 0.2 V and VDS = 0.5 V to 0.780 of its value at
27 °C, 0.698 at −40 °C and 0.863 at 125 °C (tt). IG/ID of a 10/10 µm device at VGS = VDS = 0.6 V is
1.1e-5 (nmos) and 7.7e-5 (pmos) at 27 °C, 2.6e-5 and 9.8e-5 at 125 °C.

An rppd unit of 1 × 20 µm is 5208.4 Ω at 27 °C at tt (4694.5 Ω at bcs, 5722.2 Ω at wcs) with a TC of
155 ppm/K, and a pair of them spreads by 0.59 % (A_R = 2.63 %·µm). The input-referred noise of a 10/10 µm
device at 1 µA, 27 °C, over 10 Hz to 100 kHz is 9.2 µV (nmos) and 16.4 µV (pmos).

The tests compare each kind of figure once with a hand calculation or a second simulation: the ΔVEB
slope with the card's NF and TNF (191.5 µV/K, within 3 %) and with the drawn array's bench, σ(VEB) of
one unit with NF·Vt·0.1 and of 8 units with σ1/√8, AVT and Abeta with the kit's mismatch parameters,
the fit with a direct saturation pair run, gm and gds with finite differences of the table, a 40/1.25 µm
device at VSB = 80 mV and IG/ID with direct operating points, the rppd unit with the card's sheet and
head resistance and TC, its spread with the card's smm terms, and the noise fit with a trapezoid over the
simulated density and its white level with 4kT·γ/gm.

## Sizing

`aubry.size` sizes the reference from `designs/bandgap.toml`, the drawn array (k and N from
`designs/hbt_array.toml`) and the device runs, and writes `designs/bandgap.sized.toml` and `doc/sizing.md`
(both generated by `make size` and committed). The core is solved as a circuit: the VEB table of one
unit, the rppd table, an ideal amplifier forcing V(A) = V(B) and ideal mirrors. The null temperature T0
is set where VREF comes out equal at −40 and 125 °C, VREF = VEB1(T0), and B nulls the slope at T0
(thesis, section 4.7, equations 4.6 to 4.9). Whole rppd units follow: R1 as p parallel strings of n1
units, R2 and R3 sharing their VREF-side units (section 4.8.4), with |B − B0| ≤ 0.15. The MOS devices come
from the sg13_lv tables at tt, ff and ss, −40, 27 and 125 °C and 1.08 and 1.2 V, with Pelgrom's spread
(equation 3.20) against the σ(VREF) budget, the noise fits against the noise budget at 125 °C, and the
headroom lines. The gate and mirror lines hold at the crossed corners too: every mos corner (tt, ff, ss, sf, fs)
against every pair of hbt and res sections, at −40 and 125 °C and 1.08 V. Each mirror keeps
VDD − V(drain) − its knee: I1 and I2 at A and B, I3 at VREF, the IBIAS copy at its 0.6 V load, with a
mirror's knee where its current falls to 98.5 % of its saturated line, 10 to 17 mV above psp's VDSAT
(design review, R33 and R34). A bound that is missed stops the sizing with its case named; a design target
that is missed is listed as a flag. The box TC is given twice: with ideal mirrors, and with I2 and I3 at
their own drain voltages (B and VREF) while I1 at A sets the gate, which is what the schematic does (R20).

`make size` on 2026-12-25, 2.5 µA in R1 at T0 (`designs/bandgap.sized.toml`):

| figure | value | bound or target |
|---|---|---|
| T0, VREF = VEB1(T0) | 28.4 °C, 0.6139 V | VREF in 0.55 to 0.65 V |
| B0, M0 | 23.239, 11.097 | |
| R1; R2 = R3; R4 | 3 strings of 4 units; 31 units, 5 of them shared; 15 units of 1 × 64.31 µm | |
| B, M, VREF | 23.25, 11.25, 0.6174 V | \|B − B0\| ≤ 0.15 |
| box TC of the core, tt / ff / ss | 6.7 / 14.0 / 19.4 ppm/°C | 50 ppm/°C |
| box TC with the mirrors' drains, tt / ff / ss at 1.08 and 1.2 V | 20.9 and 13.0 / 32.7 and 22.3 / 7.7 and 10.5 ppm/°C | 50 ppm/°C |
| mirror atom | 3/10 µm, two a unit | |
| σ(VREF)/VREF: HBT, offset, mirrors, rppd, total | 0.622, 0.332, 0.149, 0.038, 0.721 % | 0.75 % |
| least headroom: gate drive; I1 and I2, I3, IBIAS copy; tail; first-stage drain | 211; 108, 79, 104; 199; 51 mV | 50 mV |
| supply current at 27 °C, tt; at 125 °C, ff, 1.2 and 1.32 V | 16.5 µA; 21.3 and 22.1 µA | 18.6 µA; 25 µA |
| noise at 125 °C: core, amplifier, mirrors, sum | 26.7, 59.3, 43.9, 78.5 µV | 40, 45, 30, 70 µV |

The amplifier's, the mirrors' and the summed noise are flagged over their targets; the amplifier's load
is 10/5 µm so that the first stage's drains keep their headroom (design review, R17). The mirror atom is
the one of least noise that keeps I3 saturated at every crossed corner: its least margin, 78.7 mV, is at
mos ss with hbt wcs and res bcs, 125 °C and 1.08 V, where the schematic gives 86.7 mV. The 1.5/10 µm atom
before it left I3 −19 mV there. The offset reaches VREF with a gain of 5.48 in the solved
core against 4.59 from the closed form B/(B/M + 3), because the offset moves the PTAT current and so VEB1;
the budget uses the solved gain. The tests hold the relations against the thesis's worked example
(section 5.6.1), the offset gain against a hand linearisation, the architecture's design point at k = 16,
and the core's VREF over temperature, its offset, VEB and mirror gains and its white noise at 125 °C
against an ngspice run of the same ideal core (`tests/test_size_spice.py`).

## Set-up

| command | what it does |
|---|---|
| `make` | installs the Python packages of `pyproject.toml` by pip, then places, netlists and tiles every cell into `build/`, netlists `bandgap`, the schematic of drawn cells, and runs `make rules` |
| `make test` | runs the tests (pytest) |
| `make characterise` | the full device characterisation into `build/devices/` and `designs/kit_facts.toml` |
| `make characterise-short` | one corner, one temperature and 100 samples into `build/devices-short/` |
| `make size` | the sizing into `designs/bandgap.sized.toml` and `doc/sizing.md`, running the device decks that `build/devices/` lacks |
| `make klvs` | the kit's KLayout LVS (`run_lvs.py`, deep mode) of every drawn cell, in `build/klvs/` |
| `make rules` | guard rings, end dummies and MOS centroids of every built array (the rings alone of the start-up and the filter), and LU.b and the wide-metal space of every built layout (the metal alone of the Miller capacitor), from its GDS |
| `make signoff` | `signoff run signoff/bandgap.toml` |
| `make crossings` | every bench of the reference at the crossed corners of `signoff/crossings.toml`, on the schematic, into `doc/crossings.md`; outside CI, about 20 minutes on 7 cores |
| `make study` | the area sweep of the reference on its schematic into `doc/area_sweep.md` and `doc/area_sweep.png`, runs in `build/study/`; outside CI, about 45 minutes on 6 cores |
| `make netlist` | copies the netlists just built into `cells/`; CI never runs it. After `make size`, `make netlist` refreshes `cells/bandgap.spice` |

## What it needs

| tool | use |
|---|---|
| IHP SG13G2 under `$PDK_ROOT` (default `/opt/pdk`) | KLayout tech files, PCells, DRC rule values and ngspice models; nothing of the kit is copied here |
| `signoff` | the project's sign-off (`signoff help`): the kit's KLayout DRC deck, Magic and Netgen for LVS and extraction, ngspice for the benches, and the planted faults |
| ngspice 45, KLayout, GNU make, patch | benches, the kit's LVS deck, the flow, planting the faults |
| Python 3.11 with pip | `klayout`, `numpy`, `matplotlib` (the sweep's plot); `pytest` and `docutils` for the tests, all from PyPI |

The last line of `signoff run` is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failing item stands on `signoff/pending`.

## The specification

`signoff/bandgap.limits.toml` and `signoff/biasdist.limits.toml` are the locked specification, copied
unchanged from the project's lock. `signoff/bandgap.toml` includes the first and names what is built;
`signoff/crossings.toml` includes it too, with the reference's benches and the crossed corners.
`signoff/pending` lists every row, cell, fault and view not yet met or built, and `.ci/run` prints it.
The reference is netlisted but not drawn as a whole. hbt_array, res_array, the four mirror quads, the
second stage, the bias string and the start-up are drawn, and the bias distributor is not built yet. Their rows stay on that list.

## Benchmark

`python -m aubry cell hbt_array`, timed as a whole process over 5 runs after one warm-up on this machine
(AMD EPYC, 8 cores, 2026-12-25): 1.10 s wall (0.77 to 1.14 s), 113 MiB peak. Of that, the kit's PCell
library takes 0.45 to 0.73 s to load, placing 0.02 s, netlisting under 0.01 s and tiling 0.03 to 0.05 s,
as the command prints them.

`python -m aubry characterise` (58 ngspice runs on 8 workers, fresh output folder, sg13_lv tables to
1.35 V), timed as a whole process over 3 runs after one warm-up on the same machine (2026-12-25, idle):
37.9 s wall (36.8 to 42.0 s), 239 s of CPU, 464 MiB peak.

`python -m aubry cell bandgap --spice FILE`, the schematic of drawn cells, timed the same way
(2026-12-26, idle): 0.20 s wall (0.19 to 0.24 s), 17 MiB peak.

`python -m aubry size` with the device runs cached, timed as a whole process over 5 runs after one
warm-up on the same machine (2026-12-25, idle, with the headroom lines at 90 crossed conditions, the
tables of five mos corners to 1.35 V, the mirrors' drains in the box TC and the current at the supply's
top): 19.1 s wall (17.9 to 19.6 s), 20.9 s of CPU, 781 MiB peak. Before the crossed conditions it took
9.4 s.

`python -m aubry cell startup` with its netlists and GDS, timed the same way (2026-12-25, idle): 0.58 s
wall (0.54 to 0.60 s), 112 MiB peak.

`python -m aubry cell filter` with its netlists and GDS, timed the same way (2026-12-26, idle): 0.63 s
wall (0.60 to 0.65 s), 112 MiB peak. `python -m aubry rules` on all eleven cells as `make rules` gives
them (the start-up and the filter unmatched, the Miller capacitor passive), timed the same way: 1.43 s
wall (1.36 to 1.93 s), 2.2 s of CPU, 104 MiB peak.

`python -m aubry crossings` on the figures of one `make crossings` run (1,037 figures), timed the same way
(2026-12-25, idle machine): 0.13 s wall (0.13 to 0.13 s), 0.13 s of CPU, 17 MiB peak. The run itself
took 17 min 50 s wall on 7 cores (122 min of CPU), as `time make crossings` gave it.

`python -m aubry loop` on the schematic at tt and 27 °C (the netlist edit and two ac runs of ngspice),
timed the same way (2026-12-25): 3.4 s wall (2.9 to 4.5 s), 4.2 s of CPU, 57.6 MiB peak (an ngspice
run).

`python -m aubry cell res_array` writing its SPICE, KLayout netlist and GDS, timed as a whole process over
5 runs after one warm-up (2026-12-25, while a sign-off run and the tests shared the machine): 1.02 s wall
(0.58 to 1.64 s), 0.58 s of CPU, 104 MiB peak. `python -m aubry rules` on hbt_array and res_array, timed
the same way: 0.98 s wall (0.78 to 1.21 s), 0.57 s of CPU, 83 MiB peak.

`python -m aubry cell quad_pair` writing its SPICE, KLayout netlist and GDS, timed as a whole process over
5 runs after one warm-up on an idle machine (2026-12-25): 0.47 s wall (0.46 to 0.53 s), 0.47 s of CPU,
112 MiB peak. `python -m aubry rules` on hbt_array, res_array and the four quads, with gate tracing and
the centroid check, timed the same way: 0.42 s wall (0.40 to 0.43 s), 0.42 s of CPU, 87 MiB peak.
With LU.b and the wide-metal space added, the same command on the same six layouts, timed the same way
(2026-12-25, idle machine): 1.31 s wall (1.26 to 1.37 s), 2.15 s of CPU, 104 MiB peak.

## Files

| path | contents |
|---|---|
| `aubry/` | `kit.py` (layers, rules and PCells from `$PDK_ROOT`), `place/` (placements; `quad.py` for every mirror quad and the second stage, `bias_string.py` on the `res_array` placer, `startup.py`, `filter.py`, `miller.py`, and `bandgap.py`, the schematic of drawn cells and the sizing's flat device list), `netlist.py`, `tile.py`, `dveb.py` (the dVEB slope), `bias.py` (the bias and startup commands: devices found by their nets in a copy of the netlist), `opcheck.py` (Q1's current, the mirrors' least margin and the settling time), `crossings.py` (the table of `make crossings`), `study/` (the area sweep of `make study` and its report), `vrefnoise.py` (the noise bench's groups), `loop.py` (the loop bench), `rules.py` (guard rings, dummies, MOS centroids, LU.b and wide-metal space; unmatched and passive cells), `devices/` (characterisation), `size/` (sizing), `klvs.py`, `cli.py` |
| `designs/` | design inputs (TOML); `kit_facts.toml`, generated by `make characterise`; `bandgap.sized.toml`, generated by `make size` |
| `cells/` | SPICE of every cell, generated by `make netlist` |
| `benches/` | ngspice decks: `dveb.sp`, `res.sp`, `op.sp`, `tc.sp`, `noise.sp`, `line.sp`, `psrr.sp`; `loop.sp`, `bias.sp` and `startup.sp` for the commands of the same names; `gate.sp` for the area sweep; `devices/` for the characterisation |
| `signoff/` | `bandgap.toml` (the arrays, their benches, rebuilt views and faults), `reference.toml` (the cells, the reference's benches and own rows, included by both configurations), `crossings.toml` (the crossed corners), `study.toml` (the area sweep's gate bench), the locked limits, `pending` |
| `tests/` | pytest; `tests/faults/` with the patches and `damage_layout.py` of the faults (each begins 'deliberate test bug'); `tests/cases/` for inputs that the project writes, with `planted_rules.py` and `planted_measures.py`, which write the planted layouts of `make rules` at test time (no GDS is committed), and `kit_deck.py`, which runs the kit's DRC deck on the breaking ones (outside CI); `tests/fixtures/` for files from elsewhere (none yet) |
| `doc/` | `design_review.rst` (the review table), `rules.md` (the measured layout rules and their planted cases), `sizing.md` (generated by `make size`), `crossings.md` (generated by `make crossings`), `area_sweep.md` and `area_sweep.png` (generated by `make study`), `out-of-reach/` (attempt records) |
