Design review
=============

The plan of Aubry had one review round (Aubry: design review of the plan, one round, 2026-12-25), whose
findings are R1 to R13. Findings R14 to R17 came out of the sizing (``make size``), R18 to R20 out of
the first simulations of the whole reference on its schematic (``signoff run signoff/bandgap.toml``),
R21 and R22 out of its noise and loop benches, R23 to R25 out of ``res_array`` and its layout rule, R26 out of a
clean-clone CI run, R27 to R30 out of the mirror quads, R31 and R32 out of the LU.b measure, and R33 to
R38 out of the crossings study (``make crossings``, ``doc/crossings.md``) and the plan review's L4, R39
out of the psrr bench, R40 and R41 out of the second stage, bias string and start-up cells, and R42 to R47
out of the filter, the Miller capacitor and the schematic of drawn cells, and R48 to R54 out of the area
sweep (``make study``, ``doc/area_sweep.md``) and the move of the design to its kept point, R55 out of a
clean-clone CI run, R56 out of the drawn top cell, R57 out of a reading of the documents against
the requirements, and R58 out of a report of the kit's M1.e rule on the drawn arrays. L1 to L5 are findings of the review of the plan for the
drawn reference (Aubry: review of the plan for the drawn reference, one reviewer, 2026-12-25), and S1 to
S5 of the review of the area sweep and the fallback extractor (Aubry: architecture, the area sweep and
the fallback extractor, 2026-12-26). Each is a row below, with the case
that fails, its severity, the fix taken, and the test or run that covers it now. A test is named by its path and test name, a run by its make
target or its signoff item. Where nothing covers a finding yet, the row says so and names the step of the
order of work (Aubry: architecture, section 10) that will cover it.

The severities are these.

spec
   A row of the specification cannot be met, or cannot be measured, without the fix.
check
   A check passes a design that it must fail: a planted fault is not caught, or a regression is hidden.
cost
   Time, work or a release is lost. No figure is wrong.

