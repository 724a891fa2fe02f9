# Design notes of gilcap_dac8

gilcap_dac8 is the 8-bit reduced-capacitance DAC of Purushothaman and Parikh (Section 2): a 7-bit binary array of 64, 32, 16, 8, 4, 2 and 1 units whose top plates form TOP, and three extra units C_T, C_A and C_B with C_C on a second floating node V1, which stand in for the 128-unit MSB capacitor. The bottom plates are driven to VREF or VSS by gilcap_driver, and Sd and Sd1, both closed when D(0) is 1, are gilcap_switch cells. The block is built and extracted on sky130A and on ihp-sg13g2, and every row of its two configurations is read on the extracted block (reports "gilcap_dac8 on sky130A" and "gilcap_dac8 on ihp-sg13g2"). These notes hold the rules that the build follows beyond the plan and the rows that measure them. The rows of the first two rules, reset_release, reset_order and the vref_min rows, are met on both kits. The one row of the block that is missed on both, v1_parasitic, stays in signoff/pending (section "The parasitic on V1" of either report).

## Reset and release

During reset every capacitor is discharged: TOP, V1 and the floating plate of C_A are held on VSS and every bottom plate is driven to VSS. The conversion must start with TOP, V1 and C_A floating before any bottom plate moves, because charge that leaves TOP while a plate moves is lost. At code 128 a move of the MSB group by 1 % of VREF before TOP opens costs about 1.25 LSB (64 of the 131 units, 1 % of VREF, with an LSB of VREF/256), and the loss differs between groups with different drivers, so it appears as DNL.

We therefore open the reset switches of TOP, V1 and C_A directly on RST falling, and free the bottom-plate drivers only from a delayed copy of RST. The delay must exceed the time that the reset switches take to turn off at the slow corner, including the NMOS that conducts until RST has fallen below its threshold.

The block does this with a delay of four inverters and two 8 x 8 um MOS loads from RST to RSTD, which holds the drivers. The linearity bench holds each code on D while RST falls, so that a wrong order shows as an error. A bench that applies the code after the release would hide it. The reset_release bench compares the levels of codes 1, 128 and 255 held on D while RST falls with the same codes applied after the release. Row reset_release bounds the largest difference by 0.1 LSB, and row reset_order asks that RSTD falls at least 1 ns after RST has reached a tenth of VDD.

| Kit | reset_release, tt / ss_hot / ff_cold, LSB | reset_order, tt / ss_hot / ff_cold, ns | Run |
|---|---|---|---|
| sky130A | 0.026 / 0.023 / 0.030 | 6.06 / 8.92 / 4.41 | `signoff run signoff/dac8_sky130.toml` on the working tree that became commit 8776707 |
| ihp-sg13g2 | 0.017 / 0.016 / 0.017 | 8.26 / 13.3 / 5.33 | `signoff run signoff/dac8_sg13g2.toml` on commit e6906bb |

Both come from the section "Rows on the extracted block" of the kit's report. On sky130A a later run on commit e6906bb moved no row of the block by more than 0.003 LSB.

RST must stay high until TOP is back on VSS: RST ties TOP to VSS as it rises, but RSTD brings the bottom plates to VSS only after the delay of its four inverters, so a reset from a high code, or a code applied early in the reset, first drives TOP below VSS, and TOP returns only through its reset device. The linearity bench holds RST for 400 ns, with each code applied as RST reaches its high level on an array that still holds the previous code, and fails a sample whose TOP ends a reset more than 0.002 LSB from VSS; every sample passed that check at tt, ss_hot and ff_cold on both kits in the runs of the table above (40 of 40 at each corner, section "Rows on the extracted block" of each kit's report), so our runs support a reset of 400 ns. A reset of 40 ns fails at ss_hot on ihp-sg13g2, because the next level then depends on the code before the reset.

## Reference range

The port table allows VREF up to VDD, and the configurations take VDD/2 as its least value. A driver whose only path to VREF is a PMOS with its gate at VSS has a source-gate voltage of VREF, which near the threshold leaves the plates creeping towards VREF. A probe (studies/vref_probe.py, sky130A ss, 1.62 V, 125 C, VREF = 0.9 V, a 4/0.15 um PMOS into 64 units of 36 fF) reached 0.445 V of 0.9 V 40 ns after the driver turned on.

The driver must therefore conduct at the minimum VREF. gilcap_driver passes VREF through a transmission gate, whose NMOS carries the current where the PMOS has little gate drive, and on sky130A that NMOS is a low-threshold device. The settling bench and the linearity bench run at VREF = VDD/2 as well as at VREF = VDD. Row vref_min bounds the settling at VDD/2 by 40 ns, and rows vref_min_dnl, vref_min_inl and vref_min_missing_levels hold the linearity there with nominal devices to the locked limits.

| Kit | vref_min, tt / ss_hot / ff_cold, ns | vref_min_dnl / vref_min_inl at tt, ss_hot and ff_cold, LSB | missing levels |
|---|---|---|---|
| sky130A | 3.04 / 5.01 / 2.10 | 0.207 / 0.215, 0.185 / 0.189, 0.232 / 0.244 | 0 |
| ihp-sg13g2 | 2.60 / 4.73 / 1.56 | 0.309 / 0.332, 0.289 / 0.307, 0.330 / 0.361 | 0 |

These come from the same runs and sections as the table above. SG13G2 has no low-threshold core device, and when slow and cold, a crossing corner outside the specification's, its PMOS is off at mid-supply. The extracted SG13G2 block then settles the step from 127 to 128 at VDD/2 in 42.7 ns against 40 (`signoff sim studies/crossings_dac8_sg13g2.toml settling linearity` on commit 503048f, report "Crossing corners of the primitives", section "gilcap_dac8 on ihp-sg13g2"). That case stays in signoff/pending as gilcap:study:crossings.

## Switch conduction at mid-supply

V1 lies between VREF/4 and 3 VREF/4 during conversion (from reset, V1 = VREF/4 + V_TOP/2 for the proposed array), so Sd and Sd1 must conduct at mid-supply. The switch row of the primitive library measures the on-resistance there. Its crossing-corner runs are in the report "Crossing corners of the primitives". On SG13G2 at ss_cold the switch misses that row, 17.8 kOhm at best against 5 kOhm, for the reason the driver does above (section "The switch when slow and cold" of that report), and the miss is part of the same pending row.
