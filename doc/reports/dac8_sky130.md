# gilcap_dac8 on sky130A

This report holds gilcap_dac8 on sky130A: its schematic, its layout, and every row of signoff/dac8_sky130.toml on the extracted block. The figures of the sections "The layout" to "Faults" come from `signoff run signoff/dac8_sky130.toml` on the working tree that became commit 8776707, where the configuration first read the block's GDS (drc, lvs and pex, 3 corners, 40 Monte Carlo samples for the locked linearity rows). The sections on the schematic name their own runs: `signoff run signoff/dac8_sky130.toml` on commit fe58eb8, and on the working tree that became commit 8c20019 for the carries, both of which read the schematic and ended in SIGNOFF OPEN.

## The circuit

| Part | Size |
|---|---|
| array | one gilcap_cap_array (common centroid, 5.0 um units), 131 units and 66 dummies, each its own gilcap_mim_unit |
| drivers | one gilcap_driver a binary group and one for C_B (D tied to VDD); the 64-unit group's has 8 fingers of 2 um (low-threshold NMOS) and 4 um (standard-threshold PMOS), l = 0.35 um, and a 4 um pull-down; a group of u units gets max(1, round(8 u / 64)) fingers |
| Sd | gilcap_switch at 0.42 and 0.42 um, l = 0.5 um, one finger |
| Sd1 | gilcap_switch at 0.42 and 0.42 um, l = 0.35 um, one finger |
| D(0) path | D(0) drives Sd, and a cross-coupled NOR pair from D(0) drives Sd1 and, from its complement, C_T's 0.42/0.15 um NMOS to VSS |
| reset | nfet_01v8 to VSS on TOP (1.0/0.15 um), V1 and A (0.42/0.15 um), gate RST |
| delay | RST to RSTD through four inverters with two 8 x 8 um MOS loads; RSTD holds the drivers |

The drivers are freed by RSTD, which crosses VDD/2 6.98 ns (ss_hot), 4.73 ns (tt) and 3.51 ns (ff_cold) after RST reaches 0.1 VDD, where the reset devices are off (row reset_order, at least 1 ns). D(0) is not gated by the reset. A code held while RST falls has already joined C_A's and C_T's plates to V1 during the reset, so nothing on V1 moves when the drivers are freed.

## The layout

gilcap.layout.dac draws the block on sky130A, and `make dac8 KIT=sky130A` writes build/sky130/gds/gilcap_dac8.gds with its netlist. The array of the 8-bit groups at 5.0 um units sits in the south-east, inside its dummy ring and p-tap guard ring. The drivers stand in one row north of it, in bus order, each output dropping onto its group's bus, with VDD and VSS on met1 along the row and VREF and RSTD on met4 over it. The control cell gilcap_dac8_ctrl (reset devices, RSTD delay, Sd, Sd1, the pair and C_T's VSS NMOS, 35.6 x 9.5 um) sits mirrored west of the array's north-west corner, wired to the V1, A, BOT_CT, TOP, RSTD and VDD stubs through via stacks. RST and D0 enter on the west edge. The rows read the extracted netlist with capacitance only: the longest bus, about 100 um of met2, is some 40 ohm, a twentieth of a driver's 766 ohm at VREF = VDD/2.

| Figure | Value |
|---|---|
| block | 138.52 x 139.79 um, 19364 um2 (row area, at most 30000) |
| array alone | 100.83 x 104.59 um, 10545 um2 |
| block area per active unit | 148 um2 (131 units) |
| drc, lvs, pex | pass; lvs matches 429 devices and 13 ports |

