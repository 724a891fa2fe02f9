# Primitive library figures

Figures of gilcap_mim_unit and gilcap_switch at the default sizes of each kit, from `signoff run signoff/primitives_sky130.toml` and `signoff run signoff/primitives_sg13g2.toml` as run by `make test` in a clean clone at commit 0adf043 on 2026-12-25. Both runs ended in SIGNOFF PASS (drc, lvs, pex and spec). The lock check was not applicable in that clone, which has no copy of the specification's lock beside it. In the working tree the same runs also passed lock.

## Sizes

| Cell | sky130A | ihp-sg13g2 |
|---|---|---|
| gilcap_mim_unit | 4 x 4 um cap_mim_m3_1 (capm on met3, via3 array to met4) | 5 x 5 um cap_cmim (SG13_dev PCell, MIM on Metal5, TopMetal1) |
| gilcap_switch, gate | nfet_01v8_lvt 4 um and pfet_01v8_lvt 8 um, l = 0.35 um, 4 fingers | sg13_lv_nmos 4 um and sg13_lv_pmos 8 um, l = 0.13 um, 1 finger |
| gilcap_switch, inverter | nfet_01v8 0.42 um, pfet_01v8 0.84 um, l = 0.15 um | 0.3 um and 0.6 um, l = 0.13 um |

The sky130A gate uses low-threshold devices because the standard ones hardly conduct at mid-supply when slow and cold (see the report "Crossing corners of the primitives"). Their shortest PMOS is 0.35 um.

## Layout

| Figure | sky130A | ihp-sg13g2 |
|---|---|---|
| gilcap_mim_unit.area_um2 | 24.31 | 44.64 |
| gilcap_mim_unit.wiring_fF | 3.08 | 2.16 |
| gilcap_switch.area_um2 | 26.17 | 39.00 |
| gilcap_switch.wiring_fF (parasitics "rc") | 8.96 | 5.81 |

## Specification rows

| Row | Limit | Corner | sky130A | ihp-sg13g2 |
|---|---|---|---|---|
| unit_mismatch (locked), sigma/mean of 40 samples | at most 0.5 % | tt | 0.126 % | 0.186 % |
| | | ss_hot | 0.125 % | 0.186 % |
| | | ff_cold | 0.128 % | 0.185 % |
| switch_ron (own), ohm | at most 5000 | tt | 950 | 1072 |
| | | ss_hot | 1654 | 2273 |
| | | ff_cold | 538 | 505 |

The switch_ron limit is what the DAC's settling needs. Sd and Sd1 each carry the charge of at most four units (C_A or C_T with C_B, C_C and the series path into TOP). With a unit of up to 80 fF, 5 kOhm gives a time constant of 1.6 ns, and 0.5 LSB at 8 bits (ln 512 = 6.2 time constants) is reached in 10 ns, a quarter of the 40 ns settling limit. The rest is left to the bottom-plate drivers and to extraction.

## Hand checks

The unit capacitance at tt (unitcap bench, extracted, from the crossing-corner run of the same commit) is 36.47 fF on sky130A and 39.45 fF on SG13G2. By hand, sky130A gives 2.0 fF/um2 x (4 + 0.15 um)^2 = 34.4 fF from the model's area term and its 0.15 um edge growth, and SG13G2 gives 1.5 fF/um2 x 25 um2 + 0.04 fF/um x 20 um = 38.3 fF. The rest of each figure is the extracted wiring from TOP to ground.

The unit sigma by Pelgrom's law is 0.47 %·um / 4.15 um = 0.113 % on sky130A and 1 %·um / 5 um = 0.200 % on SG13G2. The measured sigmas lie 11 % above and 7 % below these, within the standard error of about 11 % of a sigma from 40 samples.

## The capacitor array and the guard ring

Each primitive configuration holds one gilcap_cap_array, the 4-bit proposed array: C(3), C(2) and C(1) of 4, 2 and 1 units, C_T and C_A on TOP, and C_B and C_C on V1, each group with its own bottom-plate port. Its figures below come from `signoff run signoff/primitives_sky130.toml` and `signoff run signoff/primitives_sg13g2.toml` on the working tree at commit 8abd0c7, before the clean-clone CI run of the same commit. Both runs ended in SIGNOFF PASS, with drc, lvs, pex, spec and the three faults of the array.

