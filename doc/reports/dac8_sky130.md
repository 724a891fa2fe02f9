# gilcap_dac8 on sky130A, schematic

This report holds the schematic of gilcap_dac8 on sky130A before its layout exists. Every figure below comes from `signoff run signoff/dac8_sky130.toml` on the working tree that became commit d1d8161 (3 corners, 40 Monte Carlo samples for the linearity rows), unless its line names another run. The rows read the schematic, so each of them stays listed in signoff/pending until the layout of the next issue is extracted.

## The circuit

| Part | Size |
|---|---|
| array | one gilcap_cap_array (common centroid, 5.0 um units), 131 units and 66 dummies, each its own gilcap_mim_unit |
| drivers | one gilcap_driver a binary group and one for C_B (D tied to VDD); the 64-unit group's has 8 fingers of 1 and 2 um (low-threshold, l = 0.35 um) and a 4 um pull-down, and a group of u units gets max(1, round(8 u / 64)) fingers |
| Sd, Sd1 | gilcap_switch at 0.42 and 0.42 um, l = 0.35 um, one finger |
| D(0) path | D0G = D(0) and not RSTD drives Sd; a cross-coupled NOR pair from D0G drives Sd1 and, from its complement, C_T's 0.42/0.15 um NMOS to VSS |
| reset | nfet_01v8 to VSS on TOP (1.0/0.15 um), V1 and A (0.42/0.15 um), gate RST |
| delay | RST to RSTD through four inverters with two 8 x 8 um MOS loads |

The drivers are freed by RSTD, which crosses VDD/2 7.04 ns (ss_hot), 4.77 ns (tt) and 3.53 ns (ff_cold) after RST reaches 0.1 VDD, where the reset devices are off (row reset_order, at least 1 ns).

## Hand calculations

Settling of the 64-unit group at ss_hot, VREF = VDD/2: the driver measured 798 ohm from VREF, and the unit is 61.3 fF there (v1_load bench), so C(7) = 3.92 pF. With TOP held, tau = 3.13 ns and ln 512 x tau = 19.5 ns against 40 ns. Moving into the rest of the array the load is 64 x 67 / 131 C0 = 2.0 pF, tau = 1.6 ns and 10 ns. A schematic run of the step from 127 to 128 gave 12.5 ns at VDD/2 and 8.6 ns at VDD (a scratch bench while the sizes were chosen, not kept). For the locked full-scale step every plate moves together, so only the small remainder of TOP's capacitance is charged through the drivers, and the bench gives 1.74 ns.

Capacitance on V1 with Sd and Sd1 closed: four gate-channel areas of 0.147 um2 at 8.3 fF/um2 give 4.9 fF, and the overlaps about 1 fF more, so at most about 6 fF or 0.11 C0 of 53 fF. The v1_load bench measures 0.094 C0 (tt), 0.076 C0 (ss_hot) and 0.121 C0 (ff_cold), against the 0.2 C0 budget of review S1. The schematic's devices carry no junction areas, so the extracted figure will be higher.

## Rows on the schematic

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| settling (locked), VREF = VDD, ns | at most 40, at ss_hot | 1.13 | 1.74 | 0.76 |
| vref_min, settling at VREF = VDD/2, ns | at most 40 | 1.29 | 2.36 | 0.76 |
| top_drift, LSB over the last half of the window | at most 0.1 | 1.3e-5 | 8.6e-5 | 9.7e-5 |
| top_drift_half, at VREF = VDD/2 | at most 0.1 | 4.6e-5 | 9.9e-6 | 1.2e-4 |
| carry_q1, 63 to 64 from reset, LSB | 0.5 to 1.5 | 0.992 | 0.994 | 0.990 |
| carry_mid, 127 to 128 | 0.5 to 1.5 | 1.001 | 1.001 | 1.002 |
| carry_q3, 191 to 192 | 0.5 to 1.5 | 1.011 | 1.009 | 1.014 |
| carry_model_gap, against ideal units | at most 0.1 | 0.011 | 0.009 | 0.014 |
| sar_carry_model_gap (model 1.254, 1.004, 0.754 LSB) | at most 0.1 | 0.017 | 0.015 | 0.020 |
| reset_release, codes 1, 128, 255, LSB | at most 0.1 | 0.0010 | 0.0008 | 0.0050 |
| reset_order, RSTD margin, ns | at least 1 | 4.77 | 7.04 | 3.53 |
| v1_parasitic, C0 | at most 0.2 | 0.094 | 0.076 | 0.121 |

