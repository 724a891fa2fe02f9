Design review
=============

Each finding of the review of the plan (R1 to R8), of the review of the DAC assembly (S1 to S5), of the
two cases of issue 7 and of the reset time of issue 27, with its failing case, how far it lands past
which limit, the fix or the reason for none, and the test or run of this repository that covers it. A
test or command named here exists and passes. Where none exists yet, the last column names the row of
signoff/pending that holds the case. The review's own text is the document "Design review of the gilcap
plan".

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 10 25 20 25 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1. The Sd1 fault was not caught
     - With Sd1's control tied to VSS, C_T's VSS driver also turned off, so C_T's bottom plate floated
       and the odd levels became VREF (3m + 1) / 383.
     - A systematic DNL of 0.33 LSB and 0.40 LSB mean + 3 sigma at a unit sigma of 0.5 %, under the
       0.5 LSB limit, with no missing level, so both locked sd1_tied_vss entries would fail on every
       landing.
     - C_T's VSS NMOS follows the complement of Sd1's control through a non-overlapping pair driven
       by D(0), so the plate is never left floating. The fault then gives 73 missing levels and
       1.66 LSB of DNL.
     - ``tests/test_model_faults.py::test_review_r1_sd1_tied_to_vss`` in the model, and the fault
       entries sd1_tied_vss_levels and sd1_tied_vss_dnl of ``signoff run signoff/dac8_sky130.toml``
       on the schematic (73 missing levels, 1.66 LSB), and the same entries of
       ``signoff run signoff/dac8_sky130.toml`` and ``signoff run signoff/dac8_sg13g2.toml`` on the
       extracted blocks (72 and 71 missing levels), once the bench measures C_T's plate's own
       parasitic apart from V1's
       (``tests/test_linearity_bench.py::test_ct_plate_to_vss_under_the_sd1_fault``).
   * - R2. Eq. 1 holds only from reset
     - In a SAR the LSB trial comes last without a reset, and C_T carries -C0 Vx onto V1.
     - The step from 254 to 255 is 0.008 LSB, an error of -0.99 LSB, twice the 0.5 LSB DNL limit.
     - The model carries charge between states and gives both from-reset and SAR-order levels, the
       benches reset before every state, and two stretch rows print the SAR-order figures.
     - ``tests/test_model.py::test_review_r2_sar_order_error_at_full_scale``,
       ``tests/test_ideal_spice.py``, and the carries bench of ``signoff run signoff/dac8_sky130.toml``,
       which holds the transistor-level steps in SAR order to the model of the same run (row
       sar_carry_model_gap, 0.018 LSB at worst on the extracted block), and the same bench of
       ``signoff run signoff/dac8_sg13g2.toml`` (0.0031 LSB at worst on the extracted block).
   * - R3. Charge injected at reset is not a weight
     - 0.8 fC injected on V1 by its reset switch, and about 2 fC on TOP, which no capacitor weight
       expresses.
     - 0.12 LSB on every odd code at a 6 fF unit, and a code-0 offset near 1 LSB that the first
       gain-error formula counted as gain error against the 2 LSB stretch row.
     - The weight fit takes one charge offset for D(0) = 0 and one for D(0) = 1 and fails above
       0.02 LSB of residual, and gain error comes from the span V(255) - V(0).
     - ``tests/test_fit.py::test_planted_charge_offset_is_recovered``,
       ``tests/test_linearity.py::test_gain_error_counts_the_span_not_the_offset`` and
       ``tests/test_model.py::test_top_parasitic_gain_error_against_the_hand_formula``, and
       ``benches/linearity.py`` in ``signoff run signoff/dac8_sky130.toml`` fits both offsets on the
       schematic and on the extracted block, as does ``signoff run signoff/dac8_sg13g2.toml``.
   * - R4. The sizing ignored the parasitic on V1
     - The least-area pick drives C0 to its minimum while the junctions and wiring on V1 stay fixed.
     - A DNL of 0.50 LSB at p = 0.8 C0 before any mismatch, the whole limit, and 0.27 LSB at
       p = 0.4 C0.
     - Each sizing trial carries the parasitics of TOP, V1 and C_A's plate and holds the model DNL and
       INL to 0.4 LSB, p is budgeted at 0.2 C0, and C_T, C_A, C_B and C_C sit at the edge where Sd and
       Sd1 will stand.
     - ``tests/test_placement.py::test_edge_groups_at_the_west_end_of_the_top_row`` for the
       placement; the sizing waits on ``gilcap:sizing:optuna``, and the extracted p, 0.565 to 0.760 C0
       on sky130A, is held open in ``dac8_sky130:spec:v1_parasitic``.
   * - R5. The unit sigma had no margin
     - The closed-form DNL constraint alone accepts a unit sigma of 0.73 %, and a sigma from 40 samples
       has a standard error near 11 %.
     - 0.73 % is 46 % past the locked 0.5 % unit_mismatch row, and a design near the row passes or
       fails by its seeds.
     - The sizing holds the unit sigma to 0.4 % under the sign-off model, and the DNL and INL under
       the older libs.ref coefficient of sky130A are printed as a study figure.
     - ``tests/test_mismatch_coefficient.py`` and ``signoff run signoff/primitives_sky130.toml``
       (unit_mismatch met at 0.13 %), and ``studies/libs_ref_mismatch.py`` prints the study on the
       extracted weights (``tests/test_libs_ref_mismatch.py``); the sizing waits on
       ``gilcap:sizing:optuna``.
   * - R6. The CI budget was misquoted
     - The first plan aimed at 30 minutes on 8 cores, about 120 minutes on 2.
     - Twice the 60-minute limit on 2 cores. At 17 s of CPU a linearity sample, one kit alone would take
       68 minutes.
     - The budget is 60 minutes on 2 cores, .ci/run is measured under ``taskset -c 0,1``, a linearity
       sample stays under 2 s of CPU, and the ideal-capacitor check runs every code in one deck.
     - ``.ci/run``, which prints its wall time, and ``doc/reports/ci_time.md``: with gilcap_dac8 on
       both kits it passed in 2790 s on two cores. A sample still costs more than 2 s of CPU (row
       S3), which leaves 13 minutes of the budget.
   * - R7. A met row could be listed again
     - A met row such as settling leaves signoff/pending, and a later 45 ns could be listed again
       under the locked dac8_sky130:* row.
     - The run would end in SIGNOFF OPEN and CI would pass with the settling 5 ns past its 40 ns
       limit.
     - The locked list is narrowed as rows are met, so a met row can no longer be listed.
     - ``signoff lock``, which every ``signoff run`` repeats and which passes; the narrowing itself
       is made in the specification's lock, outside this repository.
   * - R8. The study could not evolve
     - NSGA-II's default population of 50 with 60 trials runs about one generation, and 6 trials in CI
       are random sampling.
     - The pick would be a random draw presented as an optimum.
     - A population of 12 and 96 trials by make, and CI runs 6 trials as a smoke test of the plumbing
       that claims no result.
     - Not built yet: ``gilcap:sizing:optuna``.
   * - S1. Closed Sd and Sd1 put about 0.8 C0 on V1
     - For every odd code both switches are closed, so their gate-channel capacitance and both
       terminals belong to V1; the default switch shows 44.6 fF closed at sky130A ss_hot.
     - A DNL of -0.58 LSB at transistor level before mismatch or wiring, past the 0.5 LSB limit, an
       effective p of 0.77 C0, four times the budget.
     - Sd and Sd1 get their own small size, p is modelled as a function of their width in the sizing,
       and a C_C smaller by the expected p may restore the levels.
     - ``benches/v1_load.sp`` in ``signoff run signoff/dac8_sky130.toml`` measures 0.125 C0 at worst on
       the schematic (report "gilcap_dac8 on sky130A"); on the extracted block it reads 0.565 to
       0.760 C0, missed and held open in ``dac8_sky130:spec:v1_parasitic``. On SG13G2 the schematic
       gives 0.085 to 0.103 C0 and the extracted block 0.998 to 1.204 C0, held open in
       ``dac8_sg13g2:spec:v1_parasitic``.
   * - S2. Break-before-make let the Sd1 fault float C_T
     - C_T's VSS NMOS takes its gate from D(0) upstream of the pair, so tying Sd1's own control net
       leaves the NMOS off at odd codes and C_T floating.
     - A DNL of 0.34 LSB mean + 3 sigma (0.38 LSB at p = 0.2 C0) with no missing level, so neither
       locked entry fails.
     - The fault ties the D(0) input of Sd1's non-overlapping pair to VSS, which gives the circuit of
       R1, and a schematic check holds C_T's plate within 1 mV of VSS at an odd code.
     - ``tests/test_model_faults.py`` applies ``tests/faults/sd1_tied_vss.patch`` to the model,
       ``tests/test_dac_schematic.py::test_sd1_fault_ties_the_pair_input`` to the schematic, and
       ``tests/test_dac_schematic.py::test_sd1_fault_keeps_ct_plate_on_vss`` holds the plate within
       1 mV of VSS at codes 1 and 255; signoff's fault runs on the schematic catch it.
   * - S3. A linearity sample cost well over 2 s of CPU
     - A transient of the 16 states the fit needs, with about 100 devices, took 5.25 s of CPU at a
       200 ps step.
     - About 42 minutes on two cores for the 960 samples before extraction, DRC, LVS and the rows at
       VREF = VDD/2, most of the 60-minute budget.
     - Capacitor weights from a short AC run of the extracted netlist, transistor-level terms kept in
       the levels, own rows without Monte Carlo, and one extracted sample measured before the benches
       are finished.
     - ``benches/linearity.py`` takes its weights from AC runs; a sample costs 2.1 to 2.7 s of CPU on
       the schematic and 2.7 to 3.1 s on the extracted block (report "gilcap_dac8 on sky130A"), and
       4.2 to 4.3 s on the extracted SG13G2 block (report "gilcap_dac8 on ihp-sg13g2"), over the
       2 s; CI with both blocks still ends in 2790 s on two cores (``doc/reports/ci_time.md``).
   * - S4. The fit residual was zero by construction
     - Each D(0) case has seven weights and one offset, so a fit on eight states has no spare state.
     - A residual of 3.5e-14 LSB while code 255 lay 0.51 LSB below the fitted model, and a fitted worst
       DNL of 0.36 LSB where the simulated step was -0.58 LSB.
     - Held-out codes are simulated at transistor level and the run fails when one misses by more than
       0.02 LSB, and a fit with no spare state fails.
     - ``tests/test_fit.py::test_fit_without_spare_state_fails_and_one_spare_passes``,
       ``tests/test_linearity_bench.py::test_held_out_miss_just_past_the_limit_fails`` and
       ``tests/test_linearity_bench.py::test_exactly_as_many_states_as_unknowns_fails``; on the
       extracted block every held-out code meets its prediction to 0.0043 LSB in 120 samples, once
       the model carries the wiring's couplings
       (``tests/test_linearity_bench.py::test_a_coupling_missing_from_the_ac_output_fails_the_held_out_codes``).
   * - S5. Leakage on TOP at ss_hot read as settling
     - A low-threshold reset switch leaks 235 nA at 125 C with TOP at 255/256 of 1.62 V, which droops
       half an LSB in 74 ns.
     - A 200 ns window reports settling at about 126 ns against the 40 ns limit, three times it, even
       when the RC settling takes 20 ns.
     - TOP, V1 and C_A's plate are reset by standard-threshold NMOS devices, and the settling bench
       prints TOP's drift over the last half of its window with a row of its own.
     - ``benches/settling.sp`` in ``signoff run signoff/dac8_sky130.toml`` (rows top_drift and
       top_drift_half, at most 1.8e-4 LSB on the extracted block) and in
       ``signoff run signoff/dac8_sg13g2.toml`` (at most 1.1e-3 LSB on the extracted block).
   * - Issue 7 case 1. Nothing makes TOP float before the bottom plates move when RST falls
     - RST opens the reset switches and frees the bottom-plate drivers at once, and a bench that applies
       its code after the release never sees it.
     - A plate that moves by 1 % of VREF before TOP opens costs about 1.25 LSB at code 128, differently
       for each group, past the 0.5 LSB DNL limit.
     - The reset switches open on RST, the drivers are freed by a delayed copy of RST, and the linearity
       bench holds each code on D while RST falls.
     - ``benches/reset_release.sp`` in ``signoff run signoff/dac8_sky130.toml`` (rows reset_release,
       at most 0.030 LSB, and reset_order, at least 4.41 ns, on the extracted block), and the
       linearity bench holds every code while RST falls; on SG13G2 the same rows of
       ``signoff run signoff/dac8_sg13g2.toml`` read at most 0.017 LSB and at least 5.33 ns.
   * - Issue 7 case 2. The PMOS-only driver cannot pass a low VREF
     - With VREF = 0.9 V on a 1.62 V sky130A supply, slow and hot, the driver's PMOS has a source-gate
       voltage near its threshold.
     - The plates reached 0.445 V of 0.9 V after 40 ns, so settling fails by far at the least VREF of
       the port table.
     - Each driver reaches VREF through a transmission gate, VREF runs from VDD/2 to VDD, and the
       linearity and settling benches run at both ends.
     - ``studies/vref_probe.py`` made the figure. ``benches/driver.sp`` in
       ``signoff run signoff/primitives_sky130.toml`` holds the transmission gate's on-resistance at
       VREF = VDD/2 (row driver_ron_ref_mid), and ``signoff run signoff/dac8_sky130.toml`` holds the
       extracted block's settling and linearity at VDD/2 (rows vref_min, vref_min_dnl, vref_min_inl
       and vref_min_missing_levels), as does ``signoff run signoff/dac8_sg13g2.toml`` (settling at VDD/2
       4.73 ns at ss_hot, DNL at most 0.330 LSB).
   * - Issue 27. RST's least high time undocumented
     - SG13G2 extracted, ss_hot, 40 ns reset.
     - Levels depend on the previous code.
     - Hold RST 400 ns: "Design notes of gilcap_dac8", "Reset and release".
     - ``tests/test_linearity_bench.py::test_unsettled_levels_fail``, and the linearity rows of both kits.