| Figure | sky130A | ihp-sg13g2 |
|---|---|---|
| unit | 4 x 4 um | 5 x 5 um |
| unit pitch, x and y | 5.48 and 6.465 um | 6.68 and 8.29 um |
| sites, dummy ring included | 5 rows of 7 | 5 rows of 7 |
| gilcap_cap_array.area_um2 | 1510.8 | 2461.2 |
| gilcap_cap_array.wiring_fF | 96.4 | 133.2 |

The x pitch is set by capm.11 on sky130A (capm to unrelated met3, 1.34 um, plus the 0.14 um of met3 round capm) and by TM1.b on SG13G2 (1.64 um between the top plates, which the PCell draws 0.02 um past MIM). The y pitch leaves room for five tracks under the row on sky130A, and on SG13G2 for the TopMetal1 pad of the TopVia1 that ties a dummy's top plate to its bottom plate.

The cap_array bench drives TOP, then V1, with the bottom ports on AC ground and prints each group's capacitance to its top net. At tt, after extraction (the run.log of each signoff run):

| Group | Units | sky130A, fF | ihp-sg13g2, fF |
|---|---|---|---|
| C3 | 4 | 144.40 | 155.55 |
| C2 | 2 | 72.18 | 77.70 |
| C1 | 1 | 36.13 | 38.93 |
| CT | 1 | 36.12 | 38.90 |
| CA | 1 | 36.17 | 38.91 |
| CB (to V1) | 1 | 36.07 | 38.83 |
| CC (to V1) | 1 | 36.10 | 38.85 |
| ratio_err_pct, groups of several units | | 0.046 % | 0.070 % |
| single_err_pct, single units | | 0.184 % | 0.134 % |

The array_ratio row judges ratio_err_pct at tt against 0.1 %. The 64-unit group of gilcap_dac8 weighs 128 LSB, so 0.1 % there moves the midcode step by 0.13 LSB, a quarter of the DNL limit. A single unit weighs at most 2 LSB, so its 0.2 % is worth 0.004 LSB, and it is printed without a row. The crossing corners give at most 0.054 % on sky130A and 0.077 % on SG13G2 (report "Crossing corners of the primitives").

As a second simulation, `signoff sim signoff/primitives_<tag>.toml cap_array --corner tt --schematic` at commit 8abd0c7 prints 34.445 fF for every single unit and 137.78 fF for C3 on sky130A, and 38.30 fF and 153.20 fF on SG13G2. By hand the schematic unit is 2.0 fF/um2 x (4 + 0.15 um)^2 = 34.4 fF on sky130A and 1.5 fF/um2 x 25 um2 + 0.04 fF/um x 20 um = 38.3 fF on SG13G2. Extraction adds 1.66 fF a unit on sky130A and 0.58 fF on SG13G2.

The placement figures are in the report "Placement of the capacitor array". In common_centroid style every group of two or more units lies 0.5 pitch from the centre of the active sites for N = 4, 8 and 10, all in y, because the edge row of C_T, C_A, C_B and C_C sits above a core that is centred on itself. In row style the worst such group is 1.1 to 6.4 pitches off.

The array's three faults are caught in both configurations: the dummy ring left out (`make check-rings` says "dummy ring"), the guard ring left out ("guard ring"), and the units 0.2 um closer than the rule (drc).

gilcap_guard_ring is a p-tap ring (port VSS) or an n-tap ring over an n-well that fills it (port VDD). sky130A draws tap, licon, li, mcon and met1 with the implant, and SG13G2 places four ptap1 or ntap1 bars with Metal1 patches at the corners, where the PCells stop their Metal1 short. The least sides are 1.21 um on sky130A, 2.34 um for the p ring on SG13G2 and 2.525 um for the n ring, whose n-well must be wide enough for the nBuLay that the deck generates under it to close the hole inside the bars' own. Both rings passed drc and pex at 12 x 8 um in a run of both primitive configurations with them listed. signoff's lvs refused them there with "the schematic holds no device", which it says of any analog cell without devices, so the rings are not listed in the configurations and stay on a 'tool:' row of signoff/pending. The p ring is signed off inside gilcap_cap_array.

## The differential pair and the mirror