## Linearity

The linearity bench (benches/linearity.py, src/gilcap/dac/linearity_bench.py) runs one ngspice process a sample. Three AC runs of the netlist, with the block's inner nets made ports, give the capacitances of the sample. A short transient that resets before every state and holds each code while RST falls gives three charge terms (on TOP, on V1, and the switch charge when Sd1 closes after the release), fitted over spare states. Codes 255, 254, 129 and 127 from reset, and 253 after 254, are held out, and the run stops when one misses by more than 0.02 LSB. The model then gives all 256 levels from reset and in SAR order.

| Corner | Samples that passed the bench's checks | DNL mean / max, LSB | INL mean / max, LSB | missing levels |
|---|---|---|---|---|
| tt | 40 of 41 | 0.031 / 0.047 | 0.032 / 0.043 | 0 |
| ff_cold | 37 of 41 | 0.035 / 0.052 | 0.035 / 0.044 | 0 |
| ss_hot | 0 of 41 | | | |

These are read from the command logs of the run (the nominal run and 40 samples a corner). On the passing samples the DNL is a tenth of its limit. At ss_hot every sample stops: at code 254 TOP moves 0.002 to 0.003 LSB over the last 30 ns of its hold, and held-out codes miss their prediction by up to 0.034 LSB. Our reading is leakage of the floating nodes at 125 C, most likely through the low-threshold devices of Sd and Sd1 into C_A's plate and V1, which the charge model does not hold; this has not been confirmed by a run. At tt one sample and at ff_cold four stop on a fit residual over 0.02 LSB or a held-out miss. The rows dnl, inl and missing_levels therefore give no value and stay listed in signoff/pending with these figures. The SAR-order rows read about 1 LSB on passing samples, the error that review R2 describes.

One attempt on the ss_hot failure was made outside the configuration. With Sd and Sd1 of standard-threshold devices (nfet_01v8 and pfet_01v8 at the same sizes) in a copy of the rendered netlist, `signoff sim signoff/dac8_sky130.toml linearity --schematic --samples 40` passed 39 of 41 runs at tt, 34 of 41 at ss_hot and 38 of 41 at ff_cold, with DNL at most 0.042, 0.038 and 0.042 LSB, so the leakage through the low-threshold switches was the main cause at ss_hot. The runs that still stop do so on a fit residual of 0.022 to 0.14 LSB or a held-out miss, so the charge model of the bench misses a term of some samples, and a standard-threshold Sd conducts little at mid-supply when slow and cold. Neither change is in the design yet.

A sample costs 4.0 s of CPU on the schematic (measured with /usr/bin/time on the whole command at tt, twice), against the 2 s of review S3. The AC runs and the model load cost 0.66 s, and the transient about 0.45 ms a Newton iteration with some 260 MOSFETs. Trapezoidal integration was faster but moved code 255 by 1.2 LSB, so the bench keeps gear. The whole `signoff run signoff/dac8_sky130.toml` took 11 minutes on eight cores (36 minutes of CPU), most of it in the three faults that rerun the linearity bench.

## Faults

Under tests/faults/sd1_tied_vss.patch the D(0) input of Sd1's pair is tied to VSS, and under tests/faults/msb_unit_removed.patch C(7) has 63 units. With the linearity rows stopping at ss_hot, signoff cannot use them to catch a fault yet. A transistor-level run of 11 codes from reset at ss_hot on patched copies (`signoff sim` with a scratch deck, not kept) gave:

| Run | Result | Model |
|---|---|---|
| clean | worst step error 0.016 LSB | |
| msb_unit_removed | step 127 to 128 of -1.00 LSB, a DNL of -2.0 LSB | about 2 LSB |
| sd1_tied_vss | steps of 0.016, 0.006 and -0.65 LSB at 126 to 127, 128 to 129 and 254 to 255 (missing levels), and 2.65 LSB at 253 to 254 (DNL 1.65 LSB) | 73 missing levels, 1.66 LSB |

Under the Sd1 patch C_T's plate sits 0.047 uV (code 1) and 0.073 uV (code 255) from VSS, far inside 1 mV.