.. list-table:: Findings
   :header-rows: 1
   :widths: 5 27 7 27 34

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - σ(VREF)/VREF over 1 % at k = 9. At tt and 27 °C, 40 samples of HBT mismatch alone give
       0.79 to 0.82 %, and with σ(VOS) = 1 mV the total is 1.10 %.
     - spec
     - k = 16 by default (HBT share 0.58 %), σ(VOS) at most 0.5 mV, and a design target of 0.75 %. The
       area sweep then took k = 25 (HBT share 0.51 %, R48 to R53).
     - ``designs/hbt_array.toml`` draws m = 5 (k = 25), held by
       ``tests/test_place.py::test_default_is_the_designs_array``. The HBT Monte Carlo of
       ``make characterise`` (``benches/devices/hbt_mismatch.sp``, 400 samples): σ(VEB) 2.68 mV for one
       unit and 0.92 mV for 8 in parallel, checked by
       ``tests/test_devices_hbt.py::test_hbt_spread_against_the_hand_calculation`` and
       ``tests/test_devices_facts.py::test_hbt_spread_of_eight_units_is_one_over_root_eight``; σ(ΔVGS)
       of MOS pairs from AVT and Abeta by
       ``tests/test_devices_pelgrom.py::test_direct_pairs_in_saturation_agree_with_the_fit``. The σ budget
       of ``make size`` (``designs/bandgap.sized.toml``, [sigma]): HBT 0.622 %, offset 0.332 %, mirrors
       0.156 %, rppd 0.038 %, total 0.723 % against 0.75 %, held by
       ``tests/test_size_kit.py::test_the_record_holds_its_bounds`` and
       ``tests/test_size_kit.py::test_the_sigma_budget_adds_up``. The item sigma_vref/schematic of
       ``signoff run``: 0.829 % over 40 samples at tt, against 1 % (the stretch row's 0.5 % is missed).
       Not covered yet: the budget against a 40-seed Monte Carlo of the HBTs alone (step 10) and the row
       after extraction (step 8).
   * - R2
     - Whole rppd units quantise B. At k = 9 (B0 = 22.8) with R1 as two parallel units only B = 22 or
       24 exist, which give 48.5 and 74.8 ppm/°C with an ideal loop.
     - spec
     - R1 as p parallel strings of n1 series units under one strap; the sizing searches
       (n1, p, n2, n4) for \|B − B0\| ≤ 0.15 and prints the TC cost of the rounding.
     - The unit search of ``make size``: at k = 16 and 2.5 µA, R1 is 3 strings of 4 units and R2 = R3
       31 units (5 shared), B = 23.25 against B0 = 23.239, and the rounding moves the core's box TC at tt
       from 7.09 to 6.75 ppm/°C (``designs/bandgap.sized.toml``, [resistors]). Held by
       ``tests/test_size_units.py::test_the_search_meets_the_bound_and_sets_r1``,
       ``tests/test_size_units.py::test_too_few_units_allowed_fails_with_a_clear_message`` and
       ``tests/test_size_units.py::test_b_just_past_the_bound_fails``. The netlist of ``bandgap`` draws
       these units one instance each (``tests/test_netlist_bandgap.py::test_r1_strings_share_one_strap``,
       ``tests/test_netlist_bandgap.py::test_r2_and_r3_share_their_vref_side_units``), and the item
       tc/schematic of ``signoff run`` gives 23.6, 35.3 and 10.4 ppm/°C at tt, ff and ss against 50 (row
       R20 for the gap to the sizing). ``res_array`` draws the same strings
       (``tests/test_res_array.py::test_the_strings_are_the_references``), and its extracted B is 23.253 to
       23.254 at tt, ff and ss (row b_units of ``signoff run``, 23.089 to 23.389).
   * - R3
     - The start-up figure passes a reference that never started. Without the start-up device at ss,
       −40 °C, VREF stays near 0 V or in the false state (V(A) ≈ 0.35 V) and is settled within 20 µs.
     - check
     - ``startup`` prints t_settle_us only when the final VREF lies in 0.55…0.65 V and Q1 carries at
       least half its sized current; otherwise it prints the run's length, 300 µs (1000 µs until R55).
     - ``benches/startup.sp`` with ``python -m aubry startup``: the item startup/schematic of ``signoff
       run`` gives 45.9 to 68.5 µs over tt, ff, ss and −40, 27, 125 °C. The arithmetic is held by
       ``tests/test_opcheck.py::test_settling_counts_only_a_started_reference`` (each bound from both
       sides), by ``tests/test_bandgap_benches.py::test_settling_of_a_known_curve`` (an RC stand-in, 51.5 µs
       by hand) and by ``tests/test_bandgap_benches.py::test_a_reference_that_never_started_gives_the_run_length``
       (a stand-in held at 0.21 V, and one whose Q1 starves). Not covered: the start-up fault. Since R18
       the amplifier draws its bias from VDD and pulls G down at power-up, so the reference starts
       without its kick (45.9 to 66.9 µs at the nine points with self-heating on at k = 16, hand runs of
       the patched netlist through ``python -m aubry startup``, 2026-12-25; 45.9 to 66.1 µs at k = 25 and
       area factor 2, ``signoff sim`` of the startup bench on a patched copy of the cells, 2026-12-26), and the false
       state was not found (an operating point from V(A) = 0.35 V lands on the right one at tt, 27 °C and
       ss, −40 °C). ``tests/faults/startup_removed.patch`` is not a [[fault]] therefore, and
       ``tests/test_faults.py::test_startup_removed_fails_startup_at_ss_cold`` is a listed miss.
   * - R4
     - No noise budget. With 2 µA branches at 125 °C the core gives 50 µV, and a 10/10 µm input pair at
       1 µA a side adds 73 µV; with the mirrors the sum is 93 to 107 µV against 80 µV.
     - spec
     - A budget at 125 °C by source (core 40, amplifier 45, mirrors 30, sum 70 µV) and a loop
       unity-gain frequency of 8 to 15 kHz.
     - The noise estimate of ``make size`` at 125 °C with 2.5 µA branches: core 26.7, amplifier 59.3,
       mirrors 40.0, sum 76.4 µV (``designs/bandgap.sized.toml``, [noise]); the amplifier, the mirrors
       and the sum are over their targets and flagged (the amplifier's load is shorter since R17). The input pair's area and gm/ID are chosen against the amplifier's
       share, with ``tests/test_devices_noise.py::test_integrated_noise_against_a_trapezoid`` under the
       fit; the core's white noise at 125 °C agrees with ngspice's ``.noise`` of the ideal core to
       0.004 %, ``tests/test_size_spice.py::test_core_white_noise``. The noise bench
       (``benches/noise.sp`` with ``python -m aubry noise``, groups by the nets of each device) on the
       schematic at 125 °C: core 18.6 to 18.8, amplifier 48.4 to 53.7, mirrors 47.5 to 50.1 µV over ff, tt
       and ss, 70.3 to 75.9 µV in all, against 80 µV (rows noise_core, noise_amplifier, noise_mirrors and
       noise of ``signoff run``). The amplifier's and the mirrors' targets are still missed. The groups add
       to ngspice's total, ``tests/test_vrefnoise.py::test_the_groups_of_the_schematic_add_to_ngspices_total``.
       Not covered yet: after extraction (step 8).
   * - R5
     - The distributor's device tables have no VSB axis. An sg13_lv nmos of 40/1.25 µm gives 5.75 µA at
       VBS = 0 and 4.49 µA at −0.08 V, so the predicted output resistance misses by 10 %.
     - spec
     - sg13_lv tables over VSB from 0 to 0.3 V.
     - The tables of ``make characterise`` (``benches/devices/mos_table.sp``, VSB 0 to 0.3 V by 50 mV).
       A 40/1.25 µm nmos at VGS = 0.2 V and VDS = 0.5 V keeps 0.780 of its current at VSB = 80 mV in the
       table and in a direct operating point:
       ``tests/test_devices_tables.py::test_vsb_of_80_mv_against_a_40_by_1_25_device``. Not covered
       yet: the inner-node check of the distributor (step 13).
   * - R6
     - The plan's design point was for k = 1. At k = 9 VEB1 falls by 58 mV, B0 = 22.7, and with M = 9
       VREF is 0.566 V.
     - spec
     - The design point restated at k = 16 (B0 ≈ 23.75, M ≈ 10.75, VREF ≈ 0.601 V).
     - VEB1(27 °C) = 0.61 V at 0.125 µA a Q1 unit, on the drawn array:
       ``tests/test_dveb_deck.py::test_veb1_at_27c``; and from the unit table of ``make characterise``
       (0.6103 V at tt, 0.6042 V at ff, 0.6182 V at ss):
       ``tests/test_devices_hbt.py::test_veb1_at_the_design_point``. The sizing reproduces the point
       (B0 23.6, M 10.69, VREF 0.6007 V at a null temperature of 33 °C and 2 µA):
       ``tests/test_size_kit.py::test_the_architectures_design_point_at_k_16``; its own pick balances
       the ends of the range at 25.7 °C instead, ``tests/test_size_kit.py::test_the_balanced_pick_near_the_architectures_point``.
       On the whole reference's schematic (items vref/schematic and q1_current/schematic of ``signoff
       run``): VREF 0.6171 V at tt and 27 °C against the sized 0.6174 V, and Q1's current within 0.99 to
       1.00 of its sized value at every corner and temperature;
       ``tests/test_bandgap_benches.py::test_op_matches_the_sized_point``.
   * - R7
     - A single NMOS-input stage cannot pull the PMOS mirror gates low enough. At ss (hbt wcs) and
       −40 °C its output stays above about 0.53 V, while the gate must reach 0.495 V at 1.2 V and
       0.375 V at 1.08 V.
     - spec
     - A headroom line VDD − VSG,max − Vout,min ≥ 50 mV at 1.08 and 1.2 V; a two-stage amplifier whose
       second stage is an NMOS common source.
     - The headroom lines of ``make size`` at tt, ff, ss, −40, 27, 125 °C and 1.08, 1.2 V: gate drive
       82 mV (ss, 125 °C, 1.08 V), mirror 136 mV, tail 199 mV, against 50 mV, held by
       ``tests/test_size_kit.py::test_the_record_holds_its_bounds`` and
       ``tests/test_size_mos.py::test_a_headroom_margin_just_short_fails``. The second stage is taken as a
       pmos common source with the nmos pull-down as its load (row R15). The item headroom/schematic of
       ``signoff run`` (V(G) less the pull-down's VDSAT from the model, which lies above the sizing's
       knee): 58.4 mV at ss, 125 °C and 1.08 V, against 50 mV. Not covered yet: the row after
       extraction (step 8).
   * - R8
     - Two steps of the order of work held the router, DRC and LVS, eight benches at nine points,
       40 samples and four faults, far over three hours.
     - cost
     - The order of work split into 14 steps.
     - No test is needed: the plan holds the split.
   * - R9
     - ``loop`` cannot place its probe after extraction. The amplifier's output is no port, and a probe
       drawn into the schematic is an ideal element that LVS refuses, so pm could never be met.
     - spec
     - ``loop`` is a command bench that inserts a Tian probe at the output device's drain in a copy of
       the extracted netlist, with the device found by its nets.
     - ``python -m aubry loop`` (``aubry/loop.py``, ``benches/loop.sp``): it finds the pmos with drain G,
       gate C and source and bulk on VDD, moves every gate on G to a new net and joins the two with the
       probe, so that the drive side keeps the output device, its pull-down and the Miller capacitor.
       A break at the drain alone leaves the capacitor's path from C to G closed, and the probe then
       reads a right-half-plane pole. The item pm/schematic gives 69.3 to 74.2° (ff, −40 °C the least).
       Held by ``tests/test_loop.py::test_finds_the_output_device_after_extraction``,
       ``tests/test_loop.py::test_a_missing_output_device_fails``,
       ``tests/test_loop.py::test_an_output_device_in_two_halves_takes_the_probe_after_both`` (R45),
       ``tests/test_loop.py::test_the_probe_reads_a_known_loop`` (two poles, against a hand calculation)
       and ``tests/test_loop.py::test_command_against_a_probe_in_the_schematic`` (a probe written by hand,
       T and its margin worked out by ngspice, within 2°). Not covered yet: after extraction (step 8).
   * - R10
     - The ratchet was not enforced. A met row could be pasted back into ``signoff/pending`` after a
       regression, and the run would end OPEN.
     - check
     - A row is dropped from the locked list too at the review after it is first met, and the lock
       check of ``signoff run`` refuses its return.
     - The signoff item bandgap:lock:pending (the pending rows against the locked list) in every run of
       ``.ci/run``, and ``signoff lock``.
   * - R11
     - dveb_slope could never stand at a release. The slope is 8.3 % above k/q ln 8 at every HBT
       corner, and only a row marked out of reach may stand.
     - cost
     - Three attempt records in ``doc/out-of-reach/``; then out_of_reach is added to the locked row.
       The 5 % limit stays.
     - Attempts 1 and 2 of 3: ``doc/out-of-reach/dveb_slope-1.md`` and
       ``doc/out-of-reach/dveb_slope-2.md`` (branch current 0.5 to 8 µA and k = 1 to 25 in
       ``make characterise``, none below 8.0 %), with the signoff item bandgap:spec:dveb_slope. Not
       covered yet: attempt 3 (step 11).
   * - R12
     - Magic gives no wire resistance in cells without MOS or on npn wiring, so the extracted netlist
       looks better than the drawing.
     - check
     - The extraction report says "C only" there, or uses the klayout.db resistance and names it.
     - ``hbt_array`` is extracted with capacitance only (signoff item bandgap:pex:hbt_array, whose note
       says so). Not covered yet: the "C only" report of ``aubry.extract`` (step 14).
   * - R13
     - A ring-spacing cut can pass DRC. A ring moved onto the HBT's own ring merges with it, and the kit
       has no P+ ring-to-TRANS rule.
     - check
     - The fault leaves an Activ gap between 0 and Act.b (0.21 µm).
     - ``tests/faults/ring_spacing.patch``, the [[fault]] of ``signoff/bandgap.toml``, caught by the
       signoff item drc:hbt_array/Act.b (bandgap:faults:ring_spacing); and
       ``tests/test_faults.py::test_ring_spacing_cuts_the_gap_below_act_b_without_a_merge``.
   * - R14
     - The closed-form offset gain B/(B/M + 3) understates the offset's reach. An offset moves the PTAT
       current and so VEB1 (by rd/R1 = 1/ln N of the offset); the solved core at k = 16 and 2.5 µA gives
       5.48 against 4.59. A budget on the closed forms admits the plan's 0.5 mV of offset within 0.75 %,
       and the solved gains then give 0.78 %.
     - spec
     - The sizing solves the core for each gain and budgets σ(VREF) with the solved gains; the input
       pair gets what the HBTs, mirrors and resistors leave (0.436 mV).
     - ``tests/test_size_core.py::test_offset_gain_against_a_hand_linearisation`` (a hand linearisation of
       the core, within 0.2 %) and the ngspice run of the ideal core in ``tests/test_size_spice.py``.
   * - R15
     - An nmos common-source second stage cannot take the first stage's output. The nmos pair's mirror
       load leaves its output about VSG below VDD, so an nmos gate there needs a level shift, and its
       pull-up must be a current source that does not follow the loop, or the stage has no gain.
     - spec
     - The second stage is a pmos common source (gate at the first stage's output, at the load's
       current density, so no systematic offset) with an nmos pull-down biased with the tail, which
       pulls the mirror gates down to its knee. The bias copy that feeds the tail and the pull-down
       comes from the mirror gates, which makes an inner positive path as strong as the pmos's gm.
     - The gate-drive line of ``make size`` (row R7). Not covered yet: the loop bench with the inner
       path (step 4, second half).
   * - R16
     - The mirrors' noise stays over its 30 µV target at 125 °C. Their gm/ID is at its least at
       L = 10 µm, the longest length the tables hold, and a wider atom raises gm/ID faster than it adds
       area: 40.0 µV with 1.5/10 µm atoms at 2.5 µA, and 43.9 µV with the 3/10 µm atoms that the
       mirrors' saturation asks (R33).
     - cost
     - None in the sizing: the flag is printed. Branch current (2.5 µA in place of 2 µA) took the sum
       below 70 µV before R17 shortened the load; 2.75 and 3 µA leave the mirrors at 37.2 and 36.8 µV,
       so current alone does not meet the target.
     - The flag of ``make size`` (``designs/bandgap.sized.toml``, [flags]). Not covered yet: the noise
       bench (step 4, second half).
   * - R17
     - The first stage's drain headroom was not checked. With the mirror atom (1.5/10 µm) as its load,
       the load's VSG put D1 near VDD − 0.8 V, below what the pair needs above its source, and the
       whole reference's operating point latched with the pair in triode.
     - spec
     - A drain line: the pair's drains must stay a knee above its source at every corner, temperature
       and supply; the sizing picks for each pair the load length (2, 5 or 10 µm) with the least offset
       that leaves 50 mV there. The load is now 10/5 µm.
     - The drain line of ``make size``: 51.1 mV at ss, −40 °C and 1.08 V (``designs/bandgap.sized.toml``,
       [headroom.drain]); the op items of ``signoff run`` at all 18 points of the headroom row.
   * - R18
     - The loop has an inner positive path (row R15) that the Miller capacitor must hold. In transient
       decks written by hand (a 50 mV step on VDD at tt, ff and ss), 1.35 and 2.4 pF oscillate, 5.4 pF
       rings near 700 kHz, 15 pF rings for about 15 µs at ss and ff at −40 °C, and 25 pF still rings at
       ss at −40 °C; with NB held by an ideal source the loop is stable.
     - spec
     - The tail and the pull-down take their bias from VDD, through 49 rppd units into the diode NS,
       so that no path from G returns to G outside the main loop; the bias copy on G is gone. The loop
       bench at tt, 27 °C read 19.8° with the old bias and 49.2° with the pull-down alone on NS, but
       the tail on G then left a systematic offset that moved with temperature (62 ppm/°C at ff). The
       second stage carries twice the diode's current (a 20/5 µm pmos and two pull-down atoms), which
       moves its pole and the Miller capacitor's right-half-plane zero up. The capacitor stays at four
       50/50 µm cap_cmim units (15 pF). Six and eight units raised the least margin by 2 and 3° only and
       raised the noise (R21); a nulling resistor in series with the capacitor left ngspice without an
       operating point. The sizing still takes the tail's current as the branch current in its tail
       headroom line, where it is now twice the diode's.
     - The item pm/schematic of ``signoff run``: 69.3 to 74.2° at tt, ff and ss and −40, 27, 125 °C,
       against 45°, with VREF's filter (R22) in place; the item startup/schematic (R3).
   * - R19
     - ngspice could not find the whole reference's operating point. With the kit's self-heating HBTs the
       op failed with a NaN in VBIC's temperature limiting at tt and 27 °C from zero and from most
       guesses, and the op at −40 °C failed from every guess tried; a ramp of VDD in DC stops at 0.72 V,
       where the start-up takes over.
     - spec
     - op, tc, line and bias start near 27 °C and reach −40 and 125 °C in 1 °C steps. With the Miller
       capacitor's top plate (and the kit's 55 mΩ in series with it) on C, the op at −40 °C failed from
       every guess; with the top plate on G it converges directly at every corner, temperature and
       supply, which the noise, loop and psrr benches need. The netlists first wrote selft=0 on every
       npn13G2; since L2 they keep self-heating on. ngspice still prints the NaN note of VBIC's
       temperature limiting while it iterates, and a plain op now reaches the point at tt, 27 and −40 °C
       (0.61898 and 0.61845 V, a hand deck of 2026-12-25).
     - ``tests/test_bandgap_benches.py::test_tc_ends_agree_with_op``; every op and tc item of ``signoff
       run``.
   * - R20
     - The schematic's TC is three to five times the sizing's. At tt the sizing gives 6.75 ppm/°C and
       the schematic 23.6 ppm/°C, with VREF at 125 °C 1.9 mV under the sized value (0.6149 against
       0.6168 V); ff 35.3 against 14.0, ss 10.4 against 19.4.
     - cost
     - The sizing models the mirrors' unequal drain voltages: I2 and I3 carry what the mirror atom carries
       at B and at VREF with its gate set by I1 at A, from the sg13_lv tables at −40, 27 and 125 °C. With
       the 3/10 µm atom of R33 it gives 20.9 / 13.0, 32.7 / 22.3 and 7.7 / 10.5 ppm/°C at tt, ff and ss
       and 1.08 / 1.2 V, against 17.9 / 10.0, 31.3 / 20.6 and 9.4 / 14.8 on the schematic; the ideal
       mirrors gave 6.7, 14.0 and 19.4. The amplifier's systematic offset is still taken as zero.
     - ``tests/test_size_kit.py::test_the_mirror_tc_against_the_schematic`` (tt, 1.2 V, the ratio held
       within 0.6 to 1.5) and
       ``tests/test_size_kit.py::test_mirror_errors_vanish_with_equal_drains_and_follow_the_drain``; the
       items tc/schematic and tc_supply/schematic of ``signoff run``.
   * - R21
     - The plan's unity-gain window of 8 to 15 kHz is out of reach. The loop crosses unity at 55.5 to
       144.4 kHz with 15 pF; a crossing near 10 kHz would need 85 to 220 pF of Miller capacitance, 60000
       to 150000 µm² of MIM. With the pull-down alone on NS, 22.5 and 30 pF even raised the noise at ss and
       125 °C from 124.8 to 130.6 and 135.9 µV; with the present bias one and eight units give 123.5 and
       111.8 µV against 118.8 µV for four.
     - cost
     - The band above the loop is cut at the output instead (R22). The window stays as the stretch row
       ugf, printed and missed.
     - The item ugf/schematic of ``signoff run`` (stretch), and the hand runs named in the case.
   * - R22
     - The noise limit was missed on the schematic. Without a filter at 125 °C the bench gave 105.9 (ff),
       112.7 (tt) and 118.8 µV (ss) against 80 µV, while the sizing's estimate at tt is 76.4 µV. The floor
       above 10 kHz was near 400 nV/√Hz at ss, most of it the amplifier's white noise.
     - spec
     - VREF gets a filter of 72 pmos atoms of 20/20 µm with their gates on VREF and their n-well and
       diffusions on VSS (1.4 to 1.9 pF an atom, about 120 pF), which with VREF's source resistance near
       130 kΩ puts a pole near 10 kHz. The start-up grows with it (48, 64, 80 atoms: 49, 62, 75 µs at
       ss, 125 °C, against 81.4, 77.4, 74.6 µV). Upside down, with the well on VREF, an atom gives 4.6 pF
       but leaks 10 nA into VSS at ff, 125 °C. The sizing's noise model still lacks the filter and is
       1.5 times low without it. A 20/10 or 4 × 10/5 µm load cut the amplifier's flicker further but
       shifted VREF by 9 to 24 mV and is not taken.
     - The items noise/schematic (50.8 to 75.9 µV, ss and 125 °C the worst) and startup/schematic of
       ``signoff run``, and ``tests/test_bandgap_benches.py::test_the_filter_leaves_vref_alone`` (the
       filter's gate current moves VREF by less than 0.5 mV at tt and 125 °C).
   * - R23
     - The kit's DRC deck has no rule that an array's guard ring be closed or that a matched row end in a
       dummy. ``res_array`` with its ring taken out, and with the left end dummy of its lower row taken
       out, is clean in ``run_drc.py`` (two runs outside CI, 2026-12-25).
     - check
     - ``make rules`` (``python -m aubry rules``) reads each array's GDS: a ptap polygon with a hole that
       holds every unit, and at both ends of every row a unit whose Metal1 is all on the ring's net. It
       names the cell and the place, and ``make`` and CI run it.
     - ``tests/test_rules.py::test_a_ring_open_by_one_grid_step_fails_at_the_gap``,
       ``tests/test_rules.py::test_a_row_without_its_right_end_dummy_fails_named``,
       ``tests/test_rules.py::test_either_end_of_either_row`` and
       ``tests/test_rules.py::test_the_built_arrays_pass``; the faults guard_ring_removed and
       end_dummy_removed of ``signoff run`` (both caught). Not covered yet: the mirror quads (not drawn).
   * - R24
     - The strap that joins the R1 strings at E can be left out of the drawing while every simulation
       passes: both netlists are written from the placement's device list, never from its geometry.
     - check
     - The fault r1_strap_open (``tests/faults/r1_strap_open.patch``) leaves the strap out of the drawing
       only; lvs of ``res_array`` must fail.
     - The fault r1_strap_open of ``signoff run``, caught by lvs:res_array;
       ``tests/test_res_array.py::test_the_strap_patch_opens_only_the_drawing``. Not covered yet: its tc
       half, which needs the reference drawn on ``res_array`` (step 7).
   * - R25
     - The first arrangement matched poorly. Odd units went to the row with fewest, so R2 took 11 and 10
       units and R3 10 and 11, and their centroids sat 1.81 µm either side of the centre across the rows:
       a gradient across the rows moved R2 against R3. Each string was spread on its own, so the three R1
       strings stood side by side in two clumps of three.
     - spec
     - A string as long as the one before it takes the same rows (R2 and R3 both 11 and 10, centroids
       −1.79 µm alike), and each resistor is spread along the row as a whole, its strings in turn. The
       shared units and R4 stay 7.54 and 2.51 µm off the centre across the rows, which their odd counts
       leave.
     - ``tests/test_res_array.py::test_a_string_as_long_as_the_last_takes_its_shares``,
       ``tests/test_res_array.py::test_interleave_spreads_a_group_and_takes_its_strings_in_turn`` and
       ``tests/test_res_array.py::test_every_string_is_spread_over_both_rows_and_the_row``.
   * - R26
     - Two builds that load the kit's PCell library at once break each other. The library's loader writes
       preprocessed modules under fixed names in the temp folder and removes them after use. With the
       faults r1_strap_open and ring_spacing both running ``make layout`` in parallel, one build stopped
       with "No such file or directory: '/tmp/bondpad_code_pre.py'", and the fault counted as an error.
       Of eight loads at once sharing one temp folder, three failed.
     - cost
     - ``aubry.kit`` gives each load of the library a temp folder of its own and removes it afterwards. The
       kit is not edited.
     - ``tests/test_kit.py::test_loads_at_once_do_not_break_each_other`` (eight loads at once, one shared
       temp folder; 24 of 24 passed in three hand rounds after the fix), and the faults of ``signoff run``.
   * - R27
     - The sizing underestimates the spread of a narrow atom. 40 copies of ``quad_mirror`` with the kit's
       mismatch models (seed 1501, equal drain voltages) give σ(Ik/I1) of 0.347, 0.375 and 0.343 % against
       0.276 % from the sizing's Pelgrom figure, and 400 copies at two seeds 0.358 to 0.377 %. The kit draws
       each device's width with σ = 4 nm and its length with σ = 2 nm whatever its area. On the square
       devices of the Pelgrom fit these terms scale as 1/√(WL) and sit inside Abeta, but for a 1.5/10 µm
       atom the width term alone is 0.27 % a device, twice the fit's β term.
     - spec
     - None in the sizing. With the kit's terms in place of the fitted β term the 1.5/10 µm unit gave
       0.37 %, still under the 0.75 % total. Since R33 the atom is 3/10 µm, whose width term is 0.13 %,
       and 40 copies give 0.274, 0.281 and 0.260 % against 0.263 %. The width and length terms still
       belong in the sizing's pair spread for narrow atoms (step 10, with the σ samples after extraction).
     - ``tests/test_quad.py::test_mirror_spread_against_the_sizings_pelgrom_figure`` (the ratio held within
       0.7 to 1.4) and ``tests/test_quad.py::test_mirror_spread_within_a_tenth_of_the_sizing``, a listed
       miss until the atom grew.
   * - R28
     - A rule on Metal1 alone passes a MOS end atom that is no dummy. The kit's MOS PCell draws no gate
       contact, so its only Metal1 are source and drain. An end atom with both on the rail and its gate on
       a live gate, or floating, passed the guard-and-dummies rule.
     - check
     - ``aubry.rules`` traces each MOS unit's gate from its GatPoly through Cont to Metal1 and asks it to be
       on the ring's net too. GatPoly under a resistor marker is left out, since an rppd body traced that
       way would join both heads, and Activ is never traced, since it would join source and drain. Units
       in NWell need an ntap ring in their own NWell.
     - ``tests/test_rules.py::test_a_dummy_whose_gate_is_not_on_the_ring_fails`` (16 cases),
       ``tests/test_rules.py::test_a_dummy_with_its_drain_off_the_ring_fails``,
       ``tests/test_rules.py::test_a_pmos_array_in_a_ptap_ring_without_a_well_ring_fails`` and
       ``tests/test_rules.py::test_a_resistor_strapped_by_one_head_is_no_dummy``; the fault
       quad_end_dummy_removed of ``signoff run``. Listed miss:
       ``tests/test_rules.py::test_a_mos_unit_without_gatpoly_is_no_dummy``. With the kit's PCell library
       loaded in the same process, KLayout rebuilds a PCell unit when it reads the GDS, so a unit stripped
       of its GatPoly in the file reads whole. ``make rules`` loads no library and finds it.
   * - R29
     - The load has one 10/5 µm atom a side, and one atom a side has no common centroid.
     - cost
     - ``quad_load`` draws each atom as two halves of 5/5 µm side by side (ABBA), with the sized W and L in
       total. The reference's netlist still writes one atom a side. When the reference is wired from its
       cells (step 6), its schematic must take the halves.
     - ``tests/test_quad.py::test_the_load_is_the_references_width_in_halves``. Not covered yet: the whole
       reference's LVS (step 6).
   * - R30
     - The PMOS atoms' own pSD shapes stand under pSD.b apart. With a 0.6 µm Activ gap the kit's pmos
       PCell leaves 0.24 µm between the pSD of two atoms, and the kit's DRC deck found pSD.b in the first
       drawing of ``quad_mirror`` and ``quad_load``.
     - cost
     - One pSD shape over each PMOS row.
     - The items drc:quad_mirror and drc:quad_load of ``signoff run``.
   * - R31
     - The kit's npn13G2 draws a pSD Activ ring round each unit with no contact. Counted as a tie, as the
       kit's deck counts it, it puts every N+ of ``hbt_array`` 2.1 µm from a tie. Counted as what it is,
       a p+ ring that drains no current to VSS, it leaves the guard ring as the array's only tie, and the
       collectors of 64 inner units lie beyond LU.b (20 µm), the farthest at 49.285 µm.
     - spec
     - Each unit's ring is contacted on all four sides, strapped on Metal1, taken to its row's emitter rail
       (VSS) by two Via1 a side and marked as the kit's ptap1, so that KLayout LVS gives it a ptap1
       device. ``make rules`` counts a tie only where pSD Activ outside NWell carries a contact.
       ``hbt_array`` then measures 2.100 µm.
     - ``tests/test_measures.py::test_lu_b_on_hbt_array_against_the_hand_value`` and
       ``tests/test_measures.py::test_hbt_array_without_its_unit_ties_fails_at_the_hand_value``; the fault
       hbt_unit_ties_removed, and the items drc, lvs and pex of hbt_array, of ``signoff run``; ``make klvs``.
   * - R32
     - The kit's LU.b deck passes N+ that lies beyond 20 µm of a tie in three ways: a shape with any part
       within reach passes whole (a 30 µm strip with one end 1 µm from a tie), an uncontacted pSD Activ
       counts as a tie, and its tie is grown by octagons, which reach 20.2 µm at 53° (an N+ box 20.1 µm off
       passes).
     - check
     - None in the kit's deck, which is not the project's. ``make rules`` measures the distance of every
       point of the N+ to the nearest contacted tie, Euclidean, with a bound of 0.25 nm.
     - ``tests/test_measures.py::test_lu_b_cases`` (the cases lu_long_strip, lu_uncontacted and
       lu_diagonal); the kit deck's verdicts are in the rules reference (doc/rules.md), from one run of
       ``tests/cases/kit_deck.py``.
   * - R33
     - I3 leaves saturation at the hot end of the lower supply. On the schematic at mos ff with bcs
       passives and 1.08 V, I3's drain at VREF left it 0.473 V against a VDSAT of 0.475 V at 125 °C, I3/I1
       fell to 0.981 and the box TC was 94.2 ppm/°C; the plan review (L4) found mos fs with bcs passives
       worse (I3 −9.6 mV, gate reach 25.5 mV, 99.1 ppm/°C), and I1 and I2 at 55 mV at −40 °C with hbt wcs
       and res bcs. The sizing's mirror line took I1's drain at A alone, at tt, ff and ss.
     - spec
     - The sizing holds every mirror's VDD − V(drain) − knee (I1 and I2 at A and B, I3 at VREF, the IBIAS
       copy at its 0.6 V load) and the gate line at 50 mV or more at all five mos corners against all nine
       pairs of hbt and res sections, at −40 and 125 °C and 1.08 V. The mirror atom went from 1.5/10 to
       3/10 µm (two a unit), the one of least noise that holds them: least I3 margin 78.7 mV (mos ss,
       hbt wcs, res bcs, 125 °C), I1 and I2 107.7 mV, IBIAS 104.0 mV, gate 211.4 mV. On the schematic at
       mos fs with bcs passives, 125 °C and 1.08 V, I3 keeps 100.6 mV and the gate 198.0 mV, and at ff with
       bcs passives and 1.08 V the box TC is 31.3 ppm/°C.
     - ``tests/test_size_kit.py::test_the_former_mirror_atom_fails_the_vref_line``,
       ``tests/test_size_kit.py::test_an_ibias_load_just_past_the_bound_moves_the_pick`` and
       ``tests/test_size_kit.py::test_the_crossed_conditions``; the own row mirror_margin and the row
       tc_supply of ``signoff run``; every crossing of ``make crossings`` (``doc/crossings.md``).
   * - R34
     - The sizing's knee put a mirror in saturation 130 mV early. The knee, where the current falls to
       90 % of its saturated line, was 0.348 V for the 1.5/10 µm atom at ff and 125 °C, where psp's VDSAT
       is 0.475 V and the current at 0.473 V already lies 2.4 % under its line.
     - check
     - A mirror's knee is where its current falls to 98.5 % of the line: for the 3/10 µm atom 0.291 V at
       tt and 27 °C and 0.359 V at tt and 125 °C, against psp's VDSAT of 0.2735 and 0.3492 V printed by
       the op bench, so 10 to 17 mV on the safe side. The other lines keep 90 %.
     - ``tests/test_size_mos.py::test_the_knee_against_the_analytic_curve`` (both fractions) and
       ``tests/test_bandgap_benches.py::test_mirror_margin_against_the_hand_value`` (I3's margin against
       VDD − VREF − VDSAT from the printed figures).
   * - R35
     - The op and startup benches' posts stopped with "sized record: no corner" at any corner that
       ``designs/bandgap.sized.toml`` did not name, so no crossing could give q1_current or startup.
     - spec
     - Q1's sized current is the core's, which follows the hbt and res sections and no mos corner. The
       record holds it for all nine pairs of sections, and the bias and startup commands read SIGNOFF_HBT
       and SIGNOFF_RES: unset is typ, and any other value, a missing pair or a garbled record fails by name.
     - ``tests/test_opcheck.py::test_the_ratio_at_a_crossed_corner``,
       ``tests/test_opcheck.py::test_an_unknown_section_fails`` and
       ``tests/test_opcheck.py::test_short_or_garbled_record_fails``; the bias and startup items of
       ``make crossings`` at 23 corners.
   * - R36
     - The start-up transient stopped at mos sf, 1.08 V and 27 °C: "Timestep too small" at 9.4 µs in Q1's
       first unit, so the row startup had no figure there. Each of a halved step limit, gmin = 1e-13,
       abstol = 1e-13, reltol = 5e-5 and trtol = 1 converged to the same 54.5 µs.
     - spec
     - ``abstol=1e-13`` in the startup deck, a simulator option: 28.6 s a run against 51.7 s with the
       halved step. The circuit is unchanged. With self-heating on, the deck takes reltol = 1e-5 as well
       (L2).
     - The startup items of ``make crossings`` at every corner, and startup/schematic of ``signoff run``.
   * - R37
     - VREF moves with the supply by more than the stretch row line allows. From 1.08 to 1.32 V it rises by
       0.84, 1.41 and 2.45 mV at tt and −40, 27 and 125 °C, and by up to 3.34 mV at mos ss with hbt wcs
       and res bcs at 125 °C; 22 of the 23 corners of the crossings miss 2 mV at the hot end.
     - cost
     - None: line is a stretch row, printed and missed. The rise follows the mirrors' output conductance
       at L = 10 µm, the longest the tables hold, and a cascode has no room at 1.08 V, where I3 keeps
       86.7 mV at the worst crossing.
     - The item line/schematic of ``signoff run`` and the line rows of ``doc/crossings.md``;
       ``tests/test_bandgap_benches.py::test_line_against_two_op_runs``.
   * - R38
     - The supply current comes within 0.66 µA of its limit at the top of the supply's range: 24.34 µA at
       mos ff with bcs passives, 125 °C and 1.32 V, against 23.20 µA at 1.2 V. The sizing's current line
       takes 1.2 V only (21.3 µA there, 9 % under the schematic).
     - cost
     - The amplifier's bias string runs from VDD, so its current rises with the supply. The sizing now
       holds the current limit at ff, 125 °C and the supply's top as well (``supply_top_v = 1.32`` in
       ``designs/bandgap.toml``): 22.09 µA there against 21.30 µA at 1.2 V. The sg13_lv tables run to
       1.35 V for it, which left every other figure of the record unchanged. The 49 units of
       ``bias_string`` stand.
     - ``tests/test_size_kit.py::test_a_limit_just_under_the_supply_tops_current_fails_there``;
       ``tests/test_bandgap_benches.py::test_the_current_at_the_supply_top_against_two_op_runs``; the idd
       rows of ``doc/crossings.md`` (``make crossings``).
   * - R39
     - The supply reaches VREF at 10 kHz by more than the stretch row psrr allows: 33.3 dB at ss and
       125 °C against 35 dB. At ss and 125 °C the rejection is 40.3 dB at 10 Hz, 40.0 at 1 kHz, 33.3 at
       10 kHz and 32.9 at 100 kHz (hand runs of the psrr deck, 2026-12-25). ``make crossings`` misses 35 dB
       at 14 of 23 corners, worst 29.2 dB at ss with hbt wcs and res bcs, 125 °C and 1.08 V.
     - cost
     - None: psrr is a stretch row, printed and missed. Its DC value is the line row's (R37), the mirrors'
       output conductance, and it falls by 7 dB towards 10 kHz as the loop gain falls.
     - The item psrr/schematic of ``signoff run`` and the psrr rows of ``doc/crossings.md``;
       ``tests/test_bandgap_benches.py::test_psrr_against_a_transient_sine``.
   * - R40
     - The first drawing of ``startup`` placed its ptap ring at pSD.c plus pSD.d (0.36 µm) from the
       devices' outline, as the NMOS quads do. Around the sense npn13G2 units, whose outline is their own
       pSD, the ring's pSD then stood 0.18 µm from theirs, and ``signoff run`` found 4 pSD.b errors
       (0.31 µm) at the units' lower and right edges.
     - cost
     - The rings of ``startup`` stand at pSD.c plus the larger of pSD.d and pSD.b (0.49 µm) from the
       devices' outline, so that the ring's pSD keeps pSD.b from an npn13G2's pSD and pSD.d from N+ Activ.
     - ``tests/test_cells.py::test_the_rings_sit_at_their_rules`` (exactly pSD.b, and under it 5 nm
       nearer); the item drc:startup of ``signoff run``.
   * - R41
     - The own rules and the kit's KLayout dialect took each cell as one matched group in one ring. The
       start-up holds 18 PMOS devices of their own nets in one well and an NMOS and two npn13G2 in a ptap
       ring. Checked as matched, ``make rules`` finds 13 rows without end dummies and 18 devices off their
       group's centre. The first KLayout netlist of it kept only the last ring (the ntap), so it had no
       ptap1 and put the NMOS bulk on VSS, and the kit's LVS did not match.
     - cost
     - ``python -m aubry rules --unmatched`` checks a cell's rings, LU.b and wide-metal space and asks no
       end dummies or centroids; ``UNMATCHED`` in the Makefile names the start-up alone. Each ring of a
       placement is kept, and the KLayout netlist writes a ptap1 for every ptap ring and puts the NMOS bulk
       on the substrate where any ptap ring is.
     - ``tests/test_rules.py::test_the_unmatched_startup_passes_on_its_rings_alone``,
       ``tests/test_rules.py::test_unmatched_layouts_of_the_command_are_checked_too`` and the startup case
       of ``tests/test_rules.py::test_the_fault_scripts_break_the_built_arrays``;
       ``tests/test_cells.py::test_the_drawing_matches_in_klayout_lvs``; the faults startup_ring_removed
       and bias_string_end_dummy_removed of ``signoff run``.
   * - R42
     - The drawn cells split three of the sizing's atoms in halves: the first stage's load (10/5 µm
       into 5/5 µm, for its common centroid) and the second stage (20/5 into 10/5 µm). With the sizing's
       single devices the flat schematic gave VREF 0.6190 V and a box TC of 9.74 ppm/°C at tt; with the
       halves, 0.6184 V and 10.32 ppm/°C. Over tt, ff and ss VREF fell by 0.5 to 0.7 mV and the TC moved by
       +0.6, +0.9 and −1.4 ppm/°C (tc deck, 2026-12-26). At tt the second stage's halves alone move VREF
       by −0.96 mV and the load's by +0.35 mV: the kit's PSP gives the narrower halves another VSG, and the
       pair's drains C and D1 part.
     - cost
     - None taken: the halves are the drawing, and the schematic is now made of the drawn cells, so every
       row's figure is the drawn one. Every row still holds with the margins of the README's table.
       The sizing's next change should size these atoms as the halves that are drawn.
     - ``tests/test_bandgap_benches.py::test_the_drawn_cells_hold_the_flat_schematics_figures`` (the flat
       netlist with the same halves, tt, ff and ss); the spec items of ``signoff run`` of 2026-12-26.
   * - R43
     - The noise grouping read the top cell's instances. On the schematic of drawn cells it took each
       cell as one device and grouped it by its ports. At ss and 125 °C it gave mirrors 0.0 µV, other
       43.2 µV and core 10.4 µV, since quad_mirror's ports hold IBIAS and res_array is no core model, so
       noise_mirrors (at most 30 µV) would have passed with the mirrors at 43.2 µV. It also counted the
       bias string's rppd units as core: 0.6 µV of the 19.3 µV.
     - check
     - ``aubry/vrefnoise.py`` flattens the netlist and finds each spectrum's device by its flattened name.
       A device of hbt_array, res_array, bias_string, startup, filter or miller takes its cell's group, by
       the instance on its name or, after extraction, on an inner net; a quad's devices go by their nets.
       The bias string is the amplifier's bias.
     - ``tests/test_vrefnoise.py::test_devices_of_drawn_cells_group_by_their_cell_or_nets``,
       ``::test_extracted_devices_group_by_their_inner_nets``,
       ``::test_a_nested_device_s_spectrum_finds_its_flattened_name`` and
       ``::test_the_groups_of_the_schematic_add_to_ngspices_total``; the noise rows of ``signoff run``.
   * - R44
     - The filter's 72 atoms of 20 × 20 µm stand in one NWell. With n-ties in its ring alone, the kit's
       deck found 72 LU.a errors (P+ Activ in an NWell more than 20 µm from an n-tie) in a trial drawing
       (2026-12-26). The plan named LU.b for its ties, but the filter holds no N+ Activ outside its NWell.
     - cost
     - An n-tie between each two columns, apart from the ring's Activ so that the ring's hole holds every
       atom, joined to the ring on Metal1. No atom is farther than about 10.6 µm from a tie.
     - The item drc:filter of ``signoff run`` (the kit's maximal deck, LU.a on);
       ``tests/test_cells.py::test_the_filter_ties_every_column_and_keeps_its_ring_apart``.
   * - R45
     - The bias and loop commands held each MOS role to the sized record's count of atoms. On the
       schematic of drawn cells they failed before ngspice: "2 devices are sg13_lv_pmos with drain D1, gate
       D1, source VDD in bandgap (Xload_XMLD_0, Xload_XMLD_1), not the 1 of MLD" and "the output device is
       not unique" (Xsecond_XMSP_0 and _1).
     - cost
     - ``aubry/bias.py`` holds a MOS role to the sized record's width in all and its length, and Q1 to its
       count of units. ``aubry/loop.py`` takes every device with the output's nets as the output and puts
       the probe after the last.
     - ``tests/test_bias.py::test_every_role_is_found_by_its_nets`` and
       ``::test_a_device_not_found_or_found_twice_fails_with_its_nets`` (a third half, a width 0.1 µm
       short, another length, a garbled width, no width);
       ``tests/test_loop.py::test_an_output_device_in_two_halves_takes_the_probe_after_both`` and
       ``::test_command_against_a_probe_in_the_schematic``.
   * - R46
     - ``test_the_filter_leaves_vref_alone`` took the filter out by dropping the lines ``XMCF_`` of
       the reference's netlist. The schematic of drawn cells has no such line at its top, so it would have
       compared the reference with itself and passed.
     - check
     - The test drops the instance Xfilter and asserts that one line went.
     - ``tests/test_bandgap_benches.py::test_the_filter_leaves_vref_alone``.
   * - R47
     - The first drawings of the filter and the Miller capacitor were not clean in the kit's deck. The
       filter's ring stood M1.b from the top row's gate bars, and M1.e (0.22 µm beside a line wider than
       0.3 µm) gave 9 errors. The Miller capacitor's TopMetal2 sheet over its four top plates broke Slt.c
       (no TopMetal2 wider than 30 µm without slits); a mesh of lines over the vias then gave 17 TM2.b
       errors where the lines of two units stood 1.56 µm apart.
     - cost
     - The filter's ring and its rows keep M1.e from a gate bar. The Miller capacitor's mesh merges lines
       under TM2.b apart into one.
     - The items drc:filter and drc:miller of ``signoff run``;
       ``tests/test_cells.py::test_filter_and_miller_just_at_the_rules_pass``.
   * - L1
     - The op and startup benches read devices by name, and extraction renames them. op printed VREF and
       the supply current on the same line as the 16 Q1 units (@q.xdut.xarray.xq1_0…15) and nine atoms
       (@n.xdut.xmpa_0…), and startup summed the same Q1 probes. With those 42 devices renamed in a copy
       of the tt schematic, op gave 14 "RHS invalid" errors and printed nothing, so vref, idd, sigma_vref
       and startup would have had no figure at any corner.
     - spec
     - The binding figures come from nets and sources alone: op prints vref_v, idd_ua and ibias_ua. The
       device figures move to ``python -m aubry bias``, which, like loop, flattens a copy of
       ``$SIGNOFF_NETLIST`` and finds each role by its nets (``aubry/bias.py``). Q1 is the npn13G2 group
       with collector and base on A, and a 0 V source in series with its collectors reads its current.
       startup runs the same way for Q1's current. A role that is not found, or found in another count
       (Q1) or width (a MOS role, R45) than the sized record's, fails with its nets named.
     - ``tests/test_renumbered.py::test_every_bench_gives_the_same_figures`` (every bench at tt and 27 °C
       on the schematic and on a flat copy with every device renamed, within 1e-4, and 0.2 µs in
       startup); ``tests/test_bias.py::test_a_device_not_found_or_found_twice_fails_with_its_nets`` and
       ``tests/test_bias.py::test_the_command_names_the_missing_q1``.
   * - L2
     - The extracted netlist carries no selft=0, and the kit's default is self-heating on. With selft
       taken out of the tt schematic of the 1.5/10 µm mirrors, the startup deck of that time stopped
       with "Timestep too small … xqs_1" at 8.0 µs at −40 °C and 8.9 µs at 27 °C.
     - spec
     - The netlists drop selft=0 (``aubry/netlist.py``), so that the schematic simulates what extraction
       gives. With the 3/10 µm mirror atoms and the startup deck's options of R36 (gear, reltol 1e-4,
       abstol 1e-13) the transient converged with self-heating at tt, ff and ss and −40, 27 and 125 °C,
       but ``make crossings`` found it stopping at 4 of 69 points, with "Timestep too small … xqs_1" at
       9.40 µs (sf, 1.08 V, 27 °C; and sf with hbt wcs and res bcs there), 9.50 µs (ss with hbt wcs and
       res bcs, 1.08 V, 27 °C) and 8.27 µs (ff with hbt wcs and res bcs, 1.08 V, −40 °C). Three aids
       were tried on those four points and failed at the same times: itl4 = 100, maxord = 2 and abstol =
       1e-15. reltol = 1e-5, a simulator option, converges at all four (45.96 to 54.59 µs) and moves tt,
       27 °C from 53.84 to 53.93 µs, at 27 s a run. The startup deck takes it. No 'tool:' row is needed,
       and every other bench converged with self-heating at every point.
     - ``tests/test_netlist.py::test_signoff_dialect_devices_on_each_net`` (no selft on a unit); every
       item of ``signoff run signoff/bandgap.toml`` on the schematic without selft=0, and the 23 corners
       of ``make crossings``.
   * - L3
     - Wire resistance in the R1 loop moves the TC, and sign-off cannot see it. 100 Ω from E to Q2 moves
       the box TC from 23.5, 38.3 and 10.1 to 34.9, 52.2 and 18.0 ppm/°C at tt, ff and ss, and signoff
       gives npn13G2 wiring no resistance.
     - check
     - hbt_array sits over res_array, and E runs to the end of the Q2 bus as an L of Metal2 1 µm wide with
       no via: 1.57 Ω from the kit's LEF values. The pair senses A on its own wire from a stack on Q1's bus
       and B from an extension of res_array's B pin, and R2's wire leaves from Q1's bus too, so that its
       262.1 Ω add to R2 alone. ``python -m aubry wiring`` computes both from the drawing and counts them in
       B (23.760 against 23.750); the own rows loop_metal (at most 10 Ω) and b_wired (b_units' bound) hold
       them. tc on the extracted netlist with the two wires added as resistors of 3.5e-3/K: 14.71, 25.91 and
       8.48 ppm/°C at tt, ff and ss, against 14.54, 25.66 and 8.57 as extracted.
     - ``tests/test_route.py::test_e_runs_between_the_arrays_on_metal2`` and
       ``::test_the_pair_senses_a_at_q1s_pin``; ``tests/test_wiring.py`` (the figures against hand counts);
       ``signoff run`` items spec loop_metal and b_wired; ``python3 tests/cases/loop_tc.py`` (outside CI,
       2026-12-26). The fallback extractor's comparison (step 11) is still to come.
   * - L4
     - The worst case for the mirrors and the gate reach is mos fs at 1.08 V, which the crossings had not
       run: I3's margin −9.6 mV, gate reach 25.5 mV and box TC 99.1 ppm/°C with bcs passives at 125 °C.
     - check
     - R33: the sizing holds both lines at all five mos corners against all nine pairs of hbt and res
       sections, hot and cold, at 1.08 V.
     - As R33: ``tests/test_size_kit.py::test_the_crossed_conditions`` and ``make crossings``.
   * - L5
     - Step 6 of the order of work held six new kinds of cell, the top cell's wiring, its DRC and LVS,
       the VREF-short fault and the bench changes of L1 and L2, far over three hours.
     - cost
     - Step 6 split into 5c, 6a, 6b and 6c.
     - No test is needed: the plan holds the split.
   * - S1
     - The device finders fail once a net carries wire resistance. With ``parasitics = "rc"`` a net's
       other pieces are NET__k, and the second stage's drains moved to G__1 behind 0.5 Ω stop
       ``python -m aubry loop`` with "no sg13_lv_pmos with drain G, gate C, source and bulk VDD". The
       renumbered-copy test only shuffles names, so it still passes.
     - spec
     - The finders and probes take a net's pieces as the net, and the fallback extractor names its
       pieces as signoff does.
     - Not covered yet: the fallback extractor (step 11), with a copy that has 1 Ω in series with every
       device terminal.
   * - S2
     - The R1 loop's resistance has no Magic figure to be compared with, since Magic gives npn13G2 wiring
       and cells with no MOS no wire resistance (R12). A fallback that read 50 Ω for a drawn 100 Ω would
       move the TC by 7 ppm/°C instead of 14 and pass unseen.
     - check
     - The loop's resistance is held within 10 % against a hand count on a planted straight bus and a
       planted tapped bus, and against the kit's own metal-resistor extraction over a copy of the paths.
     - Not covered yet: the fallback extractor (step 11).
   * - S3
     - The sweep would have picked the design after the top cell was drawn. At k = 25 hbt_array grows
       and the top cell's floorplan, wiring and rows after extraction would be redone.
     - cost
     - The sweep runs before the top cell (step 6d), and the design took its kept point (k = 25, area
       factor 2) before the top cell is drawn.
     - ``make study`` (``doc/area_sweep.md``, ``doc/area_sweep.png``); its two-point, four-sample form in
       ``tests/test_study.py::test_every_point_gives_every_figure``.
   * - S4
     - The pair's gate current moves VREF by less than the solver's resolution: at ff and 125 °C a few pA
       a side move VREF by −0.2 µV, while two default op runs that differ only in a nodeset differ by
       0.2 µV.
     - check
     - ``benches/gate.sp`` prints one pair atom's gate current a side and VREF's shift for 1 nA drawn
       from A and from B; the study takes the shift as their product and prints it over σ(VREF). The
       sensitivity is held against R4 ∥ R2/3 by hand from the kit's rppd at the same corner: 90.5 kΩ
       against 93.2 kΩ at ff and 125 °C at the design point.
     - ``tests/test_study.py::test_the_sensitivity_against_the_hand_value`` (within 15 % at two points);
       the gate-current table of ``doc/area_sweep.md``.
   * - S5
     - Across k the same seeds do not give the same draws: one dummy npn13G2 at the head of hbt_array,
       then the schematic's first instance, moved VREF by −3.13, −0.64 and +4.98 mV at seeds 1 to 3.
     - cost
     - The cells whose unit counts follow k (start-up, bias string, res_array, hbt_array) are the
       schematic's last instances (``aubry/place/bandgap.py``), and the study holds the swept groups at
       the design's atoms, so the matched groups take the same draws at every point. The best point of
       each of the two best k is run again over 200 samples before one is kept.
     - ``tests/test_study.py::test_the_matched_groups_keep_their_draws`` (the delvto and factuo draws of
       six matched atoms at seed 5 are unchanged with a unit added to hbt_array and res_array, and change
       with hbt_array first); the 200-sample runs of ``make study``.
   * - R48
     - The sizing could not take k = 25: it stopped with "VEB at 8.18e-09 A a unit: the table spans
       1e-08...1e-05 A", since 200 Q2 units share the branch current.
     - cost
     - The table runs from 1 nA (``aubry/devices/hbt.py``). Every figure of the sized record stayed.
     - ``tests/test_devices_hbt.py::test_table_past_its_range_is_refused`` (0.999 nA);
       ``make characterise`` in CI leaves ``designs/kit_facts.toml`` unchanged.
   * - R49
     - At k = 25 the zero-slope B0 is 23.81, and no set of whole rppd units within the design's cap of 96
       comes within 0.15 of it.
     - cost
     - The design and the study's points take a cap of 128 units (``designs/bandgap.toml``): k = 25 draws
       R1 as 5 strings of 8 units and R2 = R3 as 38 units (6 shared), 116 in all, B = 23.75.
     - ``tests/test_study.py::test_the_design_point_is_the_design``; ``signoff run`` item spec b_units
       (23.753 to 23.754 at tt, ff and ss, 2026-12-26).
   * - R50
     - At k = 9 the design's input pair (8 atoms of 8/5 µm a side) leaves its drains 40.1 mV at ss,
       −40 °C and 1.08 V, against the sizing's 50 mV: V(A) stands higher with fewer Q1 units. The sizing
       alone picks 4 atoms of 10/5 µm there, which ``quad_pair``'s pattern cannot draw and whose draws
       would differ from every other point's.
     - cost
     - None: the k = 9 points are listed as not sized, with the reason, and not run. Their HBTs alone
       give σ(VREF)/VREF = 0.81 %, over the design's 0.75 % budget.
     - ``tests/test_study.py::test_k_nine_refuses_the_designs_pair``.
   * - R51
     - ``signoff sim`` exits 1 when a row is missed, so its exit status cannot tell a run that failed.
     - check
     - The study fails on an exit above 1, and on any run folder without its figures or any sample
       missing; a missed row is judged by the study itself.
     - ``tests/test_study.py::test_a_run_without_its_figure_fails`` and
       ``tests/test_study.py::test_a_missing_sample_fails``.
   * - R52
     - Three items of the configuration held figures of the k = 16 drawing as typed values. At the kept
       point ``signoff run`` failed the own row b_units (23.754 against 23.089 to 23.389, the bound about
       the former B0 = 23.239) and the fault hbt_unit_ties_removed, whose expected text named 64 N+ parts
       where the larger array has 121. The emitter_ratio patch no longer applied to the new netlist.
     - cost
     - The b_units bound is B0 ± 0.15 about the new B0 = 23.812, the fault expects "LU.b: 121 N+", and the
       emitter_ratio patch was written again from the new ``cells/hbt_array.spice`` (100 of 200 Q2 units
       tied off). A test holds the b_units bound to the sized record, so the next move of B0 fails in CI
       rather than in sign-off.
     - ``tests/test_res_bench.py::test_the_b_units_row_follows_the_sized_record``;
       ``tests/test_faults.py::test_emitter_ratio_leaves_half_of_q2_and_the_rest_alone``; ``signoff run``
       items faults emitter_ratio and hbt_unit_ties_removed (2026-12-26).
   * - R53
     - The area factor scales the swept groups after the sizing, so the sized record's headroom, noise and
       gate-current figures are those of the held atoms. Its noise at 125 °C (78.5 µV summed) is not that
       of the drawn devices.
     - cost
     - None in the sizing: the held atoms meet every bound of the sizing, and scaling W and L together
       keeps every W/L and bias point. The sized record's σ counts the drawn area, ``doc/sizing.md`` says
       which figures are of the held atoms, and the benches measure the drawn devices (noise 59.1 µV at
       ss and 125 °C, headroom 209.0 mV at ss, 125 °C and 1.08 V).
     - ``tests/test_study.py::test_the_larger_point_scales``; ``signoff run`` items spec noise and
       headroom (2026-12-26).
   * - R54
     - At k = 25 the noise and psrr decks and the loop command, which solve the operating point straight at
       the run's temperature, did not finish within signoff's time-out in ``make crossings``: noise and
       psrr at fs, 125 °C and at tt, 1.08 V, 125 °C, the loop at fs, 125 °C and at fs, 1.08 V, 125 °C.
       ngspice left dynamic gmin stepping for true gmin stepping with a singular matrix at a node of R1.
       signoff then gives noise, pm and psrr no figure at any crossing. At tt, ff and ss all three finish.
     - spec
     - None yet. The op, tc, line and bias benches already step from 27 °C by 1 °C (R19), and the same
       stepping or a nodeset from a stepped operating point is the fix to take. Until then the rows stay
       open in ``doc/crossings.md`` and ``signoff/pending``, with the worst over the 67 runs of each bench
       that finished: 59.7 µV, 52.6° and 29.5 dB.
     - Not covered: ``make crossings`` (2026-12-26) shows the three runs; no test holds a bench at those
       points yet.
   * - R55
     - The clean-clone CI on two cores took 3,841 s where it landed (stop 39), over its 60 minutes, and
       93.8 minutes on this machine's two cores (Intel Xeon at 2.0 GHz, 2026-12-26): the tests 47.3 minutes
       in one process beside an idle core, signoff's spec 35 minutes.
     - cost
     - The tests run on two workers (pytest-xdist), each module on one and the heaviest first; the benches'
       module and the renumbered copy read one session's runs of each bench on the schematic at tt and
       27 °C, six runs fewer. The line deck dropped its first sweep, whose VREF no row reads (a third of its
       runs; its figures equal to seven digits at tt and 125 °C), and the study takes the supply current
       from the gate deck's first sweep, which is op's circuit (one run a point fewer). The startup bench runs
       300 µs, three times the row's limit, instead of 1000 µs: a reference that settles later than 100 µs
       fails the row either way, and each run costs under a third. Once the top cell was drawn, its
       extracted netlist's 2,153 coupling capacitors made ngspice's default solver five to nine times slower
       than on the schematic (op at tt and 27 °C: 29.7 s against 4.9 s without them); ``signoff/bandgap.toml``
       sets KLU, which gave 6.2 s and the same VREF to 0.3 µV, the same pm, t_settle and psrr to the printed
       digits, and a box TC within 0.05 ppm/°C (14.58, 25.66 and 8.62 against 14.54, 25.66 and 8.57 at tt,
       ff and ss). The noise deck keeps the default solver (ngspice 45
       has no .noise with KLU), and the schematic's configurations keep it too: there KLU refuses the
       benches' nodesets.
     - ``tests/test_study.py::test_the_design_point_matches_the_benches`` (the gate deck's idd against
       signoff's op); the clean-clone CI run of the README.
   * - R56
     - Until the top cell was drawn, signoff ran every bench on the schematic of drawn cells: no binding row
       had a figure after extraction, and a short between VREF and A in the top cell's wiring had nothing
       to fail.
     - spec
     - The top cell places the eleven cells on a fixed floorplan and wires them by a track assignment over
       the cells (Metal4 trunks, Metal5 risers); drc, lvs and pex of signoff pass on it, and every bench
       runs on its extracted netlist. The fault vref_short joins VREF's trunk to A's with one Metal4 shape.
       ``make klvs`` runs the kit's KLayout LVS on it with each cell's own netlist under it and the
       substrate as a port of each cell that has one (left local to each cell, it does not match).
       ``make rules`` measures LU.b and the wide-metal space of the top cell (``--top``, R58).
     - ``tests/test_floor.py`` (the floorplan and the kit's KLayout LVS of the whole, right and wrong);
       ``tests/test_route.py``; ``signoff run`` items drc, lvs and pex bandgap and the fault vref_short.
   * - R57
     - VREF's load was stated nowhere, and 500 kΩ to VSS takes it below 0.55 V. ``signoff/pending`` lacked R
       and C extraction.
     - check
     - The port table states VREF's load, and ``signoff/pending`` carries aubry:extract:magic_rc until step 10b.
     - Not covered: documents alone.
   * - R58
     - The kit's M1.e check measures the metal against its wide lines alone, where the wide line's own metal
       edge hides the pair, so two wide lines side by side pass at any space; the same holds for M1.f,
       Mn.e, Mn.f and TM2.bR. ``make rules`` measured the same way. ``hbt_array``'s guard ring stood at
       Act.b (0.21 µm) from the outer units, its Metal1 0.21 µm from their Metal1 frames, both wider than
       0.3 µm: 68 M1.e errors in ``hbt_array`` and the same 68 in the top cell, which signoff's drc and
       ``make rules`` passed. The top cell was not in ``make rules``.
     - spec
     - ``make rules`` takes each layer's own space check and keeps a pair where a wide line's edge faces
       the other over the run. The guard ring stands at the wider of Act.b and M1.e (0.22 µm), and the
       pitch check asks M1.e between the units' frames. ``make rules`` measures the top cell's LU.b and
       wide-metal space (``--top``). ``hbt_array`` and the top cell measure +0.000 µm on M1.e.
     - The ``_both_wide`` cases of ``tests/test_measures.py::test_wide_metal_space_cases``;
       ``tests/test_measures.py::test_hbt_array_ring_stands_at_m1e_from_the_units``;
       ``tests/test_measures.py::test_the_top_cell_passes_both_measures``;
       ``tests/test_place.py::test_pitch_just_at_and_past_the_rules``; the fault hbt_ring_metal_space of
       ``signoff/bandgap.toml`` (bandgap:faults:hbt_ring_metal_space) and
       ``tests/test_faults.py::test_hbt_ring_at_act_b_breaks_m1e_and_only_that``.