## Rows on the extracted block

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| dnl (locked), mean + 3 sigma of 40 samples, LSB | at most 0.5 | 0.207 | 0.186 | 0.232 |
| inl (locked), mean + 3 sigma, LSB | at most 0.5 | 0.243 | 0.216 | 0.274 |
| missing_levels (locked), in every sample | 0 | 0 | 0 | 0 |
| settling (locked), VREF = VDD, ns | at most 40, at ss_hot | 2.90 | 4.28 | 2.05 |
| vref_min, settling at VREF = VDD/2, ns | at most 40 | 3.04 | 5.01 | 2.10 |
| midcode step 127 to 128 at VDD/2, ns (no row) | | 6.92 | 14.2 | 2.64 |
| vref_min_dnl / vref_min_inl, nominal devices, LSB | at most 0.5 | 0.207 / 0.215 | 0.185 / 0.189 | 0.232 / 0.244 |
| vref_min_missing_levels | 0 | 0 | 0 | 0 |
| top_drift, LSB | at most 0.1 | 6.7e-5 | 1.1e-4 | 1.8e-5 |
| top_drift_half, LSB | at most 0.1 | 4.0e-6 | 1.8e-4 | 7.4e-7 |
| carry_q1 / carry_mid / carry_q3, LSB | 0.5 to 1.5 | 1.016 / 0.834 / 0.905 | 1.017 / 0.855 / 0.914 | 1.015 / 0.810 / 0.896 |
| carry_model_gap, against the run's own model, LSB | at most 0.1 | 0.0018 | 0.0010 | 0.0021 |
| sar_carry_model_gap, LSB | at most 0.1 | 0.015 | 0.013 | 0.018 |
| reset_release, LSB | at most 0.1 | 0.026 | 0.023 | 0.030 |
| reset_order, ns | at least 1 | 6.06 | 8.92 | 4.41 |
| v1_parasitic, C0 | at most 0.2 | 0.653 | 0.565 | 0.760 (missed) |
| gain_error (stretch), LSB | at most 2 | 4.79 | 4.19 | 5.51 (missed) |
| sar_order_dnl (stretch), mean + 3 sigma, LSB | at most 0.5 | | 0.925 at worst (missed) | |

| Corner | Samples that passed the bench's checks | DNL mean / max, LSB | INL mean / max, LSB | missing levels | largest held-out miss, LSB | largest fit residual, LSB |
|---|---|---|---|---|---|---|
| tt | 40 of 40 | 0.202 / 0.205 | 0.212 / 0.231 | 0 | 0.0036 | 0.0034 |
| ss_hot | 40 of 40 | 0.181 / 0.184 | 0.188 / 0.206 | 0 | 0.0031 | 0.0023 |
| ff_cold | 40 of 40 | 0.226 / 0.230 | 0.241 / 0.261 | 0 | 0.0043 | 0.0043 |

Every row holds on the extracted block but v1_parasitic. The DNL is four times the schematic's, and nearly all of it is systematic: the spread over the samples is under 0.01 LSB. It sits in the extracted weights, not in the parasitic on V1. At tt C(7) measures 63.95 units while C(1) to C(6) measure 0.3 % to 0.35 % above their units each, so C(1) to C(6) and C_T outweigh C(7) by about 0.1 unit and the midcode step reads 0.83 LSB. In the model with that run's weights (the tt weights.csv), setting every parasitic and coupling of V1, A and C_T's plate to zero leaves the DNL at 0.21 LSB, and a C_C smaller by P_V1 + P_A (0.38 units less) raises it to 0.45 LSB, so the trim that the plan names for p would not help here on its own. We have not traced which wiring adds to the small groups. The settling times doubled with the wiring and the drivers' drain capacitance but stay a tenth of the limit; TOP's drift over the last half of the window is at most 1.8e-4 LSB at ss_hot (review S5).

## The parasitic on V1

With Sd and Sd1 closed, V1 carries 0.565 C0 (ss_hot) to 0.760 C0 (ff_cold) besides C_B and C_C, against the 0.2 C0 of review S1, where the schematic gave 0.080 to 0.125 C0. The extracted netlist at ss_hot holds 20.6, 20.2 and 22.3 fF of wiring capacitance on V1, A and BOT_CT (summed over its capacitors), the largest parts V1 to VSS (12.2 fF), BOT_CT to VSS (7.1 fF), A to BOT_CT (7.1 fF) and A to VSS (5.8 fF). An extraction of the block without its control cell, made while it was drawn, gave 14.5, 16.7 and 17.6 fF, so most of it lies in the array's own channel and buses, which carry these plates from the west end of the top row, not in the wiring to the control cell. This is the first measurement and no fix has been tried: the row stays in signoff/pending with these figures. The plan names two ways out, shorter plate wiring for C_T, C_A, C_B and C_C, and a C_C smaller by the measured p; the second raised the model's DNL with these weights (section above), so the wiring comes first.

