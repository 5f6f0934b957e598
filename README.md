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
to `build/cells/bandgap.spice`, `make netlist` to `cells/bandgap.spice`), and the top cell's layout from
the same placement (the top cell, below). Every unit of every cell is one
instance; no `m=` on a subcircuit of the project's own.

| port | use |
|---|---|
| VDD, VSS | supply, 1.08 to 1.32 V |
| VREF | the reference, at I3 into R4, unbuffered. Its DC output resistance, R4 ∥ R2/3 while the loop holds A and B, is by hand the same as its sensitivity to current drawn from A and B, 92.1 kΩ at ff and 125 °C in `make study` of 2026-12-26. The rows hold with gate loads alone, as every bench runs it. A resistive load fails, because 500 kΩ to VSS takes VREF below 0.55 V (about 0.52 V by hand). |
| IBIAS | one mirror unit's current, sourced from VDD |

| part | devices (`designs/bandgap.sized.toml`) | cell |
|---|---|---|
| Q1, Q2 | 25 and 200 npn13G2 units, diodes at A and at the foot E of R1 | `hbt_array` |
| R1 | 5 strings of 8 rppd units of 1 × 52.49 µm, from B to one strap net E | `res_array` |
| R2, R3 | 26 units each from A and from B to J, then 6 shared units from J to VREF | `res_array` |
| R4 | 18 units from VREF to VSS | `res_array` |
| I1, I2, I3, IBIAS copy | sg13_lv_pmos, 2 atoms of 4.24/14.14 µm a unit | `quad_mirror` |
| first stage | NMOS pair of 8 atoms of 11.32/7.07 µm a side; PMOS load 14.14/7.07 µm, drawn as two halves of 7.07/7.07 µm | `quad_pair`, `quad_load` |
| tail, pull-down, bias diode | NMOS 2 × 10/2 µm, 2 × 10/2 µm on G, 1 × 10/2 µm (NS) | `quad_tail` |
| second stage | PMOS common source 20/5 µm from the first stage's output C, drawn as two halves of 10/5 µm | `second_stage` |
| amplifier bias | 59 rppd units from VDD into the NMOS diode NS, mirrored by the tail and the pull-down | `bias_string` |
| Miller capacitor | 4 cap_cmim of 50 × 50 µm, top plate on G, bottom plate on C | `miller` |
| filter | 72 sg13_lv_pmos of 20/20 µm, gates on VREF, n-well and diffusions on VSS (about 120 pF) | `filter` |
| start-up | 4 sense npn13G2 units with their base on A, 16 series 0.5/10 µm PMOS pull-ups, an inverter and a 0.5/1 µm kick into A | `startup` |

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
| Q1 | npn13G2, collector A, base A | 25 units |
| MPA, MPB | nmos D1, A, T and C, B, T (drain, gate, source) | 90.56 µm each (8 atoms) |
| MT, MSN, MSD | nmos T, NS, VSS; G, NS, VSS; NS, NS, VSS | 20, 20, 10 µm |
| MI1, MI2, MI3, MIB0 | pmos A, B, VREF and IBIAS from G and VDD | 8.48 µm each (2 atoms) |
| MLD, MLC, MSP | pmos D1, D1, VDD; C, D1, VDD; G, C, VDD | 14.14, 14.14, 20 µm (two halves each) |

| bench | what it runs | prints |
|---|---|---|
| `op` | operating point, stepped to the run's temperature | vref_v, idd_ua, ibias_ua |
| `bias` | `python -m aubry bias` on a copy of the netlist, each role found by its nets; the operating point, stepped as in `op` | iq1_ua, q1_ratio, headroom_mv, gate_fraction, each mirror's VDD − V(drain) − VDSAT (mirror_i1_mv, mirror_i2_mv, mirror_i3_mv, mirror_ibias_mv) and mirror_margin_mv, the least of the four |
| `tc` | VREF from 27 °C down to −40 °C and up to 125 °C | tc_ppm, vref_max, vref_min, turning_c |
| `noise` | `.noise` of VREF from 10 Hz to 100 kHz, one summary a point | vn_uvrms; core_uv, amplifier_uv, mirrors_uv, other_uv by `python -m aubry noise`, grouped by each device's cell, or in a quad by its nets |
| `loop` | `python -m aubry loop` on a copy of the netlist: the pmos with drain G, gate C and source VDD (both halves) is found by its nets, the gates on G move to a new net, a Tian probe joins the two, two ac runs | pm_deg, ugf_khz, loop_gain_db |
| `res` | four copies of res_array, each fed apart by 1 µA, op | r1_kohm, b_units, m_units |
| `line` | op at 1.08 and at 1.32 V, each stepped to the run's temperature | vref_low_v, vref_high_v, dv_signed_mv, dv_mv (its magnitude) |
| `startup` | `python -m aubry startup` on a copy of the netlist with Q1 found by its nets: VDD ramps from 0 in 10 µs from a zero state (uic), 300 µs, three times the row's limit | t_inside_us, iq1_end_ua, and t_settle_us, the run's length when VREF ends outside 0.55 to 0.65 V or Q1 under half its sized current |
| `psrr` | ac from VDD to VREF at 10 kHz | gain_db, psrr_db (its negative) |

`signoff run signoff/bandgap.toml` on 2026-12-26, on the extracted netlist of the top cell (Magic, wire
capacitance only) at the area sweep's kept point (k = 25, area factor 2) with the HBTs' self-heating on,
beside the same run on the schematic of drawn cells earlier that day, before the top cell was drawn:

| row | after extraction | on the schematic | limit | margin | worst at |
|---|---|---|---|---|---|
| tc, tt / ff / ss | 14.58 / 25.66 / 8.62 ppm/°C | 14.8 / 26.7 / 8.5 | 50 | 24.3 | ff |
| vref, −40 / 27 / 125 °C | 0.6072 to 0.6145 V | 0.6071 to 0.6145 | 0.55 to 0.65 | 35.5 mV | ss, 27 °C |
| idd, −40 / 27 / 125 °C | 14.1 to 23.51 µA | 14.1 to 23.5 | 25 | 1.49 µA | ff, 125 °C |
| sigma_vref, 40 samples at tt | 0.598 % | 0.537 % | 1 % | 0.402 % | tt |
| noise, −40 / 27 / 125 °C | 40.2 to 58.8 µV | 40.5 to 59.1 | 80 | 21.2 µV | ss, 125 °C |
| startup, −40 / 27 / 125 °C | 46.0 to 67.4 µs | 44.9 to 66.1 | 100 | 32.6 µs | ss, 125 °C |
| pm, −40 / 27 / 125 °C | 51.8 to 64.4° | 53.6 to 65.4 | 45 | 6.8° | ff, −40 °C |
| dveb_slope | 8.37 to 8.39 % | 8.37 to 8.39 | 5 | missed (out of reach) | ss |
| line (stretch), −40 / 27 / 125 °C | 0.80 to 2.51 mV | 0.80 to 2.51 | 2 | missed at 125 °C | ss, 125 °C |
| psrr (stretch), −40 / 27 / 125 °C | 33.8 to 42.1 dB | 33.6 to 42.1 | 35 | missed at ss, 125 °C (R39) | ss, 125 °C |
| sigma_vref_low (stretch) | 0.598 % | 0.537 % | 0.5 % | missed | tt |
| noise_low (stretch) | 40.2 to 58.8 µV | 40.5 to 59.1 | 30 | missed | ss, 125 °C |
| area (stretch) | 111,558 µm² | | 80,000 | missed | |
| tc_supply (own, stretch), 1.08 / 1.32 V | 9.7 to 36.3 ppm/°C | 9.8 to 37.4 | 50 | 13.7 | ff, 1.08 V |
| mirror_margin (own, stretch), 1.08 V | 110.2 to 197.1 mV | 110.4 to 197.1 | 50 | 60.2 mV | ff, 125 °C (I3) |
| headroom (own, stretch), 1.08 and 1.2 V | 209.0 mV | 209.0 | 50 | 159.0 mV | ss, 125 °C, 1.08 V |
| q1_current (own, stretch) | 0.994 to 1.002 of the sized value | 0.994 to 1.002 | 0.95 to 1.05 | 0.044 | ss, 125 °C |
| gate_current (own, stretch) | 4.6e-4 of the drain current | 4.6e-4 | 1e-3 | | ff, 125 °C |
| noise at 125 °C (own, stretch): core, amplifier, mirrors | 19.4, 44.6, 33.1 µV | 19.6, 44.8, 33.2 | 40, 45, 30 | mirrors missed | ss |
| ugf (own, stretch) | 78.4 to 205.3 kHz | 78.6 to 206.5 | 8 to 15 | missed | ff, −40 °C |
| b_units (own) | 23.753 to 23.754 | 23.753 to 23.754 | 23.662 to 23.962 | 0.091 | tt, ff, ss |
| loop_metal (own) | 1.57 Ω | | 10 | 8.43 Ω | |
| b_wired (own) | 23.760 | | 23.662 to 23.962 | 0.098 | |

The σ row moved from 0.537 to 0.598 % because ngspice deals mismatch per instance in netlist order, and the
extracted netlist orders its devices otherwise, so its 40 draws are others. The binding rows hold after
extraction and have left `signoff/pending`. The faults that act on the top cell are listed in its section.

Against the design it replaced (k = 16, area factor 1; the run of 2026-12-26 before the move), σ(VREF)/VREF
fell from 0.799 to 0.537 % and the noise at ss and 125 °C from 72.7 to 59.1 µV, while the box TC rose
from 10.3 / 21.2 / 13.3 to 14.8 / 26.7 / 8.5 ppm/°C at tt / ff / ss, the phase margin at ff and −40 °C
fell from 60.6 to 53.6° and the supply current at ff and 125 °C rose from 23.2 to 23.5 µA. The 40 draws
of the σ row are those of the area sweep's point k = 25, area factor 2, which gave the same 0.537 %.

The drawn halves of the load and the second stage, not the hierarchy, moved VREF and the box TC when the
schematic of drawn cells replaced the flat one (design review, R42).
`tests/test_bandgap_benches.py::test_the_drawn_cells_hold_the_flat_schematics_figures` holds the flat
netlist and the schematic of drawn cells with the same halves within 0.1 mV of VREF and 0.5 ppm/°C of
box TC at tt, ff and ss.

The own rows of `signoff/reference.toml` are stretch rows: noise_mirrors and ugf miss, and
`signoff/pending` takes no new rows but 'tool:' ones. `tests/test_bandgap_benches.py` holds them at tt
and 27 °C on the schematic, with the box TC against a hand calculation from the deck's printed VREF and the op bench's
supply current (17.72 µA at tt, 27 °C and 1.2 V in the sign-off run) against the sizing's sum of branch
currents (16.89 µA).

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
`doc/crossings.md` holds every figure signoff returned. The run of 2026-12-26 at k = 25 and area factor 2
(190 minutes on 4 cores, beside other runs) gave:

| row | worst over the crossings | limit | at |
|---|---|---|---|
| tc | 38.5 ppm/°C | 50 | tt, hbt bcs, res wcs, 1.2 V |
| tc_supply (own, stretch), 1.08 and 1.32 V | 46.7 ppm/°C | 50 | tt, hbt bcs, res wcs, 1.08 V |
| idd | 24.66 µA | 25 | ff, 1.32 V, 125 °C (R38) |
| startup | 66.4 µs | 100 | ss, 1.08 V, 125 °C |
| vref | 0.6181 V | 0.55 to 0.65 | tt, hbt wcs, res bcs, 125 °C |
| mirror_margin (own, stretch), 1.08 V | 89.7 mV | 50 | ss, hbt wcs, res bcs, 125 °C |
| headroom (own, stretch) | 163.6 mV | 50 | ss, hbt wcs, res bcs, 125 °C, 1.08 V |
| line (stretch) | 3.23 mV, missed at 22 of 23 corners | 2 | ss, hbt wcs, res bcs, 125 °C (R37) |
| noise | not measured by signoff; 59.7 µV over the 67 runs that finished | 80 | ss, 1.08 V, 125 °C (R54) |
| pm | not measured by signoff; 52.6° over the 67 runs that finished | 45 | ff, 1.32 V, −40 °C (R54) |
| psrr (stretch) | not measured by signoff; 29.5 dB over the 67 runs that finished | 35 | ss, hbt wcs, res bcs, 1.08 V, 125 °C (R39, R54) |

At three points the noise, psrr and loop benches did not finish within signoff's time-out: noise and psrr
at fs, 125 °C and at tt, 1.08 V, 125 °C, and the loop at fs, 125 °C and at fs, 1.08 V, 125 °C. These
benches solve the operating point straight at the run's temperature, and at k = 25 ngspice falls into true
gmin stepping there (design review, R54). signoff then gives those rows no figure at any crossing, so the
noise, pm and psrr figures above were read from the logs of the 67 runs of each bench that finished. Every
binding row that signoff measured holds at every crossing with the HBTs' self-heating on. The supply
current keeps 0.34 µA to its limit at ff, 1.32 V and 125 °C, against 0.66 µA at k = 16. The bias and
startup commands take Q1's sized current by the corner's hbt and res sections (R35), so they run at any
corner. The run of 2026-12-25 at k = 16 had every bench finish at every crossing, with tc at most
31.1 ppm/°C.