gilcap_diffpair and gilcap_mirror are NMOS cells of the kit's core device (nfet_01v8, sg13_lv_nmos), each one row of 2-finger units that share their drain, with a dummy gate at each end and a p-tap gilcap_guard_ring round the row as the body tie. The pair's units go A B B A, so each side's centroid is the row's centre, and the mirror spreads its input units evenly among the output units. sky130A draws our own geometry, and SG13G2 places one nmos PCell for the row and routes its fingers. The figures come from `signoff run signoff/primitives_sky130.toml` and `signoff run signoff/primitives_sg13g2.toml` on the working tree that became commit 698683a, both ending in SIGNOFF PASS, and from `make lvs-klayout KIT=ihp-sg13g2` and `make ihp-rules` on the same tree, which passed both cells.

| Figure | sky130A | ihp-sg13g2 |
|---|---|---|
| gilcap_diffpair size, each side | 32 um in 8 fingers of 4 um, l = 1 um | the same |
| gilcap_diffpair.area_um2 | 223.4 | 273.5 |
| gilcap_diffpair.wiring_fF | 30.2 | 28.6 |
| gilcap_mirror size | input 4 fingers of 1 um, output 8, l = 8 um | input 4 fingers of 0.5 um, output 8, l = 10 um |
| gilcap_mirror.area_um2 | 613.8 | 851.9 |
| gilcap_mirror.wiring_fF | 51.5 | 63.7 |

The diffpair bench holds both drains at VDD/2 with the gates at a common mode of VDD/2 and a 10 uA tail, sweeps the differential input and prints vos_mv where the drain currents cross. The mirror bench feeds 5 uA into IN with OUT at VDD/2 and prints ratio_err_pct. Both rows take 40 Monte Carlo samples at every corner on the extracted cells:

| Row | Limit | Corner | sky130A | ihp-sg13g2 |
|---|---|---|---|---|
| pair_offset, sigma of vos_mv | at most 2 mV | tt | 0.892 mV | 0.682 mV |
| | | ss_hot | 0.899 mV | 0.678 mV |
| | | ff_cold | 0.889 mV | 0.684 mV |
| mirror_ratio, mean minus and plus 3 sigma | -10 to 10 % | tt | -1.50 to 1.62 % | -2.07 to 1.78 % |
| | | ss_hot | -1.41 to 1.13 % | -3.04 to 0.39 % |
| | | ff_cold | -1.57 to 2.22 % | -1.06 to 3.28 % |

The pair_offset limit is the 2 mV offset sigma of the next release's buffer, whose input stage the pair is. The pair is sized to about 1 mV to leave room for the buffer's load. The mirror_ratio limit rests on our own plan of a 40 uA buffer, 10 uA under its 50 uA quiescent row, where a ratio error of 10 % uses 4 uA.

The Pelgrom estimate sqrt(2) A_VT / sqrt(W L) (src/gilcap/pelgrom.py) reads A_VT from the model files that signoff loads. sky130A gives 3.356 mV·um in models_global.spice, scaled by the delvto formula of the nfet_01v8 model to 3.684 mV·um for a 4 x 1 um finger, so 0.921 mV for the pair. SG13G2 gives 3.9 mV·um in sg13g2_moslv_mismatch.lib, so 0.975 mV. The extracted sky130A sigma lies 3 % under the estimate. The extracted SG13G2 sigma lies 30 % under it. With the same seeds `signoff sim signoff/primitives_sg13g2.toml diffpair --corner tt --schematic --samples 40` gives 0.854 mV, because the extracted netlist lists the fingers in another order and each seed then draws for other devices. A sigma from 40 samples has a standard error of about 11 %, so the three figures are draws of one sigma near the estimate. tests/test_pelgrom.py holds a 60-pair ngspice Monte Carlo to between 0.7 and 1.4 of the estimate on each kit. For the mirror the same law gives a sigma of 0.55 % on sky130A and 0.75 % on SG13G2 (threshold, width and current-factor terms), or 1.65 % and 2.25 % at 3 sigma, against the measured spreads above.

At the crossing corners without mismatch the pair's offset is 0.000 mV and the mirror's error lies within -1.12 and +1.44 % (report "Crossing corners of the primitives").

## The bottom-plate driver