## Gain error against the hand formula

The same AC runs give TOP 2.215 C0 besides the units at tt (P_TOP with the 20 fF load, C0 = 55.6 fF), and the units on TOP sum to 129.0 C0. The hand formula 255 Cp / (C_TOP + Cp) gives 255 x 2.215 / 131.2 = 4.30 LSB, and the parasitic on V1 lowers the full-scale level by about 3p/4 more, 0.47 LSB at p = 0.62 C0: 4.77 LSB against the bench's 4.79 LSB at tt. 88.5 fF of TOP's wiring to VSS lies in the array cell alone (its extraction in a scratch configuration of the 8-bit array at 5.0 um units) and the rest in the wiring from the array's spine to the control cell's reset device. The gain-error row is a stretch row, so it gates nothing; it is missed.

## The older mismatch coefficient

The combined models that signoff loads give the MIM unit 0.47 %·um, the older libs.ref model 2.8 %·um, 0.56 % for a 5 um unit. `python studies/libs_ref_mismatch.py WEIGHTS` draws 2000 samples (seed 1) of unit mismatch about one run's extracted capacitor values, keeps that run's charge terms, and gives the levels from reset with the behavioural model. On the weights.csv of the nominal extracted runs above:

| Corner | DNL / INL mean + 3 sigma at 0.47 %·um | DNL / INL mean + 3 sigma at 2.8 %·um | missing levels |
|---|---|---|---|
| tt | 0.174 / 0.205 LSB | 0.320 / 0.329 LSB | 0 |
| ss_hot | 0.156 / 0.183 LSB | 0.314 / 0.309 LSB | 0 |
| ff_cold | 0.196 / 0.231 LSB | 0.329 / 0.355 LSB | 0 |

Under the older coefficient the block would still meet both 0.5 LSB rows. The Monte Carlo sigma of the DNL at its worst step, 0.1266 LSB at 2.8 %·um, lies within 0.2 % of the closed form's 0.1264 LSB (document "Closed-form sigma of DNL and INL"). At 0.47 %·um the study's figures lie under signoff's (0.207 against 0.174 LSB at tt), because the study draws only the units' mismatch about one nominal extraction.

## Couplings in the charge model

On the extracted block the plates that join V1 couple to plates that move with the code: BOT_CT 1.9 fF to BOT_C1 (their buses run side by side), A 7.1 fF to BOT_CT and 0.5 fF to BOT_C6, TOP 1.8 fF to V1. The model lumped them to VSS, so at ss_hot the fit stopped at a residual of 0.031 LSB with held-out misses of 0.059 LSB (a `signoff sim` run on the working tree of commit 60128a5). The charge model now carries each coupling as a capacitor of its own between the floating plate and the moving plate, a fourth AC run drives BOT_CT alone to separate them, and with them the extracted samples fit to 0.0043 LSB and meet their held-out codes to 0.0043 LSB. On the schematic every figure moved by at most 1e-5 LSB. Under the Sd1 fault, where Sd closes without Sd1, the switch charge is Sd's alone, and C_T's plate's coupling to V1 loads V1; both are in the model.

## Faults

signoff's fault runs on the extracted block catch all seven locked faults. The three schematic faults patch the behavioural model and the generators alike (the Sd1 patch reaches the layout through topology.CONTROLS, which the control cell's drawing reads); the four layout faults patch the array's and the driver's generators.

