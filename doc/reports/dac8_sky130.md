# gilcap_dac8 on sky130A, schematic

This report holds the schematic of gilcap_dac8 on sky130A before its layout exists. Every figure below comes from `signoff run signoff/dac8_sky130.toml` on commit fe58eb8 (3 corners, 40 Monte Carlo samples for the locked linearity rows), unless its line names another run. The carries come from the same command on the working tree that became commit 8c20019, where the carries bench became a mode of the linearity bench; both runs ended in SIGNOFF OPEN with every open item listed. The rows read the schematic, so each of them stays listed in signoff/pending until the layout of the next issue is extracted.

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

## Three faults of the first schematic

The first schematic (commit 429065a) passed its own rows, but the linearity bench stopped every ss_hot sample and a few at the other corners. Runs of single samples with the bench's fit and a probe of each state's misfit found three causes, each confirmed by a run with the cause removed in a copy of the netlist before it went into the design.

- The driver's transmission-gate PMOS was a low-threshold device with its source on VREF. At VREF = VDD it has no gate drive when off, and a 2 um finger leaked 67 nA at ss_hot (an ngspice operating point of the device alone). The pull-down carried it, so every plate at 0 sat about 0.2 mV above VSS, and the levels lost 0.03 LSB of span that the charge model did not hold: held-out codes missed by up to 0.019 LSB against the 0.02 LSB of review S4. A standard-threshold PMOS leaks 0.04 nA there. It conducts little at VREF = VDD/2, where the low-threshold NMOS carries the current, so the NMOS is twice as wide as before and the driver keeps its row (1531 ohm at VDD/2 and 644 ohm at VDD at ss_hot, at most 2700, in `signoff run signoff/primitives_sky130.toml` on the working tree that became commit a197edc).
- At codes with D(0) = 0 C_A's plate follows TOP up to VREF, where Sd's off PMOS has no gate drive. At 0.35 um its low-threshold device leaked 5.1 nA at ss_hot, and TOP moved 0.0019 LSB in the last 30 ns of the hold at code 254. At 0.5 um it leaks 0.23 nA. A standard-threshold PMOS leaks less still, but Sd then reaches 1.6 MOhm at 1.0 V when slow and cold, so Sd keeps its low-threshold devices and is longer. Sd1's plate sits on VSS when it is open, so Sd1 keeps 0.35 um.
- D(0) was gated by RSTD, so at the release Sd1 closed and C_T's VSS NMOS opened while the drivers moved the plates. The odd levels from reset then scattered by up to 0.19 LSB between samples at ff_cold and tt, which no charge term could fit. With D(0) ungated the same samples fit to 0.004 LSB.

On the same sample headers, the first schematic and this one give: ss_hot sample 1, a held-out miss of 0.036 LSB and now 0.0025 LSB; ff_cold sample 2, a fit residual of 0.127 LSB and now 0.0041 LSB; tt sample 16, a fit residual of 0.030 LSB and now 0.0039 LSB. These are single runs of the bench's command on the two netlists, outside signoff.

## Hand calculations

Settling of the step from 127 to 128 at VREF = VDD/2 at ss_hot, the step where C(7)'s driver moves the most charge: its transmission gate is twice the primitive's widths, so about 1531 / 2 = 766 ohm from VREF, and the six falling groups' pull-downs (10 fingers of 0.5 um, about 3.3 kOhm each) give about 330 ohm. The unit is 61.3 fF there (v1_load bench), so C(7) of 64 units in series with the 63 falling units is 1.95 pF. Then tau = 1.1 kOhm x 1.95 pF = 2.1 ns, and ln 512 x tau = 13.4 ns. The settling bench's midcode step gives 11.5 ns at ss_hot (and 5.37 ns at tt, 1.84 ns at ff_cold), against 40 ns. For the locked full-scale step every plate moves together, so only the small remainder of TOP's capacitance charges through the drivers, and the bench gives 2.22 ns.

Capacitance on V1 with Sd and Sd1 closed: Sd's two gate areas of 0.21 um2 and Sd1's of 0.147 um2 at about 8.3 fF/um2 give 5.9 fF, and the overlaps about 1 fF more, so about 7 fF or 0.15 C0 of 45.5 fF at ff_cold, where the unit is smallest. The v1_load bench measures 0.096 C0 (tt), 0.080 C0 (ss_hot) and 0.125 C0 (ff_cold), against the 0.2 C0 budget of review S1, and the linearity bench's AC run, which holds V1 at VREF/2 rather than at its level at code 1, gives 0.126, 0.104 and 0.151 C0. The schematic's devices carry no junction areas, so the extracted figure will be higher.

## Rows on the schematic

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

