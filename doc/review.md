# Review table

Each finding of the design review of the plan (document "Design review of the gilcap plan"), with the test or run of this repository that covers it, or the issue in which it is still open. The second table holds the cases of the second review of the plan (issue 7). A finding is marked covered only where its test or run exists here and passes.

## Design review R1 to R8

| Finding | What it asks for | Covered by | State |
|---|---|---|---|
| R1. The Sd1 fault was not caught | C_T's VSS driver follows the complement of Sd1's control; a model pytest holds each planted fault far past its limit | model: tests/test_model_faults.py applies tests/faults/sd1_tied_vss.patch and msb_unit_removed.patch to a copy of the source and holds the first to at least 70 missing levels and 1.5 LSB of DNL in every sample (73 and 1.66 LSB in the report "The paper's own study of the proposed array", section Planted faults); schematic and layout: the locked faults sd1_tied_vss_levels and sd1_tied_vss_dnl of dac8_<tag> | covered in the model; the faults of the DAC itself wait for the DAC (rows dac8_sky130:* and dac8_sg13g2:*) |
| R2. Eq. 1 holds only from reset | model with charge carried between states, SAR-order error at code 255, reset before every state in the linearity and carries benches | model: tests/test_model.py::test_review_r2_sar_order_error_at_full_scale (-0.99 LSB at code 255), tests/test_ideal_spice.py (model against an ideal-capacitor ngspice deck in SAR order); benches: the carries bench of gilcap_dac8 | covered in the model; the benches wait for the DAC (row gilcap:linearity:carries) |
| R3. Charge injected at reset is not a weight | weight fit with one charge offset for D(0) = 0 and one for D(0) = 1, residual at most 0.02 LSB, gain error from the span | tests/test_fit.py (planted charge offsets recovered, missing state, no spare state, residual just either side of 0.02 LSB), tests/test_linearity.py::test_gain_error_counts_the_span_not_the_offset, tests/test_model.py::test_top_parasitic_gain_error_against_the_hand_formula (255 Cp / (128 + Cp) at 8 bits); the linearity bench of gilcap_dac8 will call the fit | covered in the model and the fit; the bench waits for the DAC |
| R4. The sizing ignored the parasitic on V1 | sizing trials with the fixed parasitics of TOP, V1 and C_A's floating plate; extracted p printed with every sign-off of gilcap_dac8 | the Optuna sizing and the DAC's sign-off (pending rows gilcap:sizing:optuna and gilcap:study:v1_parasitic); the placement part: gilcap_cap_array puts C_T, C_A, C_B and C_C at the west end of its top row, on the side where the DAC's Sd and Sd1 will sit (tests/test_placement.py::test_edge_groups_at_the_west_end_of_the_top_row) | open; the placement is drawn, the sizing and the extracted p wait |
| R5. The unit sigma had no margin | unit sigma at most 0.4 % under the sign-off model; a pytest reads the coefficient from the model file that signoff loads | tests/test_mismatch_coefficient.py reads 0.47 %·um (sky130A, sw_mm_cmim) and 1 %·um (SG13G2, cap_carea_mm) from the model files and holds the kit data to them; the locked unit_mismatch row is met on both kits (report "Primitive library figures", Specification rows); the sizing constraint waits for the sizing | partly covered; the sizing part is open |
| R6. The CI budget was misquoted | .ci/run measured under `taskset -c 0,1` and its time printed | .ci/run prints its wall time last; report "CI time" | covered for the primitives; gilcap:ci:time_2_cores stays open until the DAC is in CI |
| R7. A met row could be listed again | the locked list is narrowed as rows are met | `signoff lock`, run at the start of every `signoff run`, holds signoff/pending to the locked list; gilcap:cells:mim_unit and gilcap:cells:switch are dropped from signoff/pending here, and the locked list is narrowed in the specification's lock, outside this repository | process; the narrowing of the locked copy is not in this repository |
| R8. The study could not evolve | NSGA-II with a population of 12 and 96 trials; the CI run only a 6-trial smoke test | the Optuna sizing (pending row gilcap:sizing:optuna) | open, not filed yet |

## Second review of the plan (issue 7)

| Case | What was found | Where the rule now stands | State |
|---|---|---|---|
| 1. Nothing makes TOP float before the bottom plates move when RST falls | RST opens the reset switches and frees the bottom-plate drivers at once. A plate that moves by 1 % of VREF before TOP opens costs about 1.25 LSB at code 128, differently for each group, so it shows as DNL. A bench that applies its code after release never sees it. | design notes of gilcap_dac8, section Reset and release: the reset switches of TOP, V1 and C_A open on RST, the drivers are freed by a delayed RST, and the linearity bench holds each code on D while RST falls | not built yet; listed as rows dac8_sky130:spec:reset_release and dac8_sg13g2:spec:reset_release in signoff/pending |
| 2. The PMOS-only driver cannot pass a low VREF | With VREF = 0.9 V on a 1.8 V sky130A supply the driver's PMOS has a source-gate voltage near its threshold, so the plates creep towards VREF, and every bench ties VREF to VDD. | design notes of gilcap_dac8, section Reference range: VREF gets a minimum in the port table, the driver conducts at that minimum (an NMOS beside the PMOS), and linearity and settling also run at the minimum | not built yet; listed as rows dac8_sky130:spec:vref_min and dac8_sg13g2:spec:vref_min in signoff/pending, and in the reason of gilcap:cells:driver |
