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
- each cell that draws tap PCells gets one ptap1 from VSS to a net SUBSTRATE and one ntap1 from VDD to a net NWELL, with the A and P of its own taps, and the PMOS bulks on VDD move to NWELL;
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

We also ran the deck by hand on the case with an NWell box in the top cell joining the wells of gilcap_driver_min and gilcap_switch. The deck then moved both cells' ntap1 up into the top as one device with the summed A, and passed the joined well to both subcells as a pin. The converter does not write that form. It refuses a cell whose n-well touches one in its parent or in a neighbouring cell, and a cell that draws more than one n-well, because the schematic does not say which PMOS sits in which well. The control cell on sky130A joins its switches' wells in this way, so a control cell drawn the same way on SG13G2 will be refused until the converter learns the form above.

## Guard rings and cells without devices

The rings are not empty to this deck. Each ring is extracted as one ptap1 or ntap1 over the whole merged ring, and against the template's netlist, which has no device, the deck reports that the netlists don't match (run by hand on gilcap_guard_ring). We also ran the deck on a made-up cell with no device at all, one Metal1 bar labelled VSS against an empty subcircuit. The deck's simplification removed both empty circuits and its strict port check then failed, so a cell without any device cannot pass this deck. Our rings pass because the layout holds the kit's tap device, and the converter writes no device that the layout does not hold.

## Limits

- Tap sizes come from the layout, as described above.
- The bulk rule of the converter suits cells with one substrate and at most one n-well a cell on VDD, none of which joins another cell's. A cell with an n-well on another net, or with NMOS bulks on a port other than VSS, fails until the converter is taught that form.
- gilcap_diffpair and gilcap_mirror are not in the library at 2ec00d0 and were not run. They are picked up from `gilcap.build.primitives` once added, and a cell with a VSS or VDD port must then hold the matching tap PCell.
- The target runs on the views already in build/, so views older than the sources are not noticed.
- The sky130A kit on this machine does ship a KLayout LVS deck, which we did not run.

We also ran four changed netlists by hand against the layouts at 2ec00d0, and the deck reported that the netlists don't match for each of them. The changes were a dummy unit moved off VSS, the unit of C_B moved onto the bottom-plate net of C_C, a transmission-gate PMOS 7.9 um wide instead of 8 um, and the inverter's NMOS gate on EN_B. The tests in tests/test_klayout_lvs.py run the deck on the unit, on the switch without one transistor and on the array without one unit of C3, and take about 12 s.