The carries bench is the linearity bench run with `--carries --load-ff 20`: the same AC runs and fitted states, 20 fF on TOP, and in place of the held-out codes each carry's two codes from reset and its step in SAR order. The model of the run's own capacitor values and charge terms predicts every carry to 0.002 LSB from reset and to 0.010 LSB in SAR order. The carries sit 0.02 to 0.05 LSB above one LSB, so the odd levels from reset lie that much below the model of ideal units; the fitted charge terms hold this offset, so the DNL below includes it. Which device's charge makes it has not been traced. In SAR order the step lowers D(0), so Sd and Sd1 open after the release, a charge that the model has no term for; it stays within 0.010 LSB.

## Linearity

The linearity bench (benches/linearity.py, src/gilcap/dac/linearity_bench.py) runs one ngspice process a sample. Three AC runs of the netlist, with the block's inner nets made ports, give the capacitances of the sample. A short transient that resets before every state and holds each code while RST falls gives three charge terms (on TOP, on V1, and the switch charge when Sd1 closes after the release), fitted over spare states. Codes 255, 254, 129 and 127 from reset, and 253 after 254, are held out, and the run stops when one misses by more than 0.02 LSB. The model then gives all 256 levels from reset and in SAR order.

| Corner | Samples that passed the bench's checks | DNL mean / max, LSB | INL mean / max, LSB | missing levels | largest held-out miss, LSB | largest fit residual, LSB |
|---|---|---|---|---|---|---|
| tt | 40 of 40 | 0.067 / 0.084 | 0.065 / 0.073 | 0 | 0.0042 | 0.0040 |
| ss_hot | 40 of 40 | 0.057 / 0.074 | 0.055 / 0.063 | 0 | 0.0028 | 0.0027 |
| ff_cold | 40 of 40 | 0.079 / 0.096 | 0.077 / 0.086 | 0 | 0.0048 | 0.0046 |

The locked rows read mean + 3 sigma: DNL at most 0.093 LSB and INL at most 0.086 LSB (ff_cold), no missing level in any sample, against 0.5 LSB and 0. The gain error (a stretch row) is at most 0.106 LSB against 2. The SAR-order rows (stretch) read 1.003 LSB, the error that review R2 describes. At VREF = VDD/2, without Monte Carlo, the DNL is at most 0.051 LSB.

A sample costs 2.1 to 2.7 s of CPU (user and system) on the schematic, measured with /usr/bin/time on the whole command at commit fe58eb8, one sample at each corner, each timed twice on an idle machine; review S3 asks for less than 2 s. ngspice spends 0.8 s reading the netlist (its rusage report at tt) and Python 0.2 s; the AC runs and the transient take the rest. Two changes cut it from 4.0 s at commit 429065a. numpy's BLAS started a thread a core and spun them, 0.7 s of CPU a sample, so the command now runs with OMP_NUM_THREADS=1 and OPENBLAS_NUM_THREADS=1. The transient runs at reltol=3e-3 and trtol=50, which took 1.6 to 2.0 s of ngspice CPU against 4.9 s at reltol=1e-3 on the ss_hot sample. On one sample at each corner (tt sample 16, ss_hot sample 1, ff_cold sample 2) these options put every level within 0.0006 LSB of a run at reltol=1e-5, trtol=1 and a 5 ns largest step, which took 21 to 27 s. A reset of 250 ns and a hold of 150 ns, tried at ss_hot, left TOP 0.012 LSB off VSS at the end of a reset, so the bench keeps 400 ns and 250 ns.

## Faults

Under tests/faults/sd1_tied_vss.patch the D(0) input of Sd1's pair is tied to VSS, and under tests/faults/msb_unit_removed.patch C(7) has 63 units; each patches the behavioural model and the schematic's generator alike. signoff's fault runs on the schematic catch all three locked schematic entries:

| Fault | Row | Result, 40 samples a corner | Model |
|---|---|---|---|
| msb_unit_removed | spec:dnl | DNL 1.93 to 2.01 LSB in every sample, mean + 3 sigma 2.02 LSB at ss_hot; one missing level | about 2 LSB |
| sd1_tied_vss_dnl | spec:dnl | DNL 1.66 to 1.67 LSB | 1.66 LSB |
| sd1_tied_vss_levels | spec:missing_levels | 73 missing levels in every sample | 73 |

Under both faults the bench's own checks pass (held-out misses at most 0.011 LSB), because the patched model describes the patched circuit. With Sd1 never closing, the switch charge moves no level, so the fit takes it as zero rather than stopping (tests/test_linearity_bench.py::test_switch_charge_is_zero_when_sd1_never_closes).

