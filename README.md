# gilcap

gilcap is a Python library of matched layout primitives for analog blocks on the open PDKs sky130A and ihp-sg13g2. We prove it on one design, the reduced-capacitance charge-redistribution DAC of "A low power low area capacitor array based Digital to Analog Converter architecture" (Purushothaman and Parikh, Microelectronics Journal, 2015), built from the same source on both kits so that a SAR front end can move between them without a redesign.

The layouts are drawn with klayout.db, the SPICE views are rendered from Jinja2 templates, and every design is signed off by `signoff`.

## Cells

| Cell | Contents | State |
|---|---|---|
| gilcap_mim_unit | one square MIM unit (sky130A cap_mim_m3_1 drawn by us, SG13G2 cap_cmim from the kit's PCell), TOP and BOT on metal | signed off on both kits |
| gilcap_switch | CMOS transmission gate with its inverter and taps inside the cell | signed off on both kits |
| gilcap_cap_array | unit groups placed by style (common_centroid or row), a full ring of dummy units with both plates on VSS, a p-tap guard ring; the 4-bit proposed array is the signed-off instance | signed off on both kits |
| gilcap_guard_ring | closed p-tap ring (VSS), or n-tap ring over an n-well (VDD), of any size | drawn on both kits and clean in drc and pex; signoff's lvs takes no cell without devices, so it is signed off only inside gilcap_cap_array (see signoff/pending) |
| gilcap_diffpair | NMOS differential pair, 2-finger units in A B B A order with end dummies, in a p-tap guard ring | signed off on both kits |
| gilcap_mirror | NMOS current mirror of a whole ratio, input units spread among the output units, end dummies, p-tap guard ring | signed off on both kits |
| gilcap_driver | bottom-plate driver: a transmission gate from VREF and an NMOS to VSS, break-before-make from a non-overlapping pair, held on VSS by HOLD | signed off on both kits |
| gilcap_dac8 | the 8-bit DAC (any N from 4 to 10, with N = 4 and N = 10 drawn as gilcap_dac4 and gilcap_dac10 and held to drc, lvs and pex in signoff/sizes_sky130.toml and signoff/sizes_sg13g2.toml): the array, a driver a group, Sd and Sd1, C_T's pair, reset devices and the delay that frees the drivers | schematic and layout on both kits, every row of signoff/dac8_sky130.toml and signoff/dac8_sg13g2.toml read on the extracted block; the rows that are missed are listed in signoff/pending |

The sizes and figures of each cell are in the report "Primitive library figures" under doc/reports/, and the centroid figures of both placement styles in "Placement of the capacitor array".

### The capacitor array

gilcap_cap_array takes the groups as a list of (name, units) pairs or `Group` objects, or a {name: units} dict, and refuses anything else with a LayoutError that names it. A group's units are a whole number, and a numpy integer counts as one. A group's top plates join TOP unless it names another top net, and each group's bottom plates get a port of their own, BOT_<name>. `proposed_groups(N)` gives the groups of the N-bit DAC: C(N-1) down to C(1), C_T and C_A on TOP and C_B and C_C on V1.

The units sit on a grid inside a ring of dummy units. Each row of units has a channel below it, where a tab from each unit's bottom plate meets its group's track, and the tracks run west to one bus a group. The buses leave the array northwards. Top plates are strapped along each row on the upper metal (met5, TopMetal2) to a spine east of the array, which also leaves northwards, so top-plate wiring never crosses a channel or a bus. Groups on another top net, and groups marked `edge`, sit at the west end of a top row of their own, where their top net leaves northwards and where the DAC's Sd and Sd1 will sit. A spare dummy separates two top nets in that row. In common_centroid style the other groups take point-symmetric pairs of sites from the centre outwards, so every group of two or more units has its centroid on the centre of its core. Spare sites hold dummies.

### The DAC block

gilcap_dac draws gilcap_dac8 on both kits from one source, with the metals of each use taken from the kit's [dac] table (met1 to met5 on sky130A, Metal1 to Metal4 and TopMetal2 on SG13G2). The array sits in the south-east with its drivers in a row north of it, one a group, and the control cell gilcap_dac8_ctrl sits west of the array's north-west corner. The control cell is mirrored, so that the tracks of V1, A, BOT_CT, TOP and RSTD lie next to its north edge. Each of these nets leaves its track through a via stack to a short riser on the overhead metal (met4, Metal4), crosses the band over the cell on the link metal (met3, Metal3) at a level of its own, and meets the stub that comes down from the array or the driver row on that stub's metal. VDD comes down the same way onto the cell's VDD rail, and VSS runs from the guard ring along the cell's VSS rail. RST and D0 have their pins on the block's west edge. The ports are drawn in the schematic's order. On SG13G2 the array's plates leave it on Metal4 and step down to the Metal2 buses over the guard ring, and a driver whose output lies over the buses takes it down to its track on Metal3, which crosses them.

Each block's GDS holds its sub-cells under the library's names, so the arrays of gilcap_dac4, gilcap_dac8 and gilcap_dac10 are all called gilcap_cap_array, with other contents from one another and from the primitive of that name, and the SG13G2 PCell variants (nmos$1 and so on) are named by KLayout in each file alone. To read two of these files into one layout with klayout.db, set `cell_conflict_resolution` of its LoadLayoutOptions to `RenameCell`, which gives the second array gilcap_cap_array$1. The default, AddToCell, would draw both arrays' shapes into one cell.

gilcap_dac8_ctrl is drawn on ihp-sg13g2 too, from the kit's SG13_dev PCells, with the floorplan of the sky130A cell: the two 8 x 8 um loads of the RSTD delay west, the logic on a channel of Metal2 tracks between its NMOS and PMOS rows, and Sd and Sd1 east. Each switch has a lane of Metal1 risers beside it, where its nets come up from their tracks to its pins. The switches stand with their VDD rails in line with the logic's, high enough that the tracks to the lanes pass under them, and a ptap1 under each joins its substrate tie to the one along the cell's VSS rail. The tracks keep Mn.e apart, the space that the block keeps from them. The logic's helpers, shared with gilcap_driver, are in src/gilcap/layout/channel_sg13g2.py.

`make check-rings KIT=...` runs src/gilcap/checks/rings.py over every array and DAC in build/<tag>/gds/. It reads the GDS, extracts the nets of the kit's layer stack with klayout.db, and fails with "dummy ring" when an outer site holds no unit or a unit whose plates are not on VSS, and with "guard ring" when no closed p-tap ring encloses every unit.

## Getting started

Two commands do everything on a fresh machine, from the repository's root:

```
make        # builds and signs off every design that exists, on both kits
make test   # runs the tests, then signoff on every configuration, and prints signoff/pending
```

Both create a virtual environment in .venv and install gilcap into it with pip, and `make venv` does only that. .ci/run, which runs `make test`, took 2835 s on two cores (report "CI time"), most of it in signoff. `make` runs `signoff run` on every configuration of the selected kits and prints each run's output. It then ends with one line a configuration, its file and its verdict, such as "signoff/dac8_sky130.toml: SIGNOFF OPEN", so that an OPEN is not lost above a later PASS. It fails when a run ends in SIGNOFF FAIL, SIGNOFF ERROR or SIGNOFF PARTIAL, or leaves no verdict line, and passes on SIGNOFF OPEN, where every failure is listed in signoff/pending. The output and exit status of each run stay in build/verdicts/.

Add `KIT=sky130A` or `KIT=ihp-sg13g2` to work on one kit. `make gds`, `make spice`, `make views`, `make signoff` and the studies install the environment first if it is missing. `make dac8`, `make check-rings`, `make lvs-klayout` and `make ihp-rules` install nothing, because the planted faults run them in a copy of the project, so run `make venv` (or `make`) before them. Without .venv they stop at once with a line that says so. `make dac8 KIT=sky130A` writes the netlist of gilcap_dac8 into build/sky130/spice/ (report "gilcap_dac8 on sky130A") and its GDS, with every sub-cell, into build/sky130/gds/, and `make dac8 KIT=ihp-sg13g2` does the same into build/sg13g2/ (report "gilcap_dac8 on ihp-sg13g2"). Other targets are `make gds` (GDS into build/<tag>/gds/), `make spice` (netlists into build/<tag>/spice/), `make signoff`, `make check-rings` (the ring check of the arrays), `make crossings` (the unit, switch and array benches at corners that cross the specification's, reported in "Crossing corners of the primitives") and `make placement` (the centroid offsets of both placement styles).

SG13G2 needs two checks besides signoff, and `make test` runs both after it. `make lvs-klayout KIT=ihp-sg13g2` runs the kit's own KLayout LVS deck (run_lvs.py, deep mode) on every SG13G2 primitive, on gilcap_dac8 and on the block at the ends of its range (gilcap_dac4 and gilcap_dac10), with the netlist converted to the deck's form, where the tap PCells are devices (report "KLayout LVS of the SG13G2 primitives"). `make ihp-rules` runs src/gilcap/checks/ihp_rules.py, our own KLayout Python script for two SG13G2 rules that the sign-off deck does not hold as written: LU.b (every part of an N+ area outside an n-well within 20 um of a substrate tie) and the space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f and TM2.bR), with the limits in the kit data. The tags are sky130 and sg13g2.

In Python:

```python
from gilcap.kits import load_kit
from gilcap.layout import gilcap_cap_array, gilcap_switch
from gilcap.layout.placement import proposed_groups

kit = load_kit("ihp-sg13g2")
cell = gilcap_switch(kit, wn=4.0, wp=8.0, l=0.13, fingers=4)
cell.layout().write("switch.gds")
array = gilcap_cap_array(kit, proposed_groups(6), style="common_centroid", unit=5.0)
array.layout().write("array.gds")
```

A value that gilcap can't use stops with an error of its own that names the value or the file. The generators raise LayoutError, `load_kit` raises KitError for an unknown kit and for a kit file that is not valid TOML or lacks a table, and the views' writers (`python -m gilcap.build` and `python -m gilcap.dac.block`) raise FolderError for an output folder that is a file, lies under one or can't be written.

## The DAC model and the paper's study

src/gilcap/dac holds the behavioural model of the proposed array and of the conventional binary-weighted one. It solves charge conservation on TOP, V1 and the floating plate of C_A for any capacitor values and parasitics, and carries charge from one switch state to the next, so it gives the levels of codes applied from reset and of codes reached as SAR trials. On top of it sit the end-point-fit linearity (DNL, INL, missing levels, gain error from the span), the closed-form sigma of DNL and INL derived in the document "Closed-form sigma of DNL and INL", and the weight fit. It needs no kit. The linearity bench of gilcap_dac8 (src/gilcap/dac/linearity_bench.py) takes each sample's capacitor values from AC runs of the netlist and fits the transistor-level charge terms on top of this model; with --carries it simulates the carries and compares them with the model of the same run.

```
make study               # writes doc/reports/study.md with 2,000 Monte Carlo samples
make study SAMPLES=20000 # more samples
```

The study prints the paper's 4-bit example, the total capacitance of both arrays for N = 4 to 10, the closed-form sigma against Monte Carlo, the SAR-order linearity of the ideal 8-bit array, the planted faults of tests/faults, and the model against an ngspice deck of ideal capacitors and switches (a testbench only, never a cell). Its run folders go to build/study/.

```python
from gilcap.dac.topology import ProposedArray
from gilcap.dac.model import from_reset
from gilcap.dac.linearity import linearity

array = ProposedArray(8)
levels = from_reset(array, values={"CT": 0.98, "P_V1": 0.2}, vref=1.8)[0]
print(linearity(levels, 8, 1.8).dnl_worst)
```

## What the machine needs

- The kits sky130A and ihp-sg13g2 under `$PDK_ROOT`. sky130A is used as installed (libs.tech/combined models, Magic and KLayout rule decks), and ihp-sg13g2 0.3.0 with its KLayout PCell library (libs.tech/klayout/python) and ngspice models.
- `signoff`, the sign-off command of this workplace, on PATH. It runs KLayout and Magic DRC, Magic and Netgen LVS, Magic extraction and the ngspice benches. The project needs it and never edits it. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that every failure is listed in signoff/pending, which is not a sign-off.
- Python 3.11 or newer with venv, GNU make, GNU patch (the planted faults are patches applied to a copy of the source), ngspice, Magic, Netgen and KLayout. The Python packages (klayout, jinja2, numpy and pytest) come from PyPI.

Drawing the first SG13G2 cell in a process loads the kit's PCell library, which prints "Warning: Python package 'psutil' not found!". The library itself warns once for each of its modules that tests a define, twelve times in the kit installed here, and gilcap prints each distinct line of that load only once. The library uses psutil only to look up the names of its parent processes, for those defines, and gilcap does not install it.

## Sign-off

Each design has a configuration under signoff/, which includes the specification's locked limits (signoff/*.limits.toml, equal copies of the specification's files). The primitive library is signed off by signoff/primitives_sky130.toml and signoff/primitives_sg13g2.toml, with the benches in benches/. signoff/sizes_sky130.toml and signoff/sizes_sg13g2.toml, configurations of our own, sign off drc, lvs and pex of every primitive at the ends of the sizes that the DAC and the sizing may use, each under a name of its own (gilcap.build.sizes), and hold the unit's mismatch at its least side to the same 0.5 %. signoff/pending lists every item of the specification that is not built or not met yet, and CI prints it.

The findings of the design review, with their failing cases, severities, fixes and the tests or runs that cover them, are in doc/design_review.rst, and tests/test_design_review.py holds that table whole.

## Layout of the repository

| Path | Contents |
|---|---|
| src/gilcap/kits/ | the two kits as data: layers, the rules the generators use, device names |
| src/gilcap/layout/ | the cell generators |
| src/gilcap/netlist/ | the schematic templates and their renderer |
| src/gilcap/checks/ | the project's own checks of drawn layouts (the ring check) |
| src/gilcap/dac/ | the behavioural model of the DAC, its linearity, closed-form sigma and weight fit, and the ideal-capacitor ngspice check |
| benches/ | ngspice benches that signoff runs |
| studies/ | runs outside the specification, such as the crossing corners and the paper's study |
| signoff/ | sign-off configurations, locked limits and the pending list |
| doc/ | design notes, the design-review table (design_review.rst) and reports |
| tests/ | pytest, with the planted faults as patches in tests/faults/ |
