# CI time

.ci/run was measured on clean clones of commit 23f1bb8 on 2026-12-25, each with an empty HOME and a fresh .venv (pip downloads included), on this 8-core machine. The first run had every core, the second ran under `taskset -c 0,1`. Both passed. The clones lay outside the workplace, where the lock check of `signoff run` has no copy of the specification's lock to compare and reports itself not applicable.

| Run | Wall time printed by .ci/run |
|---|---|
| all 8 cores | 24 s |
| `taskset -c 0,1` (two cores) | 46 s |

After the behavioural model of the DAC and its ideal-capacitor ngspice check were added, .ci/run was measured again on a clean clone of commit d0096dd beside the workplace (so the lock check ran and passed), with an empty HOME and a fresh .venv, under `taskset -c 0,1`. It passed in 62 s, with 181 tests.

With the capacitor array, the guard ring, the ring check and the array's three faults, .ci/run passed on a clean clone of commit 8abd0c7 beside the workplace, with an empty HOME and a fresh .venv, under `taskset -c 0,1`, in 95 s with 398 tests. Both primitive configurations ended in SIGNOFF PASS and the lock check passed.

With gilcap_diffpair and gilcap_mirror, their Monte Carlo rows (40 samples at three corners on both kits), the KLayout LVS deck and the rule script of SG13G2, .ci/run passed on a clean clone of commit 698683a beside the workplace, with an empty HOME and a fresh .venv, under `taskset -c 0,1`, in 221 s with 728 tests.

With the sizes configurations of both kits and the review table's test, .ci/run passed on a clean clone of commit d183256 beside the workplace, with an empty HOME and a fresh .venv, under `taskset -c 0,1`, in 231 s with 784 tests. All four configurations ended in SIGNOFF PASS.

With gilcap_driver and the schematic of gilcap_dac8 on sky130A and its benches (signoff/dac8_sky130.toml, 40 linearity samples at three corners, the three faults that rerun the linearity bench), .ci/run passed on a clean clone of commit 4ec321a beside the workplace, with an empty HOME and a fresh .venv, under `taskset -c 0,1`, in 1575 s with 966 tests. dac8_sky130 ended in SIGNOFF OPEN, with every open item listed, and the four primitive and sizes configurations in SIGNOFF PASS. Most of the time went to the linearity bench, at about 4 s of CPU a sample, 480 samples with the faults.

With the leakage fixes of the DAC's schematic, the linearity rows at VREF = VDD/2 and the carries bench as a mode of the linearity bench, .ci/run passed on a clean clone of commit fedafae beside the workplace, with an empty HOME and a fresh .venv, under `taskset -c 0,1`, in 1649 s with 972 tests. dac8_sky130 ended in SIGNOFF OPEN, with every open item listed, and the four primitive and sizes configurations in SIGNOFF PASS; the KLayout LVS deck and the rule script passed. signoff printed 399 s for the rows of dac8_sky130 and 859 s for its faults, which rerun 123 linearity runs each; a sample costs 2.1 to 2.7 s of CPU (report "gilcap_dac8 on sky130A"), against about 4 s at 4ec321a, while the config gained the rows at VDD/2 and the carries.

With gilcap_dac8 on sky130A drawn and run through signoff on its extracted block (drc, lvs, pex, every row with 40 linearity samples at three corners, and the seven locked faults), .ci/run passed on a clean clone of commit dda509d beside the workplace, with an empty HOME and a fresh .venv, under `taskset -c 0,1`, in 1506 s with 1032 tests. dac8_sky130 ended in SIGNOFF OPEN with its one open row listed (v1_parasitic), and the four primitive and sizes configurations in SIGNOFF PASS; the KLayout LVS deck and the rule script passed. signoff printed 388 s for the rows of dac8_sky130 and 749 s for its seven faults, of which the three schematic faults rerun 123 linearity runs each on the extracted block, at 2.7 to 3.1 s of CPU a sample (report "gilcap_dac8 on sky130A"). That leaves about 35 minutes of the 60 for gilcap_dac8 on SG13G2.

With gilcap_dac8 drawn on SG13G2 too and both blocks run through signoff on their extracted layouts (each with 40 linearity samples at three corners and its seven locked faults), .ci/run passed on a clean clone of commit 39baa6b beside the workplace, with an empty HOME and a fresh .venv, under `taskset -c 0,1`, in 2790 s with 1089 tests. Both DAC configurations ended in SIGNOFF OPEN with their one open row listed (v1_parasitic), and the four primitive and sizes configurations in SIGNOFF PASS. The KLayout LVS deck, now run on gilcap_dac8 as well, and the rule script passed. signoff printed 282 s for the rows of dac8_sky130 and 642 s for its faults, and 440 s and 1094 s for dac8_sg13g2, where a linearity sample costs 4.2 to 4.3 s of CPU (report "gilcap_dac8 on ihp-sg13g2"). That leaves about 13 of the 60 minutes. This covers pytest and the sign-off of every design of this release on both kits.

With the generators' upper bounds, the widest fingers and the block at N = 4 and N = 10 in both sizes configurations, the KLayout LVS deck on both of those blocks as well, and the verdict line of each configuration at the end of `make signoff`, .ci/run passed on a clean clone of commit 7b1557d beside the workplace, with an empty HOME and a fresh .venv, under `taskset -c 0,1`, in 2835 s with 1370 tests. Both DAC configurations ended in SIGNOFF OPEN with their one open row listed (v1_parasitic), and the four primitive and sizes configurations in SIGNOFF PASS. The sizes configurations, now 17 cells each, took well under a minute apiece; signoff printed 17 s and 16 s for their spec rows. As before, most of the time went to the DAC configurations: 284 s for the rows of dac8_sky130 and 638 s for its faults, 436 s and 1087 s for dac8_sg13g2. That leaves about 12 of the 60 minutes.
