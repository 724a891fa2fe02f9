# gilcap_dac8 on ihp-sg13g2

This report holds gilcap_dac8 on SG13G2, built from the same source as the sky130A block, and every row of signoff/dac8_sg13g2.toml on the extracted block. Unless a section names another run, its figures come from `signoff run signoff/dac8_sg13g2.toml` on commit e6906bb (drc, lvs and pex, 3 corners, 40 Monte Carlo samples for the locked linearity rows, and the seven locked faults). That run caught all seven faults, and its only open row is v1_parasitic. It also named two rows of signoff/pending that no longer fail, and those rows have since been removed. An earlier run on commit 503048f, before C_T's plate had a parasitic of its own in the charge model, gave the same rows to within 0.001 LSB but did not catch the two Sd1 faults (section "Faults").

## The circuit

The schematic is rendered from the template of the sky130A block. Only the sizes in the kit's [dac8] table differ.

| Part | Size |
|---|---|
| array | one gilcap_cap_array (common centroid, 5.0 um cap_cmim units), 131 units and 66 dummies |
| drivers | one gilcap_driver a binary group and one for C_B (D tied to VDD). The 64-unit group's driver has 8 fingers of 2 um (NMOS) and 4 um (PMOS), l = 0.13 um, and a 4 um pull-down. A group of u units gets max(1, round(8 u / 64)) fingers |
| Sd, Sd1 | gilcap_switch at 0.3 and 0.3 um, l = 0.13 um, one finger each |
| D(0) path | D(0) drives Sd. A cross-coupled NOR pair from D(0) drives Sd1 and, from its complement, C_T's 0.3/0.13 um NMOS to VSS |
| reset | sg13_lv_nmos to VSS on TOP (1.0/0.13 um), V1 and A (0.3/0.13 um), gate RST |
| delay | RST to RSTD through four inverters with two 8 x 8 um MOS loads |

The kit has no low-threshold core device, so every device is sg13_lv_nmos or sg13_lv_pmos. The drivers are twice the primitive gilcap_driver. At the primitive's size the step from code 127 to 128 at VREF = VDD/2 took 61.5 ns to settle on the schematic when slow and cold (ss, 1.08 V, -40 C). At twice the size it took 31.6 ns. Widening Sd and Sd1 to 1 um left that time at 61.5 ns. These three figures come from `signoff sim studies/crossings_dac8_sg13g2.toml settling --schematic --corner ss_cold` on scratch netlists rendered while the size was chosen, and those netlists were not kept.

## The layout

gilcap.layout.dac draws the block on both kits. On SG13G2 the kit's [dac] table puts the drivers' rails and the channel's tracks on Metal1, the buses on Metal2, the links on Metal3, the rails over the drivers on Metal4, and the top-plate wiring on TopMetal2. The array's plates leave it on Metal4 and step down to Metal2 over the guard ring. A driver whose output lies over the buses takes it down on Metal3. The drivers keep NBL.b (1.5 um) apart, because their ntap1 PCells draw nBuLay at the cell edges. The control cell gilcap_dac8_ctrl (39.0 x 9.8 um) is drawn from the kit's PCells with the floorplan of the sky130A cell.

