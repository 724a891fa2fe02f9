# Design notes of gilcap_dac8

gilcap_dac8 is the 8-bit reduced-capacitance DAC of Purushothaman and Parikh (Section 2): a 7-bit binary array of 64, 32, 16, 8, 4, 2 and 1 units whose top plates form TOP, and three extra units C_T, C_A and C_B with C_C on a second floating node V1, which stand in for the 128-unit MSB capacitor. The bottom plates are driven to VREF or VSS by gilcap_driver, and Sd and Sd1, both closed when D(0) is 1, are gilcap_switch cells. The block is not built yet; these notes hold the rules that its build must follow beyond the plan, and each rule has a row in signoff/pending until its bench passes.

## Reset and release

During reset every capacitor is discharged: TOP, V1 and the floating plate of C_A are held on VSS and every bottom plate is driven to VSS. The conversion must start with TOP, V1 and C_A floating before any bottom plate moves, because charge that leaves TOP while a plate moves is lost. At code 128 a move of the MSB group by 1 % of VREF before TOP opens costs about 1.25 LSB (64 of the 131 units, 1 % of VREF, with an LSB of VREF/256), and the loss differs between groups with different drivers, so it appears as DNL.

We therefore open the reset switches of TOP, V1 and C_A directly on RST falling, and free the bottom-plate drivers only from a delayed copy of RST. The delay must exceed the time that the reset switches take to turn off at the slow corner, including the NMOS that conducts until RST has fallen below its threshold.

The linearity bench holds each code on D while RST falls, so that a wrong order shows as an error. A bench that applies the code after the release would hide it. Row reset_release (pending) holds the linearity measured this way.

## Reference range

The port table allows VREF up to VDD, and it must also state a minimum. A driver whose only path to VREF is a PMOS with its gate at VSS has a source-gate voltage of VREF, which near the threshold leaves the plates creeping towards VREF. A probe (studies/vref_probe.py, sky130A ss, 1.62 V, 125 C, VREF = 0.9 V, a 4/0.15 um PMOS into 64 units of 36 fF) reached 0.445 V of 0.9 V 40 ns after the driver turned on.

The driver must therefore conduct at the minimum VREF, for example with an NMOS in parallel with the PMOS, and the linearity and settling benches run at the minimum VREF as well as at VREF = VDD. Row vref_min (pending) holds those runs.

## Switch conduction at mid-supply

V1 lies between VREF/4 and 3 VREF/4 during conversion (from reset, V1 = VREF/4 + V_TOP/2 for the proposed array), so Sd and Sd1 must conduct at mid-supply. The switch row of the primitive library measures the on-resistance there. Its crossing-corner runs are in the report "Crossing corners of the primitives".