Under the Sd1 patch C_T's plate stays within 0.33 uV of VSS at code 1 and 37 uV at code 255 over 100 ns after the release at tt, against 1 mV, and without the patch it follows V1 (tests/test_dac_schematic.py::test_sd1_fault_keeps_ct_plate_on_vss).

## Layout, drawn but not yet in the configuration

gilcap.layout.dac draws the block on sky130A (`make dac8 KIT=sky130A` writes build/sky130/gds/gilcap_dac8.gds). The array of the 8-bit groups at 5.0 um units sits in the south-east, with its dummy ring and p-tap guard ring. The drivers stand in one row north of it, in bus order, each output dropping onto its group's bus, with VDD and VSS on met1 along the row and VREF and RSTD on met4 over it. The control cell gilcap_dac8_ctrl (reset devices, RSTD delay, Sd, Sd1, the pair and C_T's VSS NMOS, 35.6 x 9.5 um) sits mirrored west of the array's north-west corner, wired to the V1, A, BOT_CT, TOP, RSTD and VDD stubs through via stacks. RST and D0 enter on the west edge.

| Figure | Value |
|---|---|
| block | 138.52 x 139.79 um, 19364 um2, against the 30000 um2 of the area row |
| array alone | 100.83 x 104.59 um, 10545 um2 |
| block area per active unit | 148 um2 (131 units) |

In a scratch configuration of three corners with the block's GDS and netlist, `signoff run` on the working tree that became commit 4d558a7 passed drc, lvs (429 devices and 13 ports) and pex, and `make check-rings KIT=sky130A` passed on the block. A second scratch configuration with the four layout faults, on commit 35e63bc, caught all four: top_bottom_short by lvs, finger_spacing by drc, and dummy_ring_removed and guard_ring_removed by check-rings. Under the Sd1 fault the control cell takes the pair's input from the same table as the model (topology.CONTROLS), so the patched GDS ties that gate to VSS; lvs of the patched GDS against the patched netlist passed, and each against the other failed on exactly those four gates.

The extracted block misses two things that the schematic met, so signoff/dac8_sky130.toml still reads the schematic and the rows stay listed in signoff/pending:

- The capacitance on V1 with Sd and Sd1 closed is 0.653 C0 (36.8 fF of a 56.4 fF unit) at tt, against the 0.2 C0 of review S1 (`signoff sim signoff/dac8_sky130.toml v1_load --corner tt` on the working tree of commit 60128a5, with the configuration's layout key set to the block's GDS). The extracted wiring capacitance on V1, A and BOT_CT comes to 20.6, 20.2 and 22.3 fF (summed from the extracted netlist of the linearity run below); an extraction of the block without its control cell, made while it was drawn, gave 14.5, 16.7 and 17.6 fF, so most of it lies in the array's own channel and buses, not in the wiring to the control cell. The largest parts in the extraction are V1 to VSS (12.2 fF), BOT_CT to VSS (7.1 fF), A to BOT_CT (7.1 fF) and A to VSS (5.8 fF).
- The linearity bench stops on the extracted netlist: at ss_hot its fit residual is 0.031 LSB against 0.02, and held-out codes 255 and 127 miss by 0.059 and 0.032 LSB while the even codes fit to 0.0001 LSB (`signoff sim signoff/dac8_sky130.toml linearity --corner ss_hot --samples 0`, same tree). Its AC runs show couplings that the charge model has no element for: the V1 net group couples 2.0 fF to BOT_C1 (its bus runs beside BOT_CT's), 0.71 fF to BOT_C6 and 0.54 fF to BOT_C7, and A couples 1.75 fF to BOT_CB. On an odd code these plates move with their bits, and their charge reaches TOP through C_T and C_A.

The same AC runs give 1.64 C0 (105 fF) from TOP to VSS at ss_hot, against 0.0076 C0 on the schematic; the extracted netlist holds 101.6 fF of wiring from TOP to VSS. With the 20 fF load, 255 Cp / (C_TOP + Cp) with C_TOP = 129 units of 63.9 fF gives a span error of 3.8 LSB, past the 2 LSB of the gain-error stretch row (a hand figure; the bench did not reach its own). 88.5 fF of TOP's wiring to VSS lies in the array cell alone (its extraction in a scratch configuration of the 8-bit array at 5.0 um units), and the rest in the wiring from the array's spine to the control cell's reset device.

The CPU of one linearity sample on the extracted netlist (C only, 816 wiring capacitors) was 3.1 and 3.8 s in two runs at ss_hot, against 2.1 to 2.7 s on the schematic; the run stopped at the fit, so it covers the whole simulation but not the model's 256 levels (about 0.05 s).