| Figure | Value |
|---|---|
| block | 161.64 x 156.73 um, 25334 um2 (row area, at most 30000) |
| array alone | 107.03 x 117.11 um, 12534 um2 |
| block area per active unit | 193 um2 (131 units) |
| drc, lvs, pex | pass. lvs matches 429 devices and 13 ports |
| `make check-rings KIT=ihp-sg13g2` | pass on the block: 196 sites on 14 rows and 14 columns, every outer site a dummy on VSS, a closed p-tap ring |
| `make ihp-rules` (LU.b and the space beside wide lines) | pass on the block: 104 N+ areas near 10 substrate ties, 153 wide lines |
| `make lvs-klayout` (the kit's KLayout deck) | match: 196 cap_cmim, 107 nmos, 93 pmos, 9 ntap1, 10 ptap1 |

The last three rows come from runs on the same layout outside signoff. The KLayout deck puts the n-well of the control cell and its two switches into one well with one ntap1, and gilcap.checks.klayout_lvs writes the reference netlist in that form (report "KLayout LVS of the SG13G2 primitives").

## Rows on the extracted block

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| dnl (locked), mean + 3 sigma of 40 samples, LSB | at most 0.5 | 0.326 | 0.308 | 0.348 |
| inl (locked), mean + 3 sigma, LSB | at most 0.5 | 0.383 | 0.356 | 0.414 |
| missing_levels (locked), in every sample | 0 | 0 | 0 | 0 |
| settling (locked), VREF = VDD, ns | at most 40, at ss_hot | 2.03 | 3.34 | 1.31 |
| vref_min, settling at VREF = VDD/2, ns | at most 40 | 2.60 | 4.73 | 1.56 |
| midcode step 127 to 128 at VDD/2, ns (no row) | | 4.98 | 10.2 | 2.42 |
| vref_min_dnl / vref_min_inl, nominal devices, LSB | at most 0.5 | 0.309 / 0.332 | 0.289 / 0.307 | 0.330 / 0.361 |
| vref_min_missing_levels | 0 | 0 | 0 | 0 |
| top_drift, LSB | at most 0.1 | 1.1e-4 | 9.8e-4 | 6.5e-6 |
| top_drift_half, LSB | at most 0.1 | 1.4e-4 | 1.1e-3 | 1.1e-5 |
| carry_q1 / carry_mid / carry_q3, LSB | 0.5 to 1.5 | 1.009 / 0.724 / 0.806 | 1.010 / 0.744 / 0.813 | 1.008 / 0.700 / 0.797 |
| carry_model_gap, LSB | at most 0.1 | 0.0014 | 0.0016 | 0.0013 |
| sar_carry_model_gap, LSB | at most 0.1 | 0.0022 | 0.0012 | 0.0024 |
| reset_release, LSB | at most 0.1 | 0.017 | 0.016 | 0.017 |
| reset_order, ns | at least 1 | 8.26 | 13.3 | 5.33 |
| v1_parasitic, C0 | at most 0.2 | 1.094 | 0.998 | 1.204 (missed) |
| gain_error (stretch), LSB | at most 2 | 4.82 | 4.41 | 5.30 (missed) |
| sar_order_dnl (stretch), mean + 3 sigma, LSB | at most 0.5 | 0.934 | 0.935 | 0.936 (missed) |

| Corner | Samples that passed the bench's checks | DNL mean / max, LSB | INL mean / max, LSB | missing levels | largest held-out miss, LSB | largest fit residual, LSB |
|---|---|---|---|---|---|---|
| tt | 40 of 40 | 0.307 / 0.338 | 0.329 / 0.368 | 0 | 0.0013 | 0.0003 |
| ss_hot | 40 of 40 | 0.289 / 0.320 | 0.306 / 0.344 | 0 | 0.0022 | 0.0023 |
| ff_cold | 40 of 40 | 0.328 / 0.361 | 0.357 / 0.396 | 0 | 0.0015 | 0.0006 |

Every row holds on the extracted block but v1_parasitic. As on sky130A, the DNL is mostly systematic. Its spread over the samples is about 0.006 LSB, and the nominal block already reads 0.31 LSB at tt. At tt C(7) measures 63.935 units while C(1) to C(6) measure 0.03 % to 0.41 % above their units, so the midcode step reads 0.72 LSB. The extracted netlist puts 40.0, 21.7, 11.2, 5.95, 3.08, 1.65 and 0.72 fF of wiring between TOP and the plates of C(7) down to C(1), 0.63 fF a unit for C(7) and up to 0.83 fF a unit for C(2). Issue 18 redraws this wiring.

In the first run of this configuration, on the working tree that became commit 6f0f5b3, one ff_cold sample stopped with "Timestep too small" at the bench's loose tolerances. The bench now repeats such a run once at ngspice's own truncation error. In the run above every sample passed, and two ff_cold samples took the repeat.

## The parasitic on V1

With Sd and Sd1 closed, V1 carries 0.998 C0 (ss_hot) to 1.204 C0 (ff_cold) besides C_B and C_C, about 43 fF at every corner, against the 0.2 C0 of review S1. The schematic gives 0.085 to 0.103 C0 (`signoff sim signoff/dac8_sg13g2.toml settling v1_load reset_release` on the schematic of commit cbb9307). The extracted netlist holds 17.2, 28.2 and 35.7 fF of wiring capacitance on V1, A and BOT_CT. The largest parts are A to BOT_CT (14.1 fF), BOT_CT to VSS (11.4 fF), V1 to VSS (9.8 fF), A to VSS (5.9 fF) and BOT_CT to BOT_C1 (4.7 fF). The plates of C_A and C_T run as on sky130A through the array's channel and buses, and on SG13G2 the buses are Metal4 at 0.59 um pitch inside the array, so the two plates couple to one another more. No fix has been tried. The row stays in signoff/pending, and issue 18 takes the plates straight to the control cell.

## Gain error against the hand formula

At tt the AC runs give TOP 2.139 C0 besides its units (P_TOP with the 20 fF load, C0 = 38.96 fF), and the units on TOP sum to 129.00 C0. The hand formula 255 Cp / (C_TOP + Cp) gives 255 x 2.139 / 131.14 = 4.16 LSB. The parasitic on V1 lowers the full-scale level by about 3p/4 more, 0.77 LSB at the bench's p = 1.03 C0. Together that is 4.93 LSB against the bench's 4.82 LSB at tt. The extracted netlist holds 62.1 fF from TOP to VSS. The gain-error row is a stretch row, so it gates nothing. It is missed.

## Hand calculation of the midcode step

The step from 127 to 128 at VREF = VDD/2 at ss_hot moves the most charge through C(7)'s driver. Its transmission gate is twice the primitive's, about 1154 / 2 = 577 ohm from VREF (row driver_ron_ref_mid of the primitive at ss_hot, report "Primitive library figures"). The six falling groups' pull-downs are 10 fingers of 0.5 um, about 557 x 4 = 2.2 kOhm each from the primitive's 2 um, so about 223 ohm together. C(7) of 64 units in series with the 63 falling units is 31.75 units, 1.36 pF at the extracted unit of 42.73 fF. Then tau = 800 ohm x 1.36 pF = 1.09 ns, and ln 512 x tau = 6.8 ns. The settling bench gives 10.2 ns on the extracted block, which adds the drivers' drain capacitance, the wiring and TOP's own 2 C0, against 40 ns.

## Faults

signoff's fault runs on the extracted block catch all seven locked faults.

| Fault | Caught by | Result | Model |
|---|---|---|---|
| msb_unit_removed | spec:dnl | DNL mean + 3 sigma up to 2.34 LSB (ff_cold), against 0.5 | about 2 LSB |
| sd1_tied_vss_dnl | spec:dnl | DNL 1.25 to 1.30 LSB in every sample | 1.66 LSB |
| sd1_tied_vss_levels | spec:missing_levels | 71 missing levels in every sample | 73 |
| top_bottom_short | lvs | port TOP lacks one cap_cmim top plate, 106 nets in the layout against 107 | |
| finger_spacing | drc | Act.b in 208 places | |
| dummy_ring_removed | make check-rings | "dummy ring: the top plate of the unit at row 0, column 1 ... is on net $7, not VSS" | |
| guard_ring_removed | make check-rings | "guard ring: no p-tap (Activ under pSD, outside NWell) in the cell" | |

The finger-spacing patch moves the sky130A driver's fingers. On SG13G2 the kit's PCells set the finger pitch inside a device, so the patch puts each driver's devices 0.25 um closer together than Act.b allows.

The run on commit 503048f did not catch the two Sd1 faults. Under the fault the linearity bench's weight fit stopped at a residual of 0.0218 to 0.0224 LSB against its 0.02 LSB limit (review S4) in 115 of 120 runs, so neither row had a value. The faulted block's odd levels rose about 0.045 LSB more steeply from code 1 to code 253 than the model said. On sky130A the same fault left held-out misses of up to 0.017 LSB, just inside the limit, and the cause had not been traced. Three single runs of the bench's command on tt sample 1 of the fault run ruled out the hold and the AC bias. A 100 ns hold in place of 250 ns stopped on the bench's own settling check. Holding V1 and A at VREF/5 rather than VREF/2 in the AC runs left 0.0224 LSB, and holding BOT_CT at VSS in the V1 run left 0.0218 LSB. Refitting the levels of that run with each capacitor of the model scaled in turn showed that P_V1 at 0.45 of its measured value fits them to 0.0003 LSB, 0.39 C0 less. That is C_T's plate's own capacitance to VSS and to the nets outside the bench, which the bench now measures as 0.378 C0 on the same sample. The bench counted that capacitance in P_V1, which is right whenever Sd1 joins the plate to V1 but wrong under the fault, where the plate stays on VSS at odd codes. The model now carries it as P_CT, measured from the AC run that drives C_T's plate alone. On the block without the fault every level from reset is unchanged, and the rows above moved by at most 0.001 LSB. Under the fault the samples now fit to 0.0013 LSB at worst, with held-out misses of 0.0022 LSB at worst.

## Crossing corners

The crossing corners of the extracted block are in the report "Crossing corners of the primitives", section "gilcap_dac8 on ihp-sg13g2".

## Linearity bench CPU

A sample costs 4.2 to 4.3 s of CPU (user and system) on the extracted block. This was measured with /usr/bin/time on the whole command, pinned to one core, for sample 1 at each corner of the run on commit 503048f. On sky130A the figure is 2.7 to 3.1 s, and review S3 asks for 2 s. The PSP model of SG13G2, loaded as OSDI, costs more a device evaluation than BSIM4 does.

## The two kits side by side

| Figure | sky130A | ihp-sg13g2 |
|---|---|---|
| supply at tt / ss_hot / ff_cold, V | 1.8 / 1.62 / 1.98 | 1.2 / 1.08 / 1.32 |
| unit | 5.0 um cap_mim_m3_1, 55.6 fF at tt | 5.0 um cap_cmim, 39.0 fF at tt |
| MSB driver gate NMOS / PMOS, l | 16 / 32 um, 0.35 um (low-threshold NMOS) | 16 / 32 um, 0.13 um |
| Sd, Sd1 | 0.42 / 0.42 um, l = 0.5 and 0.35 um, low-threshold | 0.3 / 0.3 um, l = 0.13 um |
| block area, um2 | 19364 | 25334 |
| area per active unit, um2 | 148 | 193 |
| DNL / INL mean + 3 sigma, worst corner, LSB | 0.232 / 0.274 | 0.348 / 0.414 |
| settling at ss_hot, VDD / VDD/2 / midcode, ns | 4.28 / 5.01 / 14.2 | 3.34 / 4.73 / 10.2 |
| V1 parasitic, C0 | 0.565 to 0.760 (missed) | 0.998 to 1.204 (missed) |
| gain error, LSB (stretch) | 4.19 to 5.51 (missed) | 4.41 to 5.30 (missed) |
| SAR-order DNL, LSB (stretch) | 0.925 (missed) | 0.936 (missed) |
| faults caught | 7 of 7 | 7 of 7 |
| linearity sample CPU, s | 2.7 to 3.1 | 4.2 to 4.3 |

The sky130A column is from the report "gilcap_dac8 on sky130A" (the run on the working tree that became commit 8776707).