| Fault | Caught by | Result | Model |
|---|---|---|---|
| msb_unit_removed | spec:dnl | DNL 2.08 to 2.18 LSB in every sample (mean + 3 sigma 2.20 LSB at ff_cold), one missing level | about 2 LSB |
| sd1_tied_vss_dnl | spec:dnl | DNL 1.42 to 1.46 LSB in every sample | 1.66 LSB |
| sd1_tied_vss_levels | spec:missing_levels | 71 or 72 missing levels in every sample | 73 |
| top_bottom_short | lvs | port TOP lacks one unit's top plate: 106 nets in the layout against 107 | |
| finger_spacing | drc | poly.2 (164 places) and licon.2 (62 places) in the KLayout deck | |
| dummy_ring_removed | make check-rings | "dummy ring: the top plate of the unit at row 0, column 1 ... is on net $7, not VSS" | |
| guard_ring_removed | make check-rings | "guard ring: no p-tap (tap under psdm, outside nwell) in the cell" | |

Under the Sd1 fault the bench's own checks passed in that run with held-out misses up to 0.017 LSB at ff_cold, closer to the 0.02 LSB limit than the clean block's 0.0043. The cause was found on SG13G2, where the same misfit crossed the limit (report "gilcap_dac8 on ihp-sg13g2", section "Faults"). The bench counted C_T's plate's own capacitance in the parasitic of V1, and under the fault that plate stays on VSS. With the plate's parasitic as a term of its own, `signoff run signoff/dac8_sky130.toml` on commit e6906bb caught all seven faults again, the Sd1 fault runs fit to 0.0025 LSB with held-out misses of 0.0026 LSB at worst, and every row of the block without the fault moved by at most 0.003 LSB (sar_carry_model_gap now 0.016 LSB at worst). The sd1 figures lie under the model's 1.66 LSB and 73 levels because the extracted weights are not ideal units.

Under the Sd1 patch C_T's plate stays within 0.33 uV of VSS at code 1 and 37 uV at code 255 over 100 ns after the release at tt, against 1 mV, and without the patch it follows V1 (tests/test_dac_schematic.py::test_sd1_fault_keeps_ct_plate_on_vss).

## Three faults of the first schematic

The first schematic (commit 429065a) passed its own rows, but the linearity bench stopped every ss_hot sample and a few at the other corners. Runs of single samples with the bench's fit and a probe of each state's misfit found three causes, each confirmed by a run with the cause removed in a copy of the netlist before it went into the design.

- The driver's transmission-gate PMOS was a low-threshold device with its source on VREF. At VREF = VDD it has no gate drive when off, and a 2 um finger leaked 67 nA at ss_hot (an ngspice operating point of the device alone). The pull-down carried it, so every plate at 0 sat about 0.2 mV above VSS, and the levels lost 0.03 LSB of span that the charge model did not hold: held-out codes missed by up to 0.019 LSB against the 0.02 LSB of review S4. A standard-threshold PMOS leaks 0.04 nA there. It conducts little at VREF = VDD/2, where the low-threshold NMOS carries the current, so the NMOS is twice as wide as before and the driver keeps its row (1531 ohm at VDD/2 and 644 ohm at VDD at ss_hot, at most 2700, in `signoff run signoff/primitives_sky130.toml` on the working tree that became commit a197edc).
- At codes with D(0) = 0 C_A's plate follows TOP up to VREF, where Sd's off PMOS has no gate drive. At 0.35 um its low-threshold device leaked 5.1 nA at ss_hot, and TOP moved 0.0019 LSB in the last 30 ns of the hold at code 254. At 0.5 um it leaks 0.23 nA. A standard-threshold PMOS leaks less still, but Sd then reaches 1.6 MOhm at 1.0 V when slow and cold, so Sd keeps its low-threshold devices and is longer. Sd1's plate sits on VSS when it is open, so Sd1 keeps 0.35 um.
- D(0) was gated by RSTD, so at the release Sd1 closed and C_T's VSS NMOS opened while the drivers moved the plates. The odd levels from reset then scattered by up to 0.19 LSB between samples at ff_cold and tt, which no charge term could fit. With D(0) ungated the same samples fit to 0.004 LSB.