gilcap_driver drives one bottom plate. With HOLD high OUT sits on VSS whatever D is, and with HOLD low D selects VREF or VSS. A NAND of D and the inverted HOLD feeds a cross-coupled pair of NOR gates, so the transmission gate from VREF and the NMOS to VSS are never on together, and an inverter drives the gate's PMOS. On sky130A the gate has a low-threshold NMOS and a standard-threshold PMOS, and on SG13G2 the switch's devices; the logic uses the kit's core devices. The PMOS's source is on VREF, which may equal VDD, where an off low-threshold PMOS has no gate drive and leaked 67 nA a 2 um finger at ss_hot into the pull-down (report "gilcap_dac8 on sky130A"); a standard-threshold one leaks 0.04 nA. Both kits draw an NMOS row over a p-tap and a PMOS row under an n-tap, the six logic gates first and the output fingers last, with three bands of met2 tracks between the rows. sky130A is our own geometry and SG13G2 places the kit's PCells.

The default size serves the 64-unit group of an 8-bit array of 4 um units: 64 x 36 fF = 2.3 pF, seen through the rest of the array as 2.3 pF x (1 - 64/131) = 1.18 pF. Keeping half of the 40 ns settling limit for the sizing, ln 512 = 6.2 time constants give R at most 20 ns / (6.2 x 1.18 pF) = 2.7 kOhm at ss_hot, the limit of its four rows.

| Figure | sky130A | ihp-sg13g2 |
|---|---|---|
| gate NMOS, PMOS and pull-down widths, l, fingers | 8, 16 and 2 um, 0.35 um, 2 | 8, 16 and 2 um, 0.13 um, 2 |
| area | 14.3 x 25.1 um, 359 um2 | about 18.5 x 27.2 um, 503 um2 |
| ron_ref_mid_ohm, VREF = VDD/2, tt / ss_hot / ff_cold | 779 / 1531 / 425 | 553 / 1154 / 269 |
| ron_ref_ohm, VREF = VDD | 514 / 644 / 407 | 191 / 249 / 149 |
| ron_low_ohm, OUT to VSS | 539 / 824 / 397 | 369 / 557 / 293 |
| ron_hold_ohm, D high and HOLD high | 539 / 824 / 397 | 369 / 557 / 293 |

The sky130A figures come from `signoff run signoff/primitives_sky130.toml` on the working tree that became commit a197edc, the SG13G2 figures from `signoff run signoff/primitives_sg13g2.toml` on the tree that was merged as commit 8ca4a86, both SIGNOFF PASS, with the driver's LVS matching 24 devices and 6 ports on SG13G2 (the count was not read from the later sky130A run). ron_hold_ohm equals ron_low_ohm, which shows HOLD taking OUT to VSS with D high. At the crossing corners the SG13G2 driver misses its row at VREF = VDD/2 when slow and cold (report "Crossing corners of the primitives").

## Sizes at the ends of their ranges

signoff/sizes_sky130.toml and signoff/sizes_sg13g2.toml sign off each primitive at the ends of the sizes that the DAC and the sizing may use, and the switch, the driver, the pair and the mirror at the widest finger that each accepts. Both `signoff run` commands ended in SIGNOFF PASS on the working tree that became commit 8a76c6d, with drc, lvs and pex of every cell below and the unit_mismatch_least row. The four widest cells joined at commit ea5d99b, where both runs ended in SIGNOFF PASS again, in 18 s on sky130A and 24 s on SG13G2, and the kit's KLayout LVS deck matched the four SG13G2 ones too.