### Area sweep

`make study` sizes, netlists and runs the reference at growing device area (thesis, section 4.8.6):
k = 9, 16 and 25 Q1 units, and the matched MOS groups (input pair, load, and the mirrors I1, I2, I3 with
the IBIAS copy) with W and L both scaled by the root of an area factor from 0.5 to 8. Each point is sized
by `aubry.size` with the design's atoms held (`[held]` in its design input) and its area factor (`[area]`),
which scales the held atoms once they are sized, and every cell is netlisted by the same placers as the
design. The point k = 25, area factor 2 gives the committed netlists. Its schematic runs through
`signoff sim signoff/study.toml` with signoff's fixed seeds: σ(VREF)/VREF and the box TC over 40 samples at tt, noise and start-up at ss and 125 °C, the phase
margin at ff and −40 °C, the supply current and the input pair's gate current at ff and 125 °C
(both from `benches/gate.sp`, whose first sweep is `op`'s circuit). The cells whose unit counts follow k are the schematic's last instances, so the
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
At k = 25 the strings take 116 rppd units, past the former cap of 96, so the design and the study's points
allow 128 (R49). The pair's gate current moves VREF by at most 5.9e-04 of σ at any point, so mismatch
alone decides.

The design takes the kept point. `designs/hbt_array.toml` sets m = 5, and `designs/bandgap.toml` holds
the mirrors, the load and the input pair at the atoms the sizing chose at k = 16 (`[held]`) with an area
factor of 2 (`[area]`). `make size` and `make netlist` generated the sized record and every cell again
from them, and the sign-off figures above are those of the kept point. The swept sizes are 4.24/14.14 µm
for a mirror atom, 11.32/7.07 µm for a pair atom and 14.14/7.07 µm for a load atom, the held sizes times
the root of 2 on a grid of 0.02 µm in W and 0.01 µm in L.

`tests/test_study.py` runs the sweep's two-point, four-sample form (k = 16 with area factor 1, k = 25
with 2) and holds VREF's sensitivity to 1 nA against R4 ∥ R2/3 by hand within 15 % (92.1 against
92.6 kΩ at the design point, ff and 125 °C, in the run above). It also holds the design point's sized
record and every netlist equal to the committed ones, and six matched atoms' draws at one seed unchanged when a unit is added to
hbt_array and res_array.

## hbt_array

The 1:8 npn13G2 array of the reference's core. Q1 is a 5 × 5 block of diode-connected units (k = 25) in
the centre of a 15 × 15 core, and the other 200 core units are Q2. A ring of 64 dummies, with every
terminal on VSS, and a ptap guard ring surround the core. Each unit is one npn13G2 PCell with Nx = 1 and
one netlist instance, so that each unit takes its own mismatch draw. The PCell's own pSD Activ ring round
each unit carries no contact; the array contacts it on all four sides, straps it on Metal1 and takes it to
the row's emitter rail by Via1, so that every collector lies within 2.1 µm of a tie (LU.b, design review
R31). The units' Metal1 frames and the guard ring's Metal1, each wider than 0.3 µm, lie over their Activ,
so the ring stands at M1.e (0.22 µm) from the outer units rather than at Act.b (0.21 µm), and the pitch
keeps M1.e between the frames (R58).

| port | net |
|---|---|
| Q1 | collector and base of the 25 Q1 units |
| Q2 | collector and base of the 200 Q2 units |
| VSS | every emitter, the dummies, the units' rings and the guard ring |

| parameter | value |
|---|---|
| unit pitch | 7.5 µm on both axes, 17 × 17 units |
| guard ring | 0.6 µm of Activ at M1.e (0.22 µm) from the dummies' Activ; outer edge 127.94 µm × 128.35 µm |
| bounding box with the Q1 and Q2 buses | 128.30 µm × 131.35 µm, 16,852 µm² |
| inputs | `designs/hbt_array.toml` |

Sign-off, `signoff run signoff/bandgap.toml` on 2026-12-27 (verdict OPEN, for the out-of-reach row
dveb_slope):

| item | result |
|---|---|
| drc hbt_array | no violation |
| lvs hbt_array | 289 devices and 3 ports match |
| pex hbt_array | 388.4 fF of wiring, capacitance only |
| rebuilt | `cells/hbt_array.spice` equals the one just built |
| fault ring_spacing | caught by drc:bandgap/Act.b, 187 errors where the array sits in the top cell |
| fault hbt_unit_ties_removed | caught by `make rules`: LU.b, 121 N+ Activ parts beyond 20 µm of a contacted tie |
| fault hbt_ring_metal_space | caught by `make rules`: the guard ring at Act.b, Metal1 margin −0.010 µm (M1.e), which the kit's deck passes |
| spec dveb_slope, tt / ff / ss | 8.3773 / 8.3683 / 8.3914 % (limit 5 %), open |

The slope of dVEB is 194.20 µV/K at tt against k/q ln 8 = 179.19 µV/K. The model's NF and TNF alone
account for 6.9 %, so the row is expected to stay out of reach. The analysis and the first two of three
attempts are in `doc/out-of-reach/dveb_slope-1.md` and `doc/out-of-reach/dveb_slope-2.md`.

The kit's KLayout LVS (`make klvs`, 2026-12-27) matches hbt_array. It extracts 289 npn13G2
(le = 0.9 µm, we = 0.07 µm) and one ptap1 of 3777.00 µm² and 14,903.92 µm. That is the netlist's guard
ring (306.11 µm², 1020.36 µm) and its 289 unit rings (12.01 µm², 48.04 µm each) taken together. The
rings carry the kit's Substrate.drawing marker and a `sub!` text, as the kit's ptap1 PCell draws them, so
the substrate is a net of its own in that dialect.

The kit's DRC deck (`run_drc.py`, default rule set without density) was run once on 2026-12-25, while the
design stood at k = 16, on the array drawn at m = 1, 3 and 5 (k = 1, 9 and 25) and found no violation.
These sizes are not in CI. The design's array is now the one of m = 5, which signoff's drc checks.

## res_array

