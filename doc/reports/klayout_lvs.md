# KLayout LVS of the SG13G2 primitives

The IHP SG13G2 kit ships its own KLayout LVS deck, a runner (run_lvs.py) around the rule deck sg13g2.lvs, whose use is given in the kit's Klayout-LVS README, section CLI. `make lvs-klayout KIT=ihp-sg13g2` runs it in deep mode on every cell of the SG13G2 primitive library, as listed by `gilcap.build.primitives`, with one process and one run folder a cell under build/lvs_klayout/<cell>/. The driver, gilcap.checks.klayout_lvs, writes the netlist in the deck's form, runs the deck and reads the verdict from the deck's own log. Exactly one "Congratulations! Netlists match." is a pass and "ERROR : Netlists don't match" is a fail. A log with neither line or with both, a missing log or database, a non-zero exit of the runner and an input that cannot be read are failures too. Note that the runner exits 0 on a mismatch, so its exit status alone would read as a pass.

The target builds nothing, like check-rings, so the views are made first. An unset KIT means the SG13G2 cells. KIT=sky130A fails with a message (exit 2), because we run this deck on SG13G2 only and a zero exit could be read as a pass.

## Run

We ran the following on the working tree of branch lvs based on 2ec00d0, with KLayout 0.30.8, under `taskset -c 0,1`:

```
make views KIT=ihp-sg13g2
make lvs-klayout KIT=ihp-sg13g2
```

Each cell's deck command has fixed options only, shown here for gilcap_switch with the paths shortened (the run used absolute paths, and each run folder keeps its command line in a file named command):

```
.venv/bin/python $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/sg13g2/gds/gilcap_switch.gds --netlist=build/lvs_klayout/gilcap_switch/gilcap_switch.cdl --run_dir=build/lvs_klayout/gilcap_switch --topcell=gilcap_switch --run_mode=deep
```

The deck therefore runs with its strict port check, its default simplification and no implicit nets.

## Results

The first five rows come from the run above. The rows of gilcap_diffpair and gilcap_mirror come from `make lvs-klayout KIT=ihp-sg13g2` on the working tree that became commit 698683a, after the cells landed at their default sizes.

| Cell | Verdict | Layout devices | Schematic devices | Time (s) |
|---|---|---|---|---|
| gilcap_mim_unit | match | 1 cap_cmim | 1 cap_cmim | 3.1 |
| gilcap_switch | match | 2 sg13_lv_nmos, 2 sg13_lv_pmos, 1 ptap1, 1 ntap1 | the same | 3.8 |
| gilcap_guard_ring | match | 1 ptap1 | 1 ptap1 | 3.5 |
| gilcap_guard_ring_n | match | 1 ntap1 | 1 ntap1 | 3.3 |
| gilcap_cap_array | match | 35 cap_cmim, 1 ptap1 | 35 cap_cmim, 1 ptap1 | 3.7 |
| gilcap_diffpair | match | 18 sg13_lv_nmos in 3 after combining (each side and the dummies), 1 ptap1 | the same | 3.6 |
| gilcap_mirror | match | 14 sg13_lv_nmos in 3 after combining, 1 ptap1 | the same | 3.8 |

The whole target took 17.8 s of wall time and 15.7 s of user CPU. The deck reported no warnings and no errors on any cell.

The device counts are read from the deck's database, that is after its own simplification, in which parallel devices are combined. A MIM device of m units is counted m times. In the array the deck compares eight MIM devices, one for each group (m = 4, 2, 1, 1, 1, 1 and 1) and one for the 24 dummies with both plates on VSS (m = 24), so the unit count of every group and the ties of the dummies are compared.

## The deck's netlist form

Our templates write the kit's devices as subcircuit calls (XN0 ... sg13_lv_nmos), and the deck's reader wants M and C elements. The deck also extracts every ptap1 and ntap1 PCell as a device, a two-terminal class with terminals TIE and WELL whose area A and perimeter P are compared, while our templates and signoff's LVS treat a tap as a wire. In the switch the NMOS bulks then sit on the substrate behind the ptap1, and the PMOS bulks on the n-well behind the ntap1.

The driver therefore converts the netlist that `make spice` rendered into build/sg13g2/spice/, and writes the result into the run folder as <cell>.cdl. The conversion makes these changes:

- calls of sg13_lv_nmos and sg13_lv_pmos become M elements and calls of cap_cmim become C elements, with their w and l kept;
- calls of our own subcircuits, such as gilcap_mim_unit in the array, stay as they are;
- each cell that draws tap PCells gets one ptap1 from VSS to a net SUBSTRATE and one ntap1 from VDD to a net NWELL, with the A and P of its own taps, and the PMOS bulks on VDD move to NWELL (taps that the deck moves up into another cell are described under Joined n-wells);
- where any cell has a ptap1, the NMOS bulks on VSS move to SUBSTRATE, which the top holds as a net and every cell below it that uses the substrate takes as a port;
- a cell that calls no other cell and has a VSS or VDD port whose layout holds no tap of that kind, or any cell with a tap but without the port, is refused.

In a flat primitive this is one tap of each kind in the top cell, as before.

The schematic has no size for a drawn tap, so the tap's A and P are measured from the layout, as the merged Activ of the kit's tap PCells. The deck thus checks that the taps are there, which nets they tie and that all of their Activ counts as tap, but it does not check their size against an independent figure. For the guard ring we compared the measurement with a hand calculation. A 12 by 8 um ring of 0.78 um bars has A = 96 - 10.44 x 6.44 = 28.7664 um2 and P = 40 + 33.76 = 73.76 um, which is what the driver writes and the deck extracts. Separate taps of one kind between the same two nets are combined by the deck with A and P summed, so they match the single tap we write.

## Hierarchical cells

gilcap_dac8 keeps its wells and taps in subcells, so we tried the deck on a small case of the same kind before the block is drawn on SG13G2. tests/lvs_hier_case.py draws gilcap_lvs_hier, a row of gilcap_driver at its default size, gilcap_driver_min and gilcap_switch, each with its own n-well, ntap1 and ptap1, wired in the top cell on Metal3 and Metal4 with labelled ports, and writes its netlist with one X call a subcircuit. In deep mode the deck keeps the three cells as subcircuits and compares them one by one. From its extracted netlist:

- each tap is a device of the cell that draws it, with that cell's own A and P;
- the substrate is one net of the whole layout, a pin of each subcircuit that has an NMOS or a ptap1, and an unnamed net of the top;
- each n-well is a net inside its cell, with no pin.

The converter writes the same form, so the case matches with 24 sg13_lv_nmos, 22 sg13_lv_pmos, 3 ptap1 and 3 ntap1 on both sides, in about 4 s. The deck flattens a subcircuit that the layout does not draw as a cell, such as gilcap_dac8_pair in the control cell, and the converter then passes SUBSTRATE and the caller's NWELL to it through ports. The tests run the case as drawn, with the inverter of the switch moved into such a subcircuit, with a PMOS bulk of gilcap_driver_min on its output, and with two top nets crossed. The last two don't match. The case without the ntap1 of gilcap_driver_min (a patch in tests/faults/) is refused before the deck runs.

### Joined n-wells

The control cell gilcap_dac8_ctrl on SG13G2 joins n-wells across cells. The logic's NWell with its ntap1, a short NWell strip of its own and the NWells of gilcap_switch_sd and gilcap_switch_sd1, each with its own ntap1, form one merged well, and the strip touches the logic's well only through the switches' wells. We ran the deck on the control cell, on gilcap_lvs_hier with an NWell bridge in the top cell joining the wells of gilcap_driver_min and gilcap_switch, and on the same case with an NWell stub in the top touching the switch's well only, and read the extracted netlists. In all three the deck did the following:

- the merged well is a net of the lowest cell that holds all of its pieces (the control cell, or the top of the case), and a pin of each subcell with a PMOS in it;
- every ntap1 in the merged well is one device of that cell, between VDD and the well, with the area and perimeter of all of their Activ together (13.8216 um2 and 40.12 um in the control cell, its own ntap1 and both switches');
- the PMOS stay in their own cells, with their bulks on the well pin;
- a ptap1 whose Activ abuts a ptap1 of another cell moves up in the same way. In the control cell the ptap1 columns of the cell run up to the ptap1 bars of the switches, so all ptap1 of the control cell and of its switches are one device of the control cell, whose perimeter is that of the merged Activ (96.43 um, not the 103.93 um of the separate taps). The ptap1 of the case's cells, which touch nothing, stayed in their cells.

The converter now writes this form. It merges the NWell of all kept cells over the whole hierarchy and gives each merged well to the lowest placement that holds a piece of it. That cell gets a net NWELL and one ntap1 with the merged Activ of all ntap1 PCells in the well, and every cell below it with a PMOS on VDD, or with a subcell that takes the well, gets NWELL as a port. The ptap1 PCells' Activ is merged in the same way, and each cell gets one ptap1 with the summed area and perimeter of the merged taps that land in it, as the deck combines them. A cell whose own pieces of NWell join only through subcells, as in the control cell, thus has one well. The converter still refuses the following, each with a message that names the cell:

- a cell that holds parts of more than one separate n-well, because the schematic does not say which PMOS sits in which;
- a cell placed more than once whose well or taps join other cells' in some placements only, because the deck's form has one subcircuit a cell;
- a tap that moves up into a cell without a net of its supply's name, or out of a cell whose call does not tie its VDD or VSS port to the net of the same name.

We group ptap1 by the tap PCells' Activ only, which is what our cells abut. An NMOS diffusion of one cell butted against a tap of another would presumably also move the tap in the deck, and the converter would then write the wrong cell, which fails as a mismatch and not as a pass.

On the working tree of branch lvs-wells based on 0d85e86 the control cell (its GDS from `gilcap_dac_ctrl` and its netlist from `render_ctrl`) matches with 19 sg13_lv_nmos, 13 sg13_lv_pmos, 1 ntap1 and 1 ptap1 on both sides, in 3.9 s. The case with the bridge matches with 24 sg13_lv_nmos, 22 sg13_lv_pmos, 2 ntap1 and 3 ptap1, and with the stub it matches with 3 ntap1, each in about 4 s. With `DRAWN` set locally to draw the block on SG13G2 (not committed here) and `make dac8 KIT=ihp-sg13g2`, the deck on gilcap_dac8 matches with 196 cap_cmim, 107 sg13_lv_nmos, 93 sg13_lv_pmos, 9 ntap1 and 10 ptap1, in 4.7 s. Its 9 wells are the 8 drivers' and the control cell's, and the five placements of gilcap_driver_8 agree. `make views KIT=ihp-sg13g2` followed by `make lvs-klayout KIT=ihp-sg13g2` passed on all eight primitives and on the block, in 32.8 s of wall time.

The tests run the case with the bridge, check the form that the converter writes for it and for the control cell, and run the deck on the control cell. A patch in tests/faults/ moves the bulk of the switch's inverter PMOS in the joined case onto its drain, and the deck then reports that the netlists don't match. Further tests refuse a second well beside the bridge in the top, a second placement of the switch outside the bridge, and a moved tap whose supply is renamed on the way up.

## Guard rings and cells without devices

The rings are not empty to this deck. Each ring is extracted as one ptap1 or ntap1 over the whole merged ring, and against the template's netlist, which has no device, the deck reports that the netlists don't match (run by hand on gilcap_guard_ring). We also ran the deck on a made-up cell with no device at all, one Metal1 bar labelled VSS against an empty subcircuit. The deck's simplification removed both empty circuits and its strict port check then failed, so a cell without any device cannot pass this deck. Our rings pass because the layout holds the kit's tap device, and the converter writes no device that the layout does not hold.

## Limits

- Tap sizes come from the layout, as described above.
- The bulk rule of the converter suits cells with one substrate and at most one n-well on VDD in each cell, counted over the merged hierarchy. A cell with an n-well on another net, or with NMOS bulks on a port other than VSS, fails until the converter is taught that form.
- Where the deck puts a merged well or tap is taken from the extracted netlists of the runs above, not from KLayout's documentation or source.
- gilcap_diffpair and gilcap_mirror are not in the library at 2ec00d0 and were not run. They are picked up from `gilcap.build.primitives` once added, and a cell with a VSS or VDD port must then hold the matching tap PCell.
- The target runs on the views already in build/, so views older than the sources are not noticed.
- The sky130A kit on this machine does ship a KLayout LVS deck, which we did not run.

We also ran four changed netlists by hand against the layouts at 2ec00d0, and the deck reported that the netlists don't match for each of them. The changes were a dummy unit moved off VSS, the unit of C_B moved onto the bottom-plate net of C_C, a transmission-gate PMOS 7.9 um wide instead of 8 um, and the inverter's NMOS gate on EN_B. The tests in tests/test_klayout_lvs.py run the deck on the unit, on the switch without one transistor and on the array without one unit of C3, and take about 12 s.