| Cell | Size | sky130A area, um2 | ihp-sg13g2 area, um2 |
|---|---|---|---|
| gilcap_mim_unit_min | least side: 2.0 um on sky130A, 2.4 um on SG13G2 | 8.39 | 16.56 |
| gilcap_mim_unit_12 | 12 um | 167.99 | 187.44 |
| gilcap_switch_min | one finger of the least width and length of each device | 10.72 | 11.57 |
| gilcap_switch_16_32 | 16 and 32 um over 8 fingers | 61.87 | 58.41 |
| gilcap_switch_widest | both devices at the widest finger, 14 um on sky130A and 10 um on SG13G2, over 2 fingers | 103.03 | 71.01 |
| gilcap_diffpair_min | 4 fingers a side of the least width and length | 35.29 | 52.74 |
| gilcap_diffpair_128 | 128 um a side over 16 fingers, l = 4 um | 1884.32 | 2089.57 |
| gilcap_diffpair_widest | 10 um fingers, 4 a side, l = 1 um | 226.18 | 268.51 |
| gilcap_mirror_min | ratio 1, 4 fingers of the least width and length | 30.16 | 46.09 |
| gilcap_mirror_ratio_4 | ratio 4, 8 um over 4 fingers, the longest l | 2777.81 | 1676.16 |
| gilcap_mirror_widest | ratio 2, two 10 um input fingers, l = 8 um on sky130A and 10 um on SG13G2 | 972.00 | 1309.60 |
| gilcap_driver_widest | all three devices at the widest finger, 14 um on sky130A and 10 um on SG13G2, over 2 fingers | 587.52 | 650.63 |
| gilcap_cap_array_min | the 4-bit array at its least unit: 2.2 um on sky130A, 2.4 um on SG13G2 | 796.30 | 1192.04 |
| gilcap_dac4 | the whole DAC at N = 4, with the sizes of gilcap_dac8 | 6462.3 | 7897.9 |
| gilcap_dac10 | the whole DAC at N = 10, with the sizes of gilcap_dac8 | 53376 | 68595 |

The unit at its least side has a sigma over mean of 0.241 % on sky130A and 0.374 % on SG13G2 over 40 samples at tt, under the locked 0.5 %. By Pelgrom's law these are 0.47 %·um / 2.15 um = 0.219 % and 1 %·um / 2.4 um = 0.417 %.

The widest finger of the pair and the mirror is the core nmos's w_max on both kits, 10 um, and on SG13G2 the switch's and the driver's is the PCells' nmos_maxW and pmos_maxW, 10 um. On sky130A the switch and the driver once took any width, and at 16 um fingers both failed Magic's LU.2 and LU.3. Magic reaches 14.915 um from the edge of a row of tap contacts, and the far edge of a finger lies 0.81 um past it in the switch and 0.46 um in the driver, so both now refuse a finger over 14 um. We drew the switch at 14.1 and 14.2 um and the driver at 14.45 and 14.5 um with the check bypassed and ran signoff's drc on them in a scratch configuration. 14.1 and 14.45 um passed, and 14.2 and 14.5 um failed as that reach predicts. Every other dimension of every generator now has an upper bound too, either from the kit's data or from the generator, and the first value past it fails with a message that names it.

gilcap_dac4 and gilcap_dac10 joined both configurations at commit 7b1557d, where both `signoff run` commands ended in SIGNOFF PASS with drc, lvs and pex of all 17 cells. The kit's KLayout LVS deck matched both SG13G2 blocks as well, in a run on the working tree of commit 599432e. Until then the block at N = 10 did not draw on sky130A. The driver of C(2) lies over the buses there, so its output goes down on met3 and joins its bus through a via2, whose met2 pad is 0.37 um wide on a 0.32 um bus. That pad stood 0.115 um from the next bus, which rises higher, and Magic and KLayout both failed met2.2. The drop now joins its bus above the ends of the buses beside it. gilcap_dac8 is unchanged on both kits, by a layer-by-layer XOR of its GDS.

Past the widest fingers we drew the other ends of the new bounds and ran signoff's drc and lvs on them in scratch configurations under /tmp, at commit 7b1557d. The switch at 64 fingers of the widest finger at the least and the greatest length, the driver at 64 such fingers at the greatest length, the pair at 32 fingers a side, the mirror at ratio 16 and at 32 input fingers, the MIM unit at its greatest side and the 10-bit array at its least unit passed both checks on both kits. Guard rings of 2000 x 2000 um passed drc on SG13G2, and so did the p ring on sky130A. The sky130A n ring of that size failed Magic's nwell.4 ("All nwells must contain metal-connected N+ taps") in 25 places. Its n-well fills the ring and has its taps along the edge only, and Magic looks for the tap within each DRC tile of 314.56 um. n rings of 610 x 610, 640 x 640 and 600 x 2000 um failed the same way, while 300 x 300, 300 x 2000, 2000 x 300, 600 x 600 and 620 x 620 um passed. So on sky130A an n ring's shorter side is now at most 300 um, which leaves no room for a whole tile inside it. We did not run pex on these ends.