The rppd strings of the reference's core. All 116 units are rppd of 1 × 52.49 µm, upright, in two rows of
58 with an end dummy at each end of each row. The string list is the one the reference's netlist uses
(`aubry.place.bandgap.strings`, thesis, section 4.8.4 for the shared units).

| resistor | units | from | to |
|---|---|---|---|
| R1 | 5 strings of 8, joined at E by one strap | B | E |
| R2 | 26 | A | J |
| R3 | 26 | B | J |
| shared | 6 | J | VREF |
| R4 | 18 | VREF | VSS |

Each resistor is spread evenly along each row with its strings in turn, and the second row is mirrored.
A string runs along the first row and back along the second, and its units alternate between their
bottom and top heads. Each head is taken up or down on a Metal2 stub to a Metal3 track of its net in the
channel beside the row. Nets that leave a channel, and the ports, run on Metal2 columns to the right of
the ring. The dummies are strapped to the ring on Metal1. The R1 strap is the one Metal3 track of E,
which the five strings reach in the channel under the second row. In the rows below, 1 to 4 are R1 to
R4, J the shared units and d a dummy.

```
row 1  d132413214J132132141321432114J32113241321413213214J13214321d
row 0  d12341231J41231231412314231123J411234123141231231J412314231d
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
| unit | rppd, 1 × 52.49 µm, b = 0 (`designs/bandgap.sized.toml`, [resistors]) |
| rows | 2 rows of 60, 2.0 µm pitch (Sal.b: at least 1.82 µm) |
| guard ring | 0.6 µm of Activ; its pSD at EXTB.c (0.31 µm) from the units' EXTBlock; outer edge 121.58 × 119.98 µm |
| bounding box with the columns | 130.07 × 134.32 µm, 17,471 µm² |
| routing | 41 Metal3 tracks in four channels, 15 Metal2 columns |
| inputs | `designs/res_array.toml` |

Centroid of each resistor from the centre of the units, in µm (x along the rows, y across):

| resistor | units | row 0 / row 1 | x | y |
|---|---|---|---|---|
| R1 | 40 | 20 / 20 | 0.00 | 0.00 |
| R2 | 26 | 13 / 13 | 0.00 | 0.00 |
| R3 | 26 | 13 / 13 | 0.00 | 0.00 |
| shared | 6 | 3 / 3 | 0.00 | 0.00 |
| R4 | 18 | 9 / 9 | 0.00 | 0.00 |

Every count is even, so each resistor takes half its units in each row, and the mirrored second row puts
every centroid on the centre of the units.

The bench `res` (`benches/res.sp`) feeds four copies of the extracted array apart and prints R1 from B to
E, and B = R2/R1 and M = R4/R1, with R2 counted as (R2 + R3)/2 plus twice the shared units. Sign-off,
`signoff run signoff/bandgap.toml` on 2026-12-26:

| item | result |
|---|---|
| drc res_array | no violation |
| lvs res_array | 120 devices and 5 ports match |
| pex res_array | 1766.3 fF of wiring, capacitance only |
| rebuilt | `cells/res_array.spice` equals the one just built |
| res, tt / ff / ss | R1 21.688 / 19.531 / 23.846 kΩ; B 23.753 / 23.753 / 23.754; M 11.250 |
| b_units (own row) | 23.753 to 23.754 against 23.662 to 23.962 (\|B − B0\| ≤ 0.15, B0 = 23.812) |
| fault r1_strap_open | caught by lvs:res_array: 11 nets in the layout against 6, the open string ends among them as nets of one rppd end each, and port E lacks its rppd end |
| fault guard_ring_removed | caught by `make rules`: no guard ring around the units |
| fault end_dummy_removed | caught by `make rules`: the left end unit of row 0 is no dummy |
| fault wide_metal_space | caught by `make rules`: a Metal1 line 0.215 µm beside the ring, margin −0.005 µm (M1.e) |

R1 by hand from the kit's sheet resistance (260 Ω/□ at res_typ) and the unit counts is 8/5 × 260 ×
52.49 = 21.836 kΩ. The extracted array gives 21.688 kΩ at tt and 27 °C in signoff's run (Magic), and
21.590 kΩ from the kit's KLayout LVS extraction simulated in ngspice
(`tests/test_res_array.py::test_r1_of_the_drawing_against_the_hand_value`, within 3 %), which merges
each string into one device and so counts its heads once. The bench on the schematic gives R1 within
0.2 % of n1/p of the sized unit and B and M within 0.01 of the sizing's whole-unit ratios, and a string
one unit short moves M to 10.625 or B to 22.5 (`tests/test_res_bench.py`).

The kit's KLayout LVS (`make klvs`, 2026-12-26) matches res_array. It extracts the 4 dummies, R1 as one
device of 8 units with m = 5 and the guard ring as one ptap1. R4's string one unit short, a unit twice as
long or R2's end moved to VREF does not match (`tests/test_res_array.py`). Drawn with 1 and 3 rows on
2026-12-25 (outside CI), at the former design point of 74 units of 1 × 64.31 µm, `make rules`, KLayout
LVS and the kit's DRC deck (`run_drc.py`, without density) passed. Those sizes are not in CI and were not
drawn again at the new design.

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
| `quad_mirror` | I1 (A), I2 (B), I3 (VREF), IBIAS copy (2 each) | pmos 4.24/14.14 | ABCD / DCBA | A B G IBIAS VREF VDD |
| `quad_pair` | input pair, gates A and B, drains D1 and C, source T (8 each) | nmos 11.32/7.07 | ABBAABBA / BAABBAAB | A B C D1 T VSS |
| `quad_load` | load diode on D1, load on C (2 halves each) | pmos 7.07/7.07 | ABBA | C D1 VDD |
| `quad_tail` | tail on T (2), pull-down on G (2), bias diode NS (1) | nmos 10/2 | ABCBA | G NS T VSS |

The load has one 14.14/7.07 µm atom a side in the sizing, and one atom a side has no common centroid, so
`quad_load` draws each atom as two halves of 7.07/7.07 µm (`parts = 2`). The reference's netlist still
writes one atom a side (design review, R29). The tail, the second stage's pull-down and their bias diode
share the atom and the gate NS, so they form one group.

Gates are contacted on GatPoly above the channel. Each terminal drops on Metal1 to a Metal2 track of its
net in the channel beside its row (sources and drains below, gates above), and the tracks leave the ring
on Metal2 to a Metal3 column of their net on the right, labelled at its top. Tracks of the ring's net
end on the ring's right side. The implant of a PMOS row is one pSD shape over all its atoms, since the
atoms' own pSD shapes would stand 0.24 µm apart, under pSD.b (R30).

| cell | row pitch × rows | ring, outer edge (µm) | bounding box (µm) | area (µm²) |
|---|---|---|---|---|
| `quad_mirror` | 15.42 µm × 2 | 93.54 × 19.46 | 96.69 × 21.20 | 2049.8 |
| `quad_pair` | 8.35 µm × 2 | 84.82 × 32.54 | 87.91 × 34.22 | 3008.3 |
| `quad_load` | 8.35 µm × 1 | 51.12 × 12.29 | 52.65 × 14.03 | 738.7 |
| `quad_tail` | 3.28 µm × 1 | 24.28 × 15.76 | 26.29 × 17.44 | 458.5 |

Sign-off, `signoff run signoff/bandgap.toml` on 2026-12-26 (verdict OPEN, for the rows of the undrawn
reference):

| item | quad_mirror | quad_pair | quad_load | quad_tail |
|---|---|---|---|---|
| drc | no violation | no violation | no violation | no violation |
| lvs (devices, with the dummies; ports) | 12; 6 | 20; 6 | 6; 3 | 7; 4 |
| pex, wiring, capacitance only | 164.8 fF | 295.4 fF | 50.1 fF | 37.0 fF |
| rebuilt | equal | equal | equal | equal |

The fault quad_end_dummy_removed (the left end dummy of quad_mirror's lower row taken out of the built GDS)
is caught by `make rules`, which prints "is no dummy". No bench measures the quads yet, which signoff
notes. The kit's KLayout LVS (`make klvs`, 2026-12-26) matches each quad, and a drain moved to another
output, a width halved, a gate moved to the drain or the bias diode left out does not match
(`tests/test_quad.py`).

The spread of the mirrors was simulated a second time: 40 copies of `cells/quad_mirror.spice` in one
ngspice run with the kit's mismatch models (mos_tt_mismatch, seed 1501), their gates on one diode at the
sized 2.53 µA, every drain at 0.6 V. With the 4.24/14.14 µm atom (2026-12-26) the current of each mirror
against I1 spreads by 0.193, 0.198 and 0.183 % (mean 0.191 %), against 0.185 % from the sizing's Pelgrom
figure for two atoms a unit (`tests/test_quad.py::test_mirror_spread_against_the_sizings_pelgrom_figure`
holds the ratio within 0.7 to 1.4, and
`tests/test_quad.py::test_mirror_spread_within_a_tenth_of_the_sizing` within 10 %). The kit draws each
device's width with σ = 4 nm whatever its area, 0.09 % of a 4.24 µm atom; the Pelgrom fit on square devices
takes that term as area-scaled, which cost 0.08 % at the former 1.5 µm atom (0.355 % against 0.276 %;
design review, R27).

## Second stage, bias string and start-up

Three more groups of the reference's devices are drawn as cells of their own, so that the top cell will
only place and wire cells. Each is one placement of the sizing's devices (`designs/bandgap.sized.toml`),
from which `python -m aubry cell NAME` writes `cells/NAME.spice`, the KLayout netlist and the GDS. Every
device is one instance.

| cell | placer | devices | ports |
|---|---|---|---|
| `second_stage` | `aubry.place.quad` | the second stage's pmos, 20/5 µm, drawn as two halves of 10/5 µm (`parts = 2`), and 2 dummies | C G VDD |
| `bias_string` | `aubry.place.bias_string` (the `res_array` placer) | 59 rppd units of 1 × 52.49 µm in series from VDD to the bias diode NS, and 5 dummies | VDD NS VSS |
| `startup` | `aubry.place.startup` | 4 sense npn13G2 (collector S, base A), 16 pull-ups of 0.5/10 µm in series from VDD to S with their gates on VSS, the inverter (nmos 0.5/10 µm and pmos 2/1 µm, S to K) and the kick (pmos 0.5/1 µm, K to A) | A VDD VSS |

The second stage's pull-down and the bias diode are in `quad_tail`, beside the tail, so `second_stage`
holds the PMOS device alone. It is drawn as a quad with the pattern AA in an ntap ring on VDD.
`bias_string` runs along its first row and back along the second (30 and 29 units) with a dummy at each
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
| `bias_string` | 68.13 × 115.42 | 7863.6 |
| `startup` | 49.67 × 40.35 | 2004.2 |

Sign-off, `signoff run signoff/bandgap.toml` on 2026-12-26 (verdict OPEN, for the rows of the undrawn
reference):

| item | second_stage | bias_string | startup |
|---|---|---|---|
| drc | no violation | no violation | no violation |
| lvs (devices, with the dummies; ports) | 4; 3 | 64; 3 | 23; 3 |
| pex, wiring, capacitance only | 21.35 fF | 636.7 fF | 123.9 fF |
| rebuilt | equal | equal | equal |

The kit's KLayout LVS (`make klvs`, 2026-12-26) matches each cell. A gate moved to the drain, a unit left
out of the string, the kick's drain moved to K, a pull-up left out of the stack and a sense unit's base
moved to S each fail to match (`tests/test_cells.py`). `make rules` passes on all three. The faults
bias_string_end_dummy_removed (the left end dummy of the first row taken out) and startup_ring_removed
(both rings taken out) are caught by `make rules`. No bench measures these cells yet, which signoff notes.
`make rules` of 2026-12-27 gives:

| cell | LU.b, farthest N+ from a contacted tie | least wide-metal margin |
|---|---|---|
| `second_stage` | no N+ outside NWell | +0.060 µm on Metal1 (M1.e), no line wide enough on Metal2 and Metal3 |
| `bias_string` | no N+ outside NWell | +0.450 µm on Metal1 (M1.e), no neighbour within reach of M2.e |
| `startup` | 5.100 µm (limit 20 µm) | +0.520 µm on Metal1 (M1.e), +0.540 µm on Metal2 (M2.e) |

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
reference):

| item | filter | miller |
|---|---|---|
| drc | no violation | no violation |
| lvs (devices; ports) | 72; 2 | 4; 2 |
| pex, wiring, capacitance only | 2898 fF | 174.1 fF |
| rebuilt | equal | equal |

The kit's KLayout LVS (`make klvs`, 2026-12-26) matches both. An atom left out and an atom's drain moved to
VREF in the filter, and a unit left out and the plates swapped in the Miller capacitor, each fail to match
(`tests/test_cells.py`). `make rules`: the filter's ring is closed around 72 units, and its least Metal1
margin is +0.000 µm (M1.e, the ring's top edge over the top row's gate bars); the Miller capacitor has no
wide-metal neighbour within reach of M5.e, M5.f or TM2.bR. The fault filter_ring_removed (the ring and the
n-ties taken out) is caught by `make rules`. Without the n-ties between the columns the kit's deck finds 72
LU.a errors (a trial drawing, 2026-12-26).

### Area

| cells | area (µm²) |
|---|---|
| `hbt_array`, `res_array` | 16,852.2 + 17,471.0 |
| `quad_mirror`, `quad_pair`, `quad_load`, `quad_tail`, `second_stage` | 2,049.8 + 3,008.3 + 738.7 + 458.5 + 454.3 |
| `bias_string`, `startup` | 7,863.6 + 2,004.2 |
| `filter`, with `miller` over it | 33,608.7 |
| sum of the cells' bounding boxes | 84,509.3 |
| channels 10 µm wide between cells: each bounding box grown by 5 µm a side | about 16,600 |
| estimate | about 101,100 |

The sum is that of the cells' area_um2 in the sign-off run of 2026-12-27. The area sweep's figure for its
kept point, 84,504 µm² (`doc/area_sweep.md`, `make study` of 2026-12-26), is 5.2 µm² less, as that run
drew hbt_array's guard ring at Act.b from the units. The cells alone lie about 6 % over the stretch area
row (80,000 µm², the bounding box of the whole reference), and the estimate about 26 % over it. A bounding
box adds the floorplan's dead space, which the top cell will measure. The filter, at 40 % of the cells'
area, is the largest part.

## The top cell

`bandgap` places the eleven drawn cells and wires them; it holds no device of its own. `aubry.place.bandgap`
writes its netlist and its GDS from one placement (`make layout`): each cell is placed by its own placer from
its design input, and the top cell's floorplan and wires are drawn from the cells' extents and pins.

| column (left to right) | rows from the bottom |
|---|---|
| 1 | `res_array`; `hbt_array` over it, so that Q2 on its bottom edge faces E on `res_array`'s top |
| 2 | `filter`, with `miller` centred over it; `quad_pair`, `quad_mirror`; `quad_tail`, `second_stage`, `quad_load` |
| 3 | `bias_string`; `startup` |

The channel between cells is 16 Metal2 tracks at the kit's width and space (0.2 + 0.21 µm) and a space,
6.77 µm. The bounding box is 408.87 × 272.85 µm, 111,558 µm² (signoff's bandgap.area_um2), 39 % over the
stretch area row of 80,000 µm²; the cells' own boxes add to 84,504 µm².

No drawn cell holds Metal4, and only the Miller capacitor holds Metal5, its bottom plate on C. Each net of
the top cell runs on a Metal4 trunk of its own over the cells, at the free track nearest the middle of its
pins (0.45 µm pitch), and each pin rises to its trunk on Metal5 from a via stack at the free place on the
pin nearest its middle. The Miller capacitor's G runs out on TopMetal2 to a drop 5 µm past the cell
(TM2.bR). A stack or a track is free when no shape of another net lies within the metal's space, no shape
of its own net leaves a notch, and no other cut lies within the cuts' space. A net that finds no track
within 400 tracks, or a pin with no free place, fails with its name.

| fault (`signoff/bandgap.toml`) | patch | must fail |
|---|---|---|
| vref_short | one Metal4 shape joins VREF's trunk to A's in the channel left of the filter | lvs of bandgap |
| r1_strap_open_tc | the strap of the R1 strings left out of `res_array`'s drawing (the patch of r1_strap_open, which fails lvs of res_array) | tc on the extracted reference |
| emitter_ratio | the Q2 units on one colour of a checkerboard drawn as dummies on VSS: 100 of 200 remain, a ratio of 4 | tc on the extracted reference |

`make klvs` runs the kit's KLayout LVS on the top cell too, with each cell's own netlist under it and
the substrate sub! as the last port of each cell that has one: left local to each cell, as in the
cells' own netlists, it does not match the one substrate of the layout. `make rules` measures LU.b and the
wide-metal space of the top cell (`--top`); its rings and dummies are its cells', each checked on its own.

The core loop is wired as review L3 asks:

| wire | drawn as | metal from the kit's LEF |
|---|---|---|
| E, `res_array` to the end of `hbt_array`'s Q2 bus | an L of Metal2, 1 µm wide, no via | 1.57 Ω, in series with R1 (21.7 kΩ) |
| A.sense, the pair's A | its own stack on Q1's bus; carries no current | |
| A.r2, R2's top | its own stack on Q1's bus | 262.1 Ω, in series with R2 (515 kΩ) |
| A, the mirror I1 and the start-up | a third stack on Q1's bus | |
| B.sense, the pair's B | from `res_array`'s B pin, grown by 0.72 µm above the stack of the mirror's wire; carries no current | |

`python -m aubry wiring` computes the two from the placement with the kit's sheet and cut values (0.103 Ω
a square of Metal2 to Metal5, 20 Ω a cut of Via2 to Via4) and counts them in B: 23.750 becomes 23.760
(+436 ppm), inside the b_units bound. The own rows loop_metal (E's metal, at most 10 Ω) and b_wired (B
with the metal, 23.662 to 23.962) hold them. signoff gives npn13G2 wiring no resistance, so its
extracted TC cannot show this metal. The tc deck on the extracted netlist of signoff's run of 2026-12-26,
once as extracted and once with the two wires added as resistors of that value and 3.5e-3/K (the metal TC
of review L3), gave (`python3 tests/cases/loop_tc.py`, outside CI, 2026-12-26):

| corner | box TC as extracted | with the loop's metal | signoff's tc, with KLU |
|---|---|---|---|
| tt | 14.54 ppm/°C | 14.71 ppm/°C | 14.58 |
| ff | 25.66 ppm/°C | 25.91 ppm/°C | 25.66 |
| ss | 8.57 ppm/°C | 8.48 ppm/°C | 8.62 |

The script runs the tc deck with ngspice's default solver; signoff's run sets KLU (design review, R55), which
moves the box TC by up to 0.05 ppm/°C.

## Guard rings, dummies and measured rules

`make rules` runs `python -m aubry rules` on the GDS of every array and fails when an array's ring is
open, a matched row lacks an end dummy or a MOS device's centroid is off its group's centre, naming the
cell and the place. A cell named after `--unmatched` (`UNMATCHED` in the Makefile, the start-up and the
filter) is checked for its rings alone. A cell named after `--passive` (`PASSIVE`, the Miller capacitor)
must hold no Activ, and only its metal is measured. The cell named after `--top` (`TOP`, the bandgap)
has its LU.b and wide-metal space measured, not its rings. It reads the layout, not the placement. The units are the instances of the kit's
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
in reach, counts an uncontacted pSD Activ as a tie (design review, R32), and passes two wide lines side by
side at any space (R58). signoff's drc runs that deck, so `make rules` alone holds these three.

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

Two tables of `designs/bandgap.toml` are optional:

| key | value |
|---|---|
| `[held]` `mirror`, `load`, `pair` | `{ w_um, l_um, atoms }`; the group is taken as given and not chosen, and a held pair that misses a line stops the sizing with the line named |
| `[area]` `factor` | above zero, 1 when absent; W and L of the mirrors, the load and the input pair each times its root once they are sized, on a 0.02 µm grid in W and 0.01 µm in L |

`make size` on 2026-12-26, 2.5 µA in R1 at T0, k = 25 and area factor 2 (`designs/bandgap.sized.toml`):

| figure | value | bound or target |
|---|---|---|
| T0, VREF = VEB1(T0) | 22.5 °C, 0.6117 V | VREF in 0.55 to 0.65 V |
| B0, M0 | 23.812, 11.290 | |
| R1; R2 = R3; R4 | 5 strings of 8 units; 38 units, 6 of them shared; 18 units of 1 × 52.49 µm | 128 units |
| B, M, VREF | 23.75, 11.25, 0.6108 V | \|B − B0\| ≤ 0.15 |
| box TC of the core, tt / ff / ss | 9.8 / 18.0 / 15.3 ppm/°C | 50 ppm/°C |
| box TC with the mirrors' drains, tt / ff / ss at 1.08 and 1.2 V | 24.8 and 17.0 / 37.0 and 27.1 / 10.4 and 7.0 ppm/°C | 50 ppm/°C |
| mirror atom | 3/10 µm held, drawn 4.24/14.14 µm, two a unit | |
| σ(VREF)/VREF at the drawn area: HBT, offset, mirrors, rppd, total | 0.508, 0.239, 0.105, 0.031, 0.571 % | 0.75 % |
| least headroom: gate drive; I1 and I2, I3, IBIAS copy; tail; first-stage drain | 208; 114, 83, 101; 199; 59 mV | 50 mV |
| supply current at 27 °C, tt; at 125 °C, ff, 1.2 and 1.32 V | 16.9 µA; 21.8 and 22.6 µA | 18.6 µA; 25 µA |
| noise at 125 °C, held atoms: core, amplifier, mirrors, sum | 26.7, 59.4, 43.8, 78.5 µV | 40, 45, 30, 70 µV |

The held atoms are those the sizing chose alone at k = 16. The mirrors, the load and the input pair are
sized and checked at those atoms, and then drawn with W and L each times the root of the area factor. The
σ figures count the drawn area (each MOS share over the root of 2). The headroom, noise and gate-current
figures are those of the held atoms, and the schematic gives the drawn ones (59.1 µV at ss and 125 °C in
the sign-off run against the sizing's 78.5 µV at tt). The amplifier's, the mirrors' and the summed noise
are flagged over their targets, and the amplifier's current at 27 °C, tt (6.30 µA) over its 4 to 6 µA.
The amplifier's load keeps the first stage's drains their headroom (design review, R17). The mirror atom
is the one of least noise that kept I3 saturated at every crossed corner at k = 16. At k = 25 its least
margin, 82.9 mV, is at mos ss with hbt wcs and res bcs, 125 °C and 1.08 V. The 1.5/10 µm atom before it
left I3 −19 mV there at k = 16. The offset reaches VREF with a gain of 5.53 in the solved core against
4.65 from the closed form B/(B/M + 3), because the offset moves the PTAT current and so VEB1; the budget
uses the solved gain. The tests hold the relations against the thesis's worked example
(section 5.6.1), the offset gain against a hand linearisation, the architecture's design point at k = 16,
and the core's VREF over temperature, its offset, VEB and mirror gains and its white noise at 125 °C
against an ngspice run of the same ideal core (`tests/test_size_spice.py`).

## Set-up

| command | what it does |
|---|---|
| `make` | installs the Python packages of `pyproject.toml` by pip, then places, netlists and tiles every cell into `build/`, netlists `bandgap`, the schematic of drawn cells, and runs `make rules` |
| `make test` | runs the tests with pytest on two workers (pytest-xdist; `TEST_WORKERS=N` for more); each test module stays on one worker, the benches' module and the renumbered copy's share one for the schematic's runs at tt, and the heaviest go first |
| `make characterise` | the full device characterisation into `build/devices/` and `designs/kit_facts.toml` |
| `make characterise-short` | one corner, one temperature and 100 samples into `build/devices-short/` |
| `make size` | the sizing into `designs/bandgap.sized.toml` and `doc/sizing.md`, running the device decks that `build/devices/` lacks |
| `make klvs` | the kit's KLayout LVS (`run_lvs.py`, deep mode) of every drawn cell and of the top cell, in `build/klvs/` |
| `make rules` | guard rings, end dummies and MOS centroids of every built array (the rings alone of the start-up and the filter), and LU.b and the wide-metal space of every built layout and of the top cell (the metal alone of the Miller capacitor), from its GDS |
| `make signoff` | `signoff run signoff/bandgap.toml` |
| `make crossings` | every bench of the reference at the crossed corners of `signoff/crossings.toml` into `doc/crossings.md`, on the extracted netlist now that the top cell is drawn (the committed table is the schematic's run of 2026-12-26); outside CI, about 20 minutes on 7 cores at k = 16, 190 minutes on 4 cores at k = 25 with three runs of each of three benches held to signoff's time-out (R54) |
| `make study` | the area sweep of the reference on its schematic into `doc/area_sweep.md` and `doc/area_sweep.png`, runs in `build/study/`; outside CI, about 45 minutes on 6 cores |
| `make netlist` | copies the netlists just built into `cells/`; CI never runs it. After `make size`, `make netlist` refreshes `cells/bandgap.spice` |

`.ci/run` on a clean clone with an empty HOME, on two cores of this machine (taskset -c 0,1, Intel Xeon at
2.0 GHz, 2026-12-27, commit 9f35f5d): 75.0 minutes, the tests 24.9 of them and the stages of `signoff run`
46.3 (drc 90 s, lvs and pex 117 s, spec 2,055 s, faults 516 s). That is over CI's 60 minutes on this
machine; CI's own machine passed commit cc1b71f in 1,145 s.

## What it needs

| tool | use |
|---|---|
| IHP SG13G2 under `$PDK_ROOT` (default `/opt/pdk`) | KLayout tech files, PCells, DRC rule values and ngspice models; nothing of the kit is copied here |
| `signoff` | the project's sign-off (`signoff help`): the kit's KLayout DRC deck, Magic and Netgen for LVS and extraction, ngspice for the benches, and the planted faults |
| ngspice 45, KLayout, GNU make, patch | benches, the kit's LVS deck, the flow, planting the faults |
| Python 3.11 with pip | `klayout`, `numpy`, `matplotlib` (the sweep's plot); `pytest`, `pytest-xdist` and `docutils` for the tests, all from PyPI |

The last line of `signoff run` is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failing item stands on `signoff/pending`.

## The specification

`signoff/bandgap.limits.toml` and `signoff/biasdist.limits.toml` are the locked specification, copied
unchanged from the project's lock. `signoff/bandgap.toml` includes the first and names what is built;
`signoff/crossings.toml` includes it too, with the reference's benches and the crossed corners.
`signoff/pending` lists every row, cell, fault and view not yet met or built, and `.ci/run` prints it.
The reference is drawn whole, as the top cell `bandgap`, and signoff runs its benches on the extracted
netlist; the bias distributor is not built yet, and its rows stay on that list.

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
wall (0.60 to 0.65 s), 112 MiB peak. `python -m aubry rules` on all eleven cells and the top cell as
`make rules` gives them (the start-up and the filter unmatched, the Miller capacitor passive, the top cell
for LU.b and metal alone), timed the same way (2026-12-27, idle): 7.80 s wall (7.27 to 9.02 s), 8.7 s of
CPU, 118 MiB peak; without the top cell, 5.42 s wall (4.83 to 5.74 s), 6.4 s of CPU, 107 MiB peak.

`python -m aubry crossings` on the figures of one `make crossings` run (1,037 figures), timed the same way
(2026-12-25, idle machine): 0.13 s wall (0.13 to 0.13 s), 0.13 s of CPU, 17 MiB peak. The run itself
took 17 min 50 s wall on 7 cores (122 min of CPU), as `time make crossings` gave it.

`python -m aubry loop` on the schematic at tt and 27 °C (the netlist edit and two ac runs of ngspice),
timed the same way (2026-12-25): 3.4 s wall (2.9 to 4.5 s), 4.2 s of CPU, 57.6 MiB peak (an ngspice
run).

`python -m aubry cell res_array` writing its SPICE, KLayout netlist and GDS, timed as a whole process over
5 runs after one warm-up (2026-12-25, while a sign-off run and the tests shared the machine): 1.02 s wall
(0.58 to 1.64 s), 0.58 s of CPU, 104 MiB peak. `python -m aubry rules` on hbt_array and res_array, with
LU.b and the wide-metal space, timed the same way on an idle machine (2026-12-27): 4.42 s wall (3.53 to
4.68 s), 5.3 s of CPU, 107 MiB peak.

`python -m aubry cell quad_pair` writing its SPICE, KLayout netlist and GDS, timed as a whole process over
5 runs after one warm-up on an idle machine (2026-12-25): 0.47 s wall (0.46 to 0.53 s), 0.47 s of CPU,
112 MiB peak. `python -m aubry rules` on hbt_array, res_array and the four quads, with gate tracing and
the centroid check, timed the same way: 0.42 s wall (0.40 to 0.43 s), 0.42 s of CPU, 87 MiB peak.
With LU.b and the wide-metal space, the same command on the same six layouts, timed the same way
(2026-12-27, idle machine): 4.86 s wall (3.21 to 5.28 s), 5.8 s of CPU, 107 MiB peak.

## Files

| path | contents |
|---|---|
| `aubry/` | `kit.py` (layers, rules and PCells from `$PDK_ROOT`), `place/` (placements; `quad.py` for every mirror quad and the second stage, `bias_string.py` on the `res_array` placer, `startup.py`, `filter.py`, `miller.py`, `bandgap.py`, the top cell's floorplan and the sizing's flat device list, and `route.py`, the top cell's wires and their resistance), `wiring.py` (the wiring command: the core loop's metal), `netlist.py`, `tile.py`, `dveb.py` (the dVEB slope), `bias.py` (the bias and startup commands: devices found by their nets in a copy of the netlist), `opcheck.py` (Q1's current, the mirrors' least margin and the settling time), `crossings.py` (the table of `make crossings`), `study/` (the area sweep of `make study` and its report), `vrefnoise.py` (the noise bench's groups), `loop.py` (the loop bench), `rules.py` (guard rings, dummies, MOS centroids, LU.b and wide-metal space; unmatched and passive cells), `devices/` (characterisation), `size/` (sizing), `klvs.py`, `cli.py` |
| `designs/` | design inputs (TOML); `kit_facts.toml`, generated by `make characterise`; `bandgap.sized.toml`, generated by `make size` |
| `cells/` | SPICE of every cell, generated by `make netlist` |
| `benches/` | ngspice decks: `dveb.sp`, `res.sp`, `op.sp`, `tc.sp`, `noise.sp`, `line.sp`, `psrr.sp`; `loop.sp`, `bias.sp` and `startup.sp` for the commands of the same names; `gate.sp` for the area sweep; `devices/` for the characterisation |
| `signoff/` | `bandgap.toml` (the arrays, their benches, the wiring bench and its rows, rebuilt views and faults), `reference.toml` (the cells, the reference's benches and own rows, included by both configurations), `crossings.toml` (the crossed corners), `study.toml` (the area sweep's gate bench), the locked limits, `pending` |
| `tests/` | pytest; `tests/faults/` with the patches and `damage_layout.py` of the faults (each begins 'deliberate test bug'); `tests/cases/` for inputs that the project writes, with `planted_rules.py` and `planted_measures.py`, which write the planted layouts of `make rules` at test time (no GDS is committed), `kit_deck.py`, which runs the kit's DRC deck on the breaking ones (outside CI), and `loop_tc.py`, the box TC with the core loop's metal added to the extracted netlist (outside CI); `tests/fixtures/` for files from elsewhere (none yet) |
| `doc/` | `design_review.rst` (the review table), `rules.md` (the measured layout rules and their planted cases), `sizing.md` (generated by `make size`), `crossings.md` (generated by `make crossings`), `area_sweep.md` and `area_sweep.png` (generated by `make study`), `out-of-reach/` (attempt records) |