On the same sample headers, the first schematic and this one give: ss_hot sample 1, a held-out miss of 0.036 LSB and now 0.0025 LSB; ff_cold sample 2, a fit residual of 0.127 LSB and now 0.0041 LSB; tt sample 16, a fit residual of 0.030 LSB and now 0.0039 LSB. These are single runs of the bench's command on the two netlists, outside signoff.

## Hand calculations

Settling of the step from 127 to 128 at VREF = VDD/2 at ss_hot, the step where C(7)'s driver moves the most charge: its transmission gate is twice the primitive's widths, so about 1531 / 2 = 766 ohm from VREF, and the six falling groups' pull-downs (10 fingers of 0.5 um, about 3.3 kOhm each) give about 330 ohm. The unit is 61.3 fF there (v1_load bench), so C(7) of 64 units in series with the 63 falling units is 1.95 pF. Then tau = 1.1 kOhm x 1.95 pF = 2.1 ns, and ln 512 x tau = 13.4 ns. The settling bench's midcode step gives 11.5 ns at ss_hot on the schematic (fe58eb8) and 14.2 ns on the extracted block, which adds the drivers' drain capacitance and the wiring, against 40 ns. For the locked full-scale step every plate moves together, so only the small remainder of TOP's capacitance charges through the drivers, and the bench gives 2.22 ns on the schematic and 4.28 ns extracted.

Capacitance on V1 with Sd and Sd1 closed: Sd's two gate areas of 0.21 um2 and Sd1's of 0.147 um2 at about 8.3 fF/um2 give 5.9 fF, and the overlaps about 1 fF more, so about 7 fF or 0.15 C0 of 45.5 fF at ff_cold, where the unit is smallest. The v1_load bench measures 0.096 C0 (tt), 0.080 C0 (ss_hot) and 0.125 C0 (ff_cold), against the 0.2 C0 budget of review S1, and the linearity bench's AC run, which holds V1 at VREF/2 rather than at its level at code 1, gives 0.126, 0.104 and 0.151 C0. The schematic's devices carry no junction areas; the extracted block gives 0.565 to 0.760 C0 (section "The parasitic on V1").

## Rows on the schematic

These come from the runs on the schematic named at the top (fe58eb8, and 8c20019 for the carries).


| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| settling (locked), VREF = VDD, ns | at most 40, at ss_hot | 1.50 | 2.22 | 1.06 |
| vref_min, settling at VREF = VDD/2, ns | at most 40 | 1.49 | 2.69 | 0.98 |
| midcode step 127 to 128 at VDD/2, ns (no row) | | 5.37 | 11.5 | 1.84 |
| top_drift, LSB over the last half of the window | at most 0.1 | 3.0e-5 | 5.6e-5 | 1.0e-4 |
| top_drift_half, at VREF = VDD/2 | at most 0.1 | 8.7e-5 | 3.0e-5 | 1.3e-5 |
| carry_q1, 63 to 64 from reset, LSB | 0.5 to 1.5 | 1.022 | 1.020 | 1.026 |
| carry_mid, 127 to 128 | 0.5 to 1.5 | 1.033 | 1.028 | 1.040 |
| carry_q3, 191 to 192 | 0.5 to 1.5 | 1.044 | 1.038 | 1.054 |
| carry_model_gap, against the run's own model | at most 0.1 | 0.0019 | 0.0015 | 0.0020 |
| sar_carry_model_gap, the same in SAR order | at most 0.1 | 0.0078 | 0.0064 | 0.0098 |
| largest gap from reset against ideal units (no row) | | 0.044 | 0.038 | 0.054 |
| the same in SAR order (model 1.254, 1.004, 0.754 LSB; no row) | | 0.034 | 0.029 | 0.041 |
| reset_release, codes 1, 128, 255, LSB | at most 0.1 | 0.034 | 0.029 | 0.041 |
| reset_order, RSTD margin, ns | at least 1 | 4.73 | 6.98 | 3.51 |
| v1_parasitic, C0 | at most 0.2 | 0.096 | 0.080 | 0.125 |
| vref_min_dnl, nominal devices, LSB | at most 0.5 | 0.043 | 0.037 | 0.051 |
| vref_min_inl, nominal devices, LSB | at most 0.5 | 0.043 | 0.037 | 0.051 |
| vref_min_missing_levels | 0 | 0 | 0 | 0 |

