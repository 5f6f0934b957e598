# dveb_slope, attempt 2 of 3: branch current and Q1 size

Row: `bandgap:spec:dveb_slope`, figure `dveb.slope_err_pct`, limit 5 % (the specification's; it stays).

## What was run

1. `make characterise` (2026-12-25), deck `benches/devices/veb.sp`: pairs of diode-connected npn13G2
   units (Nx = 1), one at Ibr/k and one at Ibr/(8k), for k = 1, 9, 16 and 25 (m = 1, 3, 4 and 5) and a
   branch current Ibr of 0.5, 1, 2, 4 and 8 µA, `dc temp -40 125 5`, at hbt typ, bcs and wcs. The slope
   is the least-squares slope of dVEB over the sweep, as in `python -m aubry dveb`. A unit at Ibr/(8k)
   carries what each of 8k units in parallel carries, so the pair stands for the k:8k array without
   mismatch.
2. The same deck at tt with study copies of the kit's model library, outside the repository, each with
   one or more parameters of the npn13G2 card changed, to split the causes of the error.

## The figure

slope_err_pct at hbt typ; bcs and wcs differ from it by at most 0.04 percentage points
(`designs/kit_facts.toml`, `hbt.tt`, `hbt.ff` and `hbt.ss`).

| k | Ibr = 0.5 µA | 1 µA | 2 µA | 4 µA | 8 µA |
|---|---|---|---|---|---|
| 1 | 8.070 | 8.044 | 8.038 | 8.046 | 8.069 |
| 9 | 8.539 | 8.274 | 8.142 | 8.077 | 8.047 |
| 16 (drawn) | 8.948 | 8.480 | 8.245 | 8.127 | 8.070 |
| 25 | 9.475 | 8.743 | 8.377 | 8.193 | 8.102 |

The least error over the grid is 8.04 % (k = 1 at 1 to 4 µA). At the drawn k = 16 it is 8.07 % at 8 µA
and 8.245 % at the design's 2 µA, equal to the figure that signoff measures on the extracted array.

Study copies of the model, at tt:

| model | k = 1, 2 µA | k = 16, 2 µA | k = 25, 0.5 µA | n at 27 °C | dn/dT / n (ppm/K) |
|---|---|---|---|---|---|
| the kit's | 8.038 | 8.245 | 9.475 | 1.02351 | 173.1 |
| IBEN = 0 | 8.030 | 8.214 | 9.401 | 1.02342 | 172.5 |
| TNF = 0 | 2.919 | 3.123 | 4.331 | 1.02350 | 22.1 |
| TNF = 0, IBEN = 0 | 2.913 | 3.097 | 4.267 | 1.02341 | 21.6 |
| TNF = 0, IBEN = 0, IBEI = 0 | 2.902 | 3.085 | 4.255 | 1.02334 | 21.4 |
| TNF = 0, IBEN = 0, no self-heating | 2.908 | 3.114 | 4.286 | 1.02321 | 22.6 |
| TNF = 0, IBEN = 0, VER = 1e9 V | 1.845 | 2.036 | 3.200 | 1.01827 | 5.5 |
| the same and IBEI = 0 | 1.833 | 2.022 | 3.185 | 1.01820 | 5.3 |
| the same and gmin = 1e-18 S | 1.833 | 2.023 | 3.195 | | |

## Analysis

1. The error falls as the current density of the units rises and is flat above about 1 µA a unit. No
   branch current from 0.5 to 8 µA and no k from 1 to 25 brings it below 8.0 %.
2. TNF accounts for 5.1 percentage points at every size and current, as attempt 1 found.
3. The reverse Early voltage (VER = 5.3 V) accounts for about 1.1 points. In VBIC the base charge qb
   carries the emitter junction's depletion charge over VER, and that charge differs between the units
   because their VEB differ, so the collector currents are not in the ratio 8 that the junctions
   alone would give. With VER removed, n at 27 °C is 1.0183, the card's NF.
4. The non-ideal base currents (IBEN, IBEI), self-heating and ngspice's gmin move the figure by less
   than 0.1 point. The part that grows at low current density (1.3 points from k = 1 to k = 25 at
   0.5 µA, with VER removed) is not traced to a model term yet.
5. NF, TNF and VER are parameters of the kit's card, which neither layout nor bias can change. The
   limit is out of reach for npn13G2 at any size and current of the design space.

## Next attempt

3. Units of npn13G2L (NF = 1.004) or npn13G2V (NF = 1.016), with the array re-placed, in the area
   sweep (step 11 of the order of work). Both cards keep TNF = 1.5e-4/K and VER = 5.3 V. NF = 1.004 and
   TNF give 5.4 % by hand before VER adds its part, so this attempt is expected to stay above the limit
   as well.
