# dveb_slope, attempt 1 of 3: the drawn 1:8 array at the design point

Row: `bandgap:spec:dveb_slope`, figure `dveb.slope_err_pct`, limit 5 % (the specification's; it stays).

## What was run

1. `hbt_array` as drawn by `make layout`: k = 16 Q1 units and 128 Q2 units of npn13G2 (Nx = 1), 52
   dummies, a ptap guard ring; extracted by `signoff run signoff/bandgap.toml` (Magic, capacitance only).
2. `benches/dveb.sp` on the extracted netlist: 2 µA into Q1 and 2 µA into Q2 (0.125 µA and 0.0156 µA a
   unit), `dc temp -40 125 5`, and `python -m aubry dveb` for the least-squares slope of dVEB.
3. The same deck on the schematic at hbt typ with the kit's model, and once with a copy of the model
   whose `tnf` was set to 0 (a study copy outside the repository, to split the causes).

## The figure

| run | slope (µV/K) | slope_err_pct | dVEB at 27 °C (mV) | VEB1 at 27 °C (V) |
|---|---|---|---|---|
| `signoff run`, extracted, tt | 193.97 | 8.2449 | 55.04 | 0.6103 |
| `signoff run`, extracted, ff (hbt bcs) | 193.95 | 8.2372 | 55.04 | 0.6042 |
| `signoff run`, extracted, ss (hbt wcs) | 193.99 | 8.2574 | 55.05 | 0.6182 |
| schematic, hbt typ | 193.97 | 8.2449 | 55.04 | 0.6103 |
| schematic, hbt typ, `tnf` = 0 | 184.79 | 3.1231 | | |
| k/q ln 8 | 179.19 | 0 | 53.78 (k/q · 300.15 K · ln 8) | |

The extracted netlist holds only wiring capacitance, so its DC figures equal the schematic's at tt.

## Analysis

1. The model (VBIC, level 9) sets NF(T) = NF · (1 + TNF · (T − Tnom)) with NF = 1.018, TNF = 1.5e-4/K,
   Tnom = 27 °C. For units of one size dVEB = NF(T) · kT/q · ln 8, whose least-squares slope over
   −40…125 °C is its derivative at 42.5 °C: 179.19 · 1.018 · (1 + 1.5e-4 · (2 · 315.65 − 300.15)) =
   191.5 µV/K, 6.9 % high (`tests/test_dveb.py::test_the_models_nf_and_tnf_by_hand`).
2. The remaining 1.3 % grows with temperature: with `tnf` = 0, dVEB / (NF · kT/q · ln 8) is 1.0042 at
   −40 °C and 1.0092 at 125 °C. It is not yet traced to a model term.
3. The ratio of current densities and the units' emitter size cancel in dVEB; NF and TNF do not. No
   layout of npn13G2 units and no bias within the model's range moves NF or TNF, so 6.9 % is a floor of
   this model, above the 5 % limit. The sizing uses the simulated slope (Aubry: architecture, section 2).
4. The three corners agree within 0.02 percentage points: cornerHBT.lib scales IS, IBEI, the junction
   capacitances, the series resistances and TF, not NF or TNF.

## Next attempts

2. The slope over branch current (0.5–8 µA) and over k (m = 3, 4, 5), from the characterisation (step 2
   of the order of work): the residual of item 2 may depend on the current density.
3. Units of npn13G2L or npn13G2V, if their models' NF and TNF differ, with the array re-placed.
