# The wiring capacitance of V1, A and BOT_CT in gilcap_dac8

This report finds where the wiring capacitance of the node that Sd and Sd1 close (V1, A, which is C_A's bottom plate, and BOT_CT) lies in gilcap_dac8, and what the plates would carry if they left the array straight north. It is a measurement only. Nothing in the drawing of the block or the array was changed. Every figure comes from `taskset -c 4-7 .venv/bin/python studies/v1_parasitic.py sky130A` and `taskset -c 4-7 .venv/bin/python studies/v1_parasitic.py ihp-sg13g2`, run on commit 8588268 with no uncommitted source. Each run writes its tables to build/study/v1_parasitic/<tag>/summary.md.

## What was run

The study reuses the machinery of the TOP study (report "TOP's capacitance to VSS in gilcap_dac8"). It draws the 8-bit array at the block's 5.0 um unit, cuts variants of it in its own process, and extracts each cell with `signoff extract` in a scratch configuration with one tt corner. An extraction counts only when netgen's log says "Netlists match uniquely", and all seven cells on each kit did. C0 is the unit's model at tt, 53.05 fF for cap_mim_m3_1 and 38.30 fF for cap_cmim.

| Variant | What is drawn |
|---|---|
| array | the array as drawn |
| split | C_T's and C_A's plates parted from their channel tracks, and the tracks from their buses, by taking out the vias between them; V1's riser parted from its strap over C_B and C_C. Each piece has a port of its own. |
| north | the bottom plates of C_T, C_A, C_B and C_C without track or bus. Each unit's tab runs on the tab metal (met2, Metal4) into the gap beside its unit and straight north between the dummies of the north ring row to 1 um past the guard ring. |
| dac8, dac8_ctrl | the block, and its control cell alone |
| dac8_split | the block with the band over the control cell cut from the stubs where they meet at the array's north edge, both sides with ports |

The node's capacitance that adds to p is its capacitance to VSS and to the nets that stay still, such as BOT_C1 and the control cell's inner nodes. The coupling between V1, A and BOT_CT lies inside the node once Sd and Sd1 close, and its coupling to TOP adds to C_T and C_A, so the tables give both apart. The fringe from C_B's and C_C's top plates to their own bottom plates (4.89 fF on sky130A, 1.08 fF on SG13G2, from the array) belongs to those units' weight, as TOP's units' fringe does, so it is left out of what adds to p. Magic's wiring capacitance does not change with the corner.

## Where it lies

Each row gives the wiring to VSS and still nets in fF, and the last column the coupling between the three nets. The in-array rows are the pieces of split. The rows above the array and in the band are differences: the array's side of dac8_split less the array alone, and the control cell's side less dac8_ctrl.

sky130A:

| Part | V1 | A | BOT_CT | the node | between the three |
|---|---|---|---|---|---|
| unit plate and tab; for V1, C_B's and C_C's top plates and met5 strap | 2.81 | 1.52 | 1.45 | 5.78 | 0.31 |
| channel track of the top row (met1) | - | 3.67 | 4.61 | 8.28 | 3.71 |
| bus to the array's exit (met2); for V1, its met5 riser | 2.07 | 2.04 | 2.05 | 6.16 | 1.74 |
| array | 5.01 | 7.22 | 8.10 | 20.34 | 5.76 |
| exit's run and stub above the array | 3.56 | 0.51 | 0.61 | 4.68 | 0.68 |
| band over the control cell | 1.42 | 0.85 | 0.73 | 2.99 | 1.54 |
| control cell | 1.39 | 0.79 | 1.85 | 4.03 | 1.57 |
| block | 11.45 | 9.38 | 11.30 | 32.12 | 9.58 |
| array with the plates straight north | 5.12 | 3.73 | 3.62 | 12.46 | 0.26 |

ihp-sg13g2:

| Part | V1 | A | BOT_CT | the node | between the three |
|---|---|---|---|---|---|
| unit plate and tab; for V1, C_B's and C_C's top plates and TopMetal2 strap | 2.85 | 1.78 | 1.72 | 6.36 | 0.72 |
| channel track of the top row (Metal3) | - | 2.86 | 8.23 | 11.09 | 7.59 |
| bus to the array's exit (Metal4); for V1, its TopMetal2 riser | 1.19 | 4.06 | 4.31 | 9.57 | 4.11 |
| array | 4.17 | 8.71 | 14.26 | 27.14 | 12.43 |
| exit's run and stub above the array | 3.04 | 1.09 | 1.19 | 5.32 | 1.44 |
| band over the control cell | 0.85 | 1.01 | 0.56 | 2.42 | 1.61 |
| control cell | 3.08 | 0.64 | 3.02 | 6.74 | 2.35 |
| block | 11.20 | 11.45 | 19.05 | 41.70 | 17.87 |
| array with the plates straight north | 4.23 | 3.95 | 3.72 | 11.90 | 0.67 |

The array's pieces add up to the array within 0.13 fF, and the array, the run above it, the band and the control cell add up to dac8_split, which lies within 0.08 fF of dac8. The block's totals of wiring on V1, A and BOT_CT (20.59, 20.17 and 22.27 fF on sky130A, 17.18, 28.22 and 35.69 fF on SG13G2, summed over all their capacitors) are the figures of the reports "gilcap_dac8 on sky130A" and "gilcap_dac8 on ihp-sg13g2".

On sky130A the block's node carries 32.1 fF to ground, 0.61 C0 at tt. The array holds 20.3 fF of it, and its channel track and buses alone 14.4 fF. The run from the exits to the north edge holds 4.7 fF, most of it V1's met5 route beside the shields, the band 3.0 fF and the control cell 4.0 fF. On SG13G2 the array holds 27.1 of 41.7 fF, and C_T's track alone 8.2 fF, since it runs between C_A's track and the VSS track over the whole channel. BOT_CT's bus couples to BOT_C1's bus beside it as much as to A's (1.73 and 1.73 fF on sky130A, 4.11 and 4.11 fF on SG13G2), and BOT_C1 is a still net, so that coupling adds to p.

## The plates straight north

Taking the four plates straight north removes the channel tracks and buses. The array's node falls from 20.34 to 12.46 fF on sky130A and from 27.14 to 11.90 fF on SG13G2, and the coupling between the three nets from 5.76 to 0.26 fF and from 12.43 to 0.67 fF. What stays is the units' own plates and V1's strap (5.8 and 6.4 fF), V1's riser (2.1 and 1.2 fF), and about 2 fF for each northward run, which passes the plates of its neighbours and goes under the dummies' bottom-plate bridge and over the guard ring.

In the north variant the exits lie 1 um past the ring, at x = 12.2 um (V1), 25.2 um (BOT_CT) and 38.1 um (A) from the array's origin on sky130A, and at 12.5, 25.9 and 39.2 um on SG13G2. The shortest route we see puts Sd and Sd1 just north of the ring between these exits, with the control cell north of the top row's west end. V1 then runs about 26 um east to Sd, and each net needs about 3 um north, so about 35 um in all. On met2 0.3 um wide over bare field this is 17.5 aF/um2 and twice 37.76 aF/um of edge, 81 aF/um, or 2.8 fF. On SG13G2 Metal2 gives 75 aF/um, or 2.6 fF. This is a hand estimate and was not drawn. Where the block now puts the control cell, west of the array's north-west corner, the runs from these exits to the site would be about 20, 33 and 46 um long before the band, about 8 fF by the same figure.

## Hand estimates

The hand estimates use the nominal sections of Magic's tech files (libs.tech/magic/sky130A.tech and libs.tech/magic/ihp-sg13g2-extract.tech). They apply the sidewall term side / (space + offset) where a line of the same metal faces the wire within 2 um, the area term, and the perimeter term on the edges that face nothing. On sky130A met1 is 44 / (s + 0.25) aF/um, 25.78 aF/um2 and 40.57 aF/um, met2 50 / (s + 0.3), 17.5 and 37.76, and met5 155 / (s + 0.5), 6.32 and 38.85. On SG13G2 Metal3 is 37.679 / (s - 0.045), 11.994 and 31.352, Metal4 49.526 / (s + 0.004), 8.948 and 29.083, and TopMetal2 227.323 / (s + 1.893), 3.233 and 31.175.

| Figure | sky130A extracted | sky130A hand | SG13G2 extracted | SG13G2 hand |
|---|---|---|---|---|
| A to BOT_CT along their tracks | 3.66 | 3.66 | 7.56 | 7.79 |
| A to BOT_CT along their buses | 1.73 | 1.73 | 4.11 | 4.03 |
| BOT_CT's track to VSS | 4.25 | 5.27 | 7.97 | 9.04 |
| V1's route above the array to VSS | 3.35 | 3.66 | 2.94 | 2.35 |

Every hand figure lies within a factor of 1.25 of the extracted one. The side coupling of the tracks and buses is Magic's own formula, so its hand figure matches. For the track to VSS the hand figure takes the full perimeter term on free edges, which Magic reduces near other wiring. V1's route to VSS in the block is dac8_split's V1 to VSS less the array's, less C_C's fringe (2.46 and 0.55 fF), which is VSS in the block.

## What the block would need

At ff_cold, where C0 is least (review T3), C0 is 45.5 fF on sky130A (report "gilcap_dac8 on sky130A", section "Hand calculations"), so the 0.2 C0 of v1_parasitic is 9.1 fF. Sd and Sd1 take about 0.10 to 0.15 C0 of it (the v1_load bench on the schematic gives 0.125 C0 at ff_cold, and the report's hand figure about 0.15 C0), which leaves 2.3 to 4.5 fF for the wiring. On SG13G2 the report's 43 fF at 1.204 C0 gives C0 about 35.7 fF at ff_cold, so 0.2 C0 is 7.1 fF, and the schematic's switches take up to 0.103 C0, 3.7 fF, which leaves about 3.4 fF.

The plates straight north with the shortest route come to about 12.5 + 2.8 = 15.3 fF on sky130A and 11.9 + 2.6 = 14.5 fF on SG13G2, before any wiring inside the control cell. Moving the control cell alone therefore does not meet the row. The units' plates, V1's strap and its riser, which any layout of these units keeps, already hold 7.9 fF (0.17 C0 at ff_cold) on sky130A and 7.6 fF (0.21 C0) on SG13G2. We would redraw these, in this order:

1. Take the four plates straight north as the north variant draws them, and put the control cell in the channel north of the top row's west end, with Sd and Sd1 at its south edge between the exits. The drivers' row then moves north by the control cell's height (9.5 um on sky130A). By the tables this takes the block's node from 32.1 to about 15 fF on sky130A and from 41.7 to about 15 fF on SG13G2, before the control cell's own wiring (4.0 and 6.7 fF as it is drawn now), and the coupling between the three nets in the array to under 1 fF.
2. Place C_T and C_A next to C_B and C_C, without the spare site between them, so that V1's run to the switches shrinks. We have not measured it.
3. Draw V1's riser and strap at the strap metal's least width, and the northward runs at the tab metal's least width. The TOP study found 5 % from the least width on TOP's straps, so this is worth well under 1 fF here.

Even then p would stay at about 0.45 to 0.5 C0 at ff_cold on both kits with the switches, more than twice the row. The rest is the floating bottom plates themselves, about 1.5 fF each on sky130A and 1.75 fF on SG13G2, V1's strap and riser, and the runs past the dummies. We have not studied the ways that would remove them, such as a C_C smaller by the measured p, which the plan allows (its other DNL costs are in the report "gilcap_dac8 on sky130A"), or turning C_T and C_A so that their top plates face V1. The row stays in signoff/pending, and we would have its reason say that by this study the redraw of issue 18 brings p to about 0.45 to 0.5 C0 at ff_cold and does not meet the row alone.