Two of these ends failed before the generators were mended, and both are held by tests now. The SG13G2 unit's data allowed a side of 1.14 um (the PCell's cmim_minLW), but its layout fails MIM.f (1.30 um2 of MIM) and TM1.a, because the PCell's TopMetal1 covers only its Vmim array and one via leaves it 1.26 um wide. The least side is now taken from those rules and the PCell's via pitch, 2.40 um. The sky130A array at a 2.0 um unit failed Magic's rule on the width of a MIM contact, because Magic reads the via3 array inside capm as one contact and cut it where the strap's via4 contact stands over it. The via3 cuts now keep 0.25 um clear of that contact, which leaves none at 2.0 um, so the array's least unit on sky130A is 2.2 um. The array at the default 4 um unit lost nine of its 81 cuts a unit, and its extracted figures did not change.

## Known weaknesses

These were found while the cells were drawn and run, and are not fixed yet.

- The pair's wiring is not symmetric between its sides. Summed from the capacitors of the extracted netlists of the runs above, INN to OUTP has 0.51 fF against 0.08 fF from INP to OUTN on sky130A (0.38 and 0.02 fF on SG13G2), and INP to TAIL has 3.06 fF against 2.14 fF from INN to TAIL (1.95 and 1.17 fF), because the drain columns cross the upper INN strip and side A sits at the row's ends. This leaves DC matching alone and shows only at the femtofarad level.
- The SG13G2 row is one nmos PCell whose total width and finger count pass the PCell's own maxW and maxNG. It draws correctly and passes both LVS decks and DRC.
- The SG13G2 mirror still moves by several per cent with its drain voltage at l = 10 um, the PCell's longest. A buffer that runs a mirror output far from V(IN) needs a cascode.
- The pair and the mirror are NMOS only. The buffer will need PMOS versions of both.
- The driver gives each net its own track in three bands, so it is tall (25.1 um on sky130A, about 27.2 um on SG13G2). Its break-before-make timing is not simulated as a transient yet, and its logic is checked in ngspice on the sky130A schematic only.

- In the extracted 4-bit array, TOP and V1 are coupled by 0.53 fF on sky130A and 0.65 fF on SG13G2 (the netlists of the runs above). About 0.29 fF of it on sky130A comes from C_C lying right above a C(2) unit: with spare sites there in a trial placement it fell to 0.24 fF (scratch extractions while the array was drawn, not kept). In the DAC this capacitor is in parallel with C_T and C_A whenever D(0) is 1, 1.5 % of a unit.
- A unit's extracted capacitance depends on its neighbours, by up to 0.1 fF on sky130A (single_err_pct above). Dummies round the array keep the etch surroundings alike, but a unit next to a dummy sees a VSS top plate where an inner unit sees TOP.
- The ring check (src/gilcap/checks/rings.py) judges only the outer ring of sites, so a whole missing row of dummies is caught only because the next row's plates are not on VSS. It does not compare a dummy's size with the units, takes every VSS-labelled net as VSS, probes a bottom plate at the unit's centre only, and judges the guard ring by its shape and net, not by its width or contacts.
- The edge row of the 8-bit array holds 5 of its 12 sites, so 7 dummies sit there as spares.

- The gate's PMOS inverter keeps its small size whatever the switch's width, so a wide switch turns its PMOS side on slowly. The DAC's settling bench will show whether this matters.
- On sky130A the NPC rules npc.4 (NPC to gate) and licon.15 (NPC around a poly contact) are drawn to the kit's published values, but neither Magic's rules nor the KLayout deck that signoff runs checks them.
- On sky130A A and B leave the cell at opposite edges (A below the NMOS row, B above the PMOS row). On SG13G2 A and B run on Metal2 over the other net's straps. The extracted netlist of `signoff run signoff/primitives_sg13g2.toml` at commit 8108822 holds 1.92 fF of wiring capacitance between the pieces of A and B at the default size, summed from its capacitors between those nets. That capacitance couples across an open switch.
- On SG13G2 EN is a Metal1 pad between the rails, reachable on Metal1 from the east or through Via1 from above.
- The SG13G2 switch misses its on-resistance row when slow and cold (see the report "Crossing corners of the primitives").
