# TOP's capacitance to VSS in gilcap_dac8

This report finds where the wiring capacitance between TOP and VSS lies in gilcap_dac8 on both kits. It is a measurement only. Nothing in the drawing of the block or the array was changed. Every figure comes from `taskset -c 4-7 .venv/bin/python studies/top_parasitic.py sky130A` and `taskset -c 4-7 .venv/bin/python studies/top_parasitic.py ihp-sg13g2`, run on commit d6bb92f with no uncommitted source. Each run writes its tables to build/study/top_parasitic/<tag>/summary.md.

## What was run

The study draws the 8-bit array at the block's unit (5.0 um on both kits, from the kit's [dac8] table) under a cell name of its own, and variants of it that it cuts in its own process after the generator has drawn them. It also draws the whole block and its control cell alone. Wherever a cut parts a piece of TOP from the spine, that piece gets a port of its own (TOP_R3 for the strap of row 3, TOP_U4_5 for the plate of one unit), and the schematic puts each unit on the piece that holds it. The extraction therefore keeps every piece, and the pieces add up to TOP.

| Variant | What is drawn |
|---|---|
| array | the array as drawn |
| bare_units | no strap metal on TOP, each unit's top plate a net of its own |
| bare_rows | each row's strap ends one reach past its last unit, as a strap of another top net does, and there is no spine |
| no_dummy_straps | the same straps, with the spine drawn but apart from them |
| no_spine | no spine, each strap runs on east to where the spine was |
| no_west_reach | each strap starts at the edge of its west neighbour's plate, not one reach onto it |
| top_row_riser | the top row's strap ends past C_A and leaves north on a riser of its own, as V1 does |
| least_straps | straps and spine 1.6 um wide, the least width of met5 (sky130A only, since TopMetal2's straps are already at their least) |
| half_straps | straps and spine 1 um wide, under the width rule, as a measurement only |
| dac8, dac8_ctrl | the whole block, and its control cell alone |

The study writes a scratch configuration with one tt corner and the cells by absolute path, runs `signoff extract` on each cell in turn, and reads build/extracted/CELL.spice. `signoff validate` refuses a configuration with a single corner, but `signoff extract` and `signoff sim` take it. Each extraction counts only when netgen's log says "Netlists match uniquely", and all 21 did. C0 comes from `signoff sim` of a 5.0 um unit's schematic at tt, which is the unit's model alone: 53.05 fF for cap_mim_m3_1 and 38.30 fF for cap_cmim. The report "gilcap_dac8 on sky130A" uses 55.6 fF, the unit seen by the bench on the extracted block, which adds Magic's fringe from the top plate to its own bottom plate.

We read each netlist for what its elements are. The X lines with the MIM model are the 196 units, 129 of them on TOP (C(7) to C(1), C_T and C_A), two on V1 and 65 dummies with both plates on VSS. None of them joins TOP to VSS, and the study counts this in every netlist. The sky130A model is an area capacitor with nothing else in it (models_capacitors.spice of the combined models). The cap_cmim model is a 55 mOhm resistor in series with a capacitor of area and perimeter terms between the plates, and its own comment leaves the plates' parasitics to extraction. The C lines are Magic's wiring capacitors, one for each pair of nets, and the substrate is VSS in these netlists. Magic's fringe from a unit's top plate to its own bottom plate is a C line from TOP to that group's bottom plate, 2.49 fF a unit on sky130A and 0.62 fF on SG13G2. It belongs to the group's weight, so the tables list it as TOP to bottom plates and leave it out of TOP to VSS. The reset device's junction and overlap are inside its MOS model, so the study measures them apart, with `signoff sim` of the extracted device at tt with its gate off.

## sky130A

| Variant | TOP to VSS, fF | TOP to VSS, C0 | TOP to bottom plates, fF | TOP to other nets, fF |
|---|---|---|---|---|
| array | 88.51 | 1.669 | 326.08 | V1 0.51 |
| bare_units | 20.49 | 0.386 | 303.90 | V1 0.16 |
| bare_rows | 50.91 | 0.960 | 326.02 | V1 0.51 |
| no_dummy_straps | 60.77 | 1.146 | 326.02 | V1 0.51 |
| no_spine | 79.80 | 1.504 | 326.08 | V1 0.51 |
| no_west_reach | 85.05 | 1.603 | 326.03 | V1 0.46 |
| top_row_riser | 78.48 | 1.479 | 326.10 | V1 0.51 |
| least_straps | 84.33 | 1.590 | 324.97 | V1 0.48 |
| half_straps | 77.78 | 1.466 | 323.29 | V1 0.43 |
| dac8 | 101.64 | 1.916 | 324.23 | A 2.60, V1 1.77, RSTD 0.24, the pair's inner node 0.13, D0 0.09, VDD 0.08, RST 0.04, five more under 0.03 each |
| dac8_ctrl | 0.33 | 0.006 | 0 | the pair's inner node 0.07, RSTD 0.06, RST 0.02 |

The differences between the variants place the array's 88.51 fF. The hand estimates apply the coefficients of the nominal section of Magic's sky130A tech file (libs.tech/magic/sky130A.tech) to areas and edges that the study measures on the drawing. They are met5 over met4, 68.33 aF/um2 and 82.82 aF/um of edge, met5 over bare substrate, 6.32 aF/um2 and 38.85 aF/um, and met4 beside met4, 94.0 / (space + 0.57 um) aF/um.

| Part | Measured as | Extracted, fF | Hand, fF |
|---|---|---|---|
| unit top plates | bare_units | 20.49 | |
| of which the units beside a dummy or spare, over an inner unit's figure | bare_units less its median unit for each unit | 8.74 | 8.35 |
| straps over the rows (the gaps between units, the reaches onto the end sites, the spare in row 6) | bare_rows less bare_units | 30.43 | 25.11 |
| the top row's strap from C_A east over seven spares and the ring dummy | TOP_R12 of no_spine less that of bare_rows | 13.39 | 12.08 |
| the other rows' straps over the east dummies | no_spine less bare_rows, less the top row | 15.50 | 17.47 |
| spine | array less no_spine | 8.71 | 7.67 |
| array | array | 88.51 | |
| route from the spine to the control cell and to the east edge | dac8 less array less dac8_ctrl | 12.80 | 11.54 |
| control cell's wiring | dac8_ctrl | 0.33 | |
| block | dac8 | 101.64 | |

Measured the other way round, all straps east of their last unit carry 27.75 fF (array less no_dummy_straps, against 28.89 fF above), and the spine alone carries 10.28 fF (TOP of no_dummy_straps). Every hand figure lies within a factor of 1.25 of the extracted one. An inner unit's plate has 0.07 to 0.11 fF to VSS, a unit beside a dummy or spare 0.22 to 0.32 fF, and a corner unit up to 0.47 fF. The straps over the rows take most of theirs from their edges where they cross the 1.2 um gaps between the bottom plates, 341 um of edge over bare substrate in all. The route's hand figure puts 10.40 fF west of the spine's exit, on the run to the control cell, and 1.13 fF on the exit and east of it. TOP's reset device adds 0.68 fF to VSS at 0 V and 0.47 fF at VDD/2 from its model, and 0.24 fF to RST.

Adding the block's TOP to VSS, the reset device at 0 V and TOP's coupling to the nets that the bench holds still (all but the bottom plates, A and V1) gives 103.2 fF, and the bench's P_TOP of 2.215 C0 at 55.6 fF less the 20 fF load is 103.2 fF as well (report "gilcap_dac8 on sky130A", section "Gain error against the hand formula"). The budget of the architecture is about 23 fF at ff_cold. This study ran tt only.

## ihp-sg13g2

| Variant | TOP to VSS, fF | TOP to VSS, C0 | TOP to bottom plates, fF | TOP to other nets, fF |
|---|---|---|---|---|
| array | 49.70 | 1.298 | 85.33 | V1 0.65 |
| bare_units | 24.88 | 0.650 | 73.38 | V1 0.28 |
| bare_rows | 34.62 | 0.904 | 85.24 | V1 0.65 |
| no_dummy_straps | 42.76 | 1.116 | 85.24 | V1 0.65 |
| no_spine | 42.44 | 1.108 | 85.33 | V1 0.65 |
| no_west_reach | 48.97 | 1.279 | 85.30 | V1 0.61 |
| top_row_riser | 48.01 | 1.253 | 85.30 | V1 0.65 |
| half_straps | 49.70 | 1.298 | 85.36 | V1 0.59 |
| dac8 | 62.13 | 1.622 | 84.98 | V1 1.13, A 0.83, RSTD 0.14, the pair's inner node 0.11, D0 0.04, VDD 0.04, four more under 0.03 each |
| dac8_ctrl | 0.24 | 0.006 | 0 | the pair's inner node 0.08, RSTD 0.03, RST 0.03 |

The hand estimates use the nominal section of libs.tech/magic/ihp-sg13g2-extract.tech, where metal7 is TopMetal2 and metal6 is TopMetal1. They are TopMetal2 over TopMetal1, 12.965 aF/um2 and 44.735 aF/um, TopMetal2 over bare substrate, 3.233 aF/um2 and 31.175 aF/um, and TopMetal1 beside TopMetal1, 162.172 / (space + 0.343 um) aF/um.

| Part | Measured as | Extracted, fF | Hand, fF |
|---|---|---|---|
| unit top plates | bare_units | 24.88 | |
| of which the units beside a dummy or spare, over an inner unit's figure | bare_units less its median unit for each unit | 18.21 | 16.40 |
| straps over the rows | bare_rows less bare_units | 9.74 | 9.19 |
| the top row's strap from C_A east over seven spares and the ring dummy | TOP_R12 of no_spine less that of bare_rows | 4.34 | 4.90 |
| the other rows' straps over the east dummies | no_spine less bare_rows, less the top row | 3.48 | 7.81 |
| spine | array less no_spine | 7.25 | 6.59 |
| array | array | 49.70 | |
| route from the spine to the control cell and to the east edge | dac8 less array less dac8_ctrl | 12.19 | 10.83 |
| control cell's wiring | dac8_ctrl | 0.24 | |
| block | dac8 | 62.13 | |

Measured the other way round, all straps east of their last unit carry 6.93 fF and the spine alone 8.56 fF. An inner unit's plate has 0.03 to 0.06 fF to VSS, a unit beside a dummy or spare 0.28 to 0.52 fF, and a corner unit up to 0.82 fF. Neighbouring TopMetal1 plates in a row stand 1.64 um apart, so on this kit the plates' sidewall to the dummies' plates is the largest single part. The route's hand figure puts 8.83 fF west of the spine's exit and 2.00 fF on the exit and east of it. TOP's reset device adds 0.41 fF to VSS at 0 V and 0.34 fF at VDD/2, and 0.48 fF to RST.

One hand figure misses the factor of 2. For the other rows' straps over the east dummies it gives 7.81 fF against 3.48 fF extracted (2.2 times), while the top row's straps over its spares land within 13 %. The hand figure adds the strap's own capacitance to the dummy below it, and the extraction shows that the strap also takes coupling away from the plates beside it. In row 11, where the strap crosses a spare and the ring dummy next to an outer unit, running the strap on east lowered that row's TOP to VSS from 5.28 to 5.02 fF. We have not traced how Magic shares that fringe. Halving the straps' width changed TOP to VSS by under 0.01 fF, so on this kit the straps' area terms are small against their edges.

Adding the block's TOP to VSS, the reset device at 0 V and TOP's coupling to the nets that the bench holds still gives 63.4 fF, and the bench's P_TOP of 2.139 C0 at 38.96 fF less the 20 fF load is 63.3 fF (report "gilcap_dac8 on ihp-sg13g2"). The architecture states its budget for sky130A only. On SG13G2 1.0 C0 less the 20 fF load leaves about 18 fF at tt from the model's C0, and less at ff_cold.

## What carries most, and what to redraw

On sky130A the met5 strap metal carries 68.0 fF of the array's 88.51 fF. The straps over the rows hold 30.4 fF, spread over about 140 gaps between units. The straps east of each row's last unit hold 28.9 fF, and the top row alone 13.4 fF of it, where the strap of C_T and C_A runs over seven spares to reach the spine. The spine holds 8.7 fF, and the unit plates 20.5 fF. Outside the array the route to the control cell holds 12.8 fF. On SG13G2 the unit plates carry half of the array's 49.70 fF, 18.2 fF of it at the units beside the dummy ring, and the straps and spine the other half. The route holds 12.2 fF there too.

We would redraw these, in this order. Only the first is not drawn by the study, so its figure is a hand estimate.

1. Put TOP's reset device beside the spine's exit, east of the array, and take RST to it instead. TOP then needs no run across the block, which by the hand figure removes about 10 fF on each kit (10.40 fF of the sky130A route's 11.54 fF, 8.83 fF of SG13G2's 10.83 fF).
2. Take the top row's strap north on a riser of its own and join it to TOP above the array, instead of running it over the spares. In the array this saved 10.03 fF on sky130A (88.51 to 78.48 fF) and 1.69 fF on SG13G2.
3. On sky130A, draw straps and spine at met5's least width of 1.6 um, which saved 4.18 fF, and end the straps at the edge of the end sites' plates, which saved 3.46 fF. TOP to the bottom plates changed by 0.05 fF in the second, so no group's weight moves. On SG13G2 the straps are already at TopMetal2's least width, and the reach is worth 0.73 fF.
4. On SG13G2, widen the space between the outer units and the ring dummies at the west and east ends of the rows. By the sidewall term, the 3.25 um that the rows keep between them would save about 5 fF of the 18.2 fF there, at the cost of area and of outer units whose neighbourhood no longer matches the inner ones'.

These redraws do not reach the budget on either kit. Taken together they would leave about 74 fF on sky130A against about 23 fF, and about 46 fF on SG13G2 against about 18 fF, if their savings add, which we have not measured. What remains is the fringe of the straps across the gaps between units, the straps' crossing of the east dummies, the spine and the unit plates beside the dummies. The gain-error row is a stretch row, so it gates nothing, but meeting it needs more than a redraw of the wiring.

The straps also add to TOP's capacitance to the bottom plates, 22.2 fF on sky130A (326.08 against 303.90 fF without them) and 11.9 fF on SG13G2. That capacitance adds to the groups' weights, not to P_TOP, so it bears on the weights of the small groups that the report "gilcap_dac8 on sky130A" finds 0.3 % high. This study did not split it by group.