The carries bench is the linearity bench run with `--carries --load-ff 20`: the same AC runs and fitted states, 20 fF on TOP, and in place of the held-out codes each carry's two codes from reset and its step in SAR order. The model of the run's own capacitor values and charge terms predicts every carry to 0.002 LSB from reset and to 0.010 LSB in SAR order. On the schematic the carries sit 0.02 to 0.05 LSB above one LSB, so the odd levels from reset lie that much below the model of ideal units; the fitted charge terms hold this offset, so the DNL includes it. Which device's charge makes it has not been traced. In SAR order the step lowers D(0), so Sd and Sd1 open after the release, a charge that the model has no term for; it stays within 0.010 LSB.

## Linearity on the schematic

The linearity bench (benches/linearity.py, src/gilcap/dac/linearity_bench.py) runs one ngspice process a sample. AC runs of the netlist (three on the schematic at fe58eb8, four since the couplings joined the model), with the block's inner nets made ports, give the capacitances of the sample. A short transient that resets before every state and holds each code while RST falls gives three charge terms (on TOP, on V1, and the switch charge when Sd and Sd1 close after the release), fitted over spare states. Codes 255, 254, 129 and 127 from reset, and 253 after 254, are held out, and the run stops when one misses by more than 0.02 LSB. The model then gives all 256 levels from reset and in SAR order.

| Corner | Samples that passed the bench's checks | DNL mean / max, LSB | INL mean / max, LSB | missing levels | largest held-out miss, LSB | largest fit residual, LSB |
|---|---|---|---|---|---|---|
| tt | 40 of 40 | 0.067 / 0.084 | 0.065 / 0.073 | 0 | 0.0042 | 0.0040 |
| ss_hot | 40 of 40 | 0.057 / 0.074 | 0.055 / 0.063 | 0 | 0.0028 | 0.0027 |
| ff_cold | 40 of 40 | 0.079 / 0.096 | 0.077 / 0.086 | 0 | 0.0048 | 0.0046 |

The locked rows read mean + 3 sigma: DNL at most 0.093 LSB and INL at most 0.086 LSB (ff_cold), no missing level in any sample, against 0.5 LSB and 0. The gain error (a stretch row) is at most 0.106 LSB against 2. The SAR-order rows (stretch) read 1.003 LSB, the error that review R2 describes. At VREF = VDD/2, without Monte Carlo, the DNL is at most 0.051 LSB.

A sample costs 2.1 to 2.7 s of CPU (user and system) on the schematic, measured with /usr/bin/time on the whole command at commit fe58eb8, one sample at each corner, each timed twice on an idle machine; review S3 asks for less than 2 s. ngspice spends 0.8 s reading the netlist (its rusage report at tt) and Python 0.2 s; the AC runs and the transient take the rest. Two changes cut it from 4.0 s at commit 429065a. numpy's BLAS started a thread a core and spun them, 0.7 s of CPU a sample, so the command now runs with OMP_NUM_THREADS=1 and OPENBLAS_NUM_THREADS=1. The transient runs at reltol=3e-3 and trtol=50, which took 1.6 to 2.0 s of ngspice CPU against 4.9 s at reltol=1e-3 on the ss_hot sample. On one sample at each corner (tt sample 16, ss_hot sample 1, ff_cold sample 2) these options put every level within 0.0006 LSB of a run at reltol=1e-5, trtol=1 and a 5 ns largest step, which took 21 to 27 s. A reset of 250 ns and a hold of 150 ns, tried at ss_hot, left TOP 0.012 LSB off VSS at the end of a reset, so the bench keeps 400 ns and 250 ns. On the extracted netlist (816 wiring capacitors) a sample costs 2.7 to 3.1 s of CPU (user and system, the whole command with /usr/bin/time at commit dda509d on one core of a machine whose other cores ran CI, the same three samples each timed twice), against the 2 s of review S3.
