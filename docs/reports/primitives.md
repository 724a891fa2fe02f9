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

## Known weaknesses

These were found while the cells were drawn and run, and are not fixed yet.

- The gate's PMOS inverter keeps its small size whatever the switch's width, so a wide switch turns its PMOS side on slowly. The DAC's settling bench will show whether this matters.
- On sky130A the NPC rules npc.4 (NPC to gate) and licon.15 (NPC around a poly contact) are drawn to the kit's published values, but neither Magic's rules nor the KLayout deck that signoff runs checks them.
- On sky130A A and B leave the cell at opposite edges (A below the NMOS row, B above the PMOS row). On SG13G2 A and B run on Metal2 over the other net's straps. The extracted netlist of `signoff run signoff/primitives_sg13g2.toml` at commit 8108822 holds 1.92 fF of wiring capacitance between the pieces of A and B at the default size, summed from its capacitors between those nets. That capacitance couples across an open switch.
- On SG13G2 EN is a Metal1 pad between the rails, reachable on Metal1 from the east or through Via1 from above.
- The SG13G2 switch misses its on-resistance row when slow and cold (see the report "Crossing corners of the primitives").
