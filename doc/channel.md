# Channel schematic

The channel's schematic is the subcircuit rin_channel in channel/channel.spice, written in SPICE with the channel's final port list. It holds the preamplifier, the pole-zero network, the shaper, the discriminator and every bias of those branches, mirrored from IBIAS. EN joins in the bias, enable and precharge step. Until then the channel is always on, and the testbenches tie EN to VDD. Every element is a kit transistor or a sky130_fd_pr__cap_mim_m3_1 plate, and a multi-finger device is written as single fingers with m and mult equal.

The preamplifier and shaper were resized so that every pixel of a matrix, not only the nominal circuit, meets the gain and peaking rows (section "Matching"). Every binding row of the pulse and noise decks is met on the schematic at the locked corners tt, ss and ff, each at -20, 27 and 85 C, where ss has the high and ff the low resistors and capacitors, and the gain and peaking time are met in every one of 40 mismatch samples at tt, 27 C. The 4000 e- return is not met over mismatch. The discriminator (section "Discriminator") counts a 1000 e- pulse and stays low without charge at the nine points. Its threshold dispersion over mismatch is 284 e-, far over the 90 e- of its stretch row.

The figures of "Results" and "Discriminator" come from `signoff run signoff/channel.toml` on the schematic with the discriminator, in the clean-clone `.ci/run` at commit dab277d (spec/table.md and the run logs under build/signoff/channel/spec). Its circuit and decks are those of commit 2c2eef7. The sections on matching, the pole-zero setting and the faults give the figures of the preamplifier and shaper alone at commit 9ba0248, with Cout in place of the discriminator's load, unless they name another run.

| Port | Direction | At this step |
| --- | --- | --- |
| IN | input | Preamplifier input, detector node. Counts positive charge (holes) only. |
| OUT | output | Shaper output |
| DOUT | output | Discriminator output, high while OUT is over the threshold |
| EN | input | Not connected inside, the channel is always on |
| IBIAS | input | Reference current, 17.5 nA at 27 C times the PTAT law, into a diode-connected nfet |
| ITH | input | Threshold current, constant over temperature, into a diode-connected nfet stack |
| VDD | supply | 3.3 V |
| VSS | supply | 0 V and substrate |

## Circuit

- **Preamplifier.** A common-source nfet (2 x 1 um) with a load of sixteen pfet units (0.42 x 8 um) integrates on Cf, a 1.07 um square MIM plate. Mf (nfet 0.42 x 2 um) across Cf carries the detector leakage and a standing current of about 6 pA in saturation, its drain on IN and its source on the preamplifier output.
- **Clamp.** Two diode-connected nfets in series from IN to the preamplifier output limit the output swing on very large charges. They carry at most a few percent of the Mf current. The channel is characterised up to 4000 e-, and a charge far above that (100000 e- at ss, -20 C) is not counted and leaves the channel blind until the standing current restores IN.
- **Pole-zero network.** Cpz (4.7 um square) and Mpz, eleven copies of Mf that share its gate and source, drive the shaper input. Mf and Mpz are saturated at the same gate-source voltage, so Mpz carries eleven times the Mf current at every instant and the cancellation follows the leakage.
- **Mf gate.** A diode-connected copy of Mf carries about 45 pA from the feedback divider and stands on a diode-connected copy of the input device at 2.5 nA. The copy sits about 0.2 V below IN, so the Mf gate puts the preamplifier output 0.16 to 0.23 V under IN and Mf and Mpz stay saturated. A 5 um square MIM plate holds the gate.
- **Shaper.** Eight nfet fingers (0.42 x 6 um, about 40 nA each) with a load of sixteen pfet units integrate on Cfs with MRfs. Cfs is the smallest MIM plate the rules allow (1.0 um square), because the MRfs drain junctions and the fingers' gate-drain capacitance now make up more than half of the capacitance across the shaper. MRfs is eight pfet units (0.42 x 2 um) in one row, source and n-well on OUT, with each drain shared by two fingers and written as half a drain on each. Cout, a 1.0 um square plate from OUT to VSS, stood in for the discriminator's load until the discriminator step and is gone.
- **MRfs gate.** Two shaper fingers, diode-connected and fed by four load units, make a copy of the OUT baseline at the shaper's finger current. The MRfs replica is 28 units of the MRfs geometry, diode-connected, hanging from that copy at IBIAS / 8 (2.19 nA at 27 C). The eight MRfs units at the replica's gate-source voltage therefore carry 8/28 of the replica current as their channel current, and the CR constant follows from it. A 5 um square MIM plate and the replica's own resistance form the gate filter.
- **Bias tree.** IBIAS enters a sixteen-finger nfet diode (1 x 4 um). Fifteen fingers give the load bias branch, whose pfet diode is three series stacks of three load units, so that it carries the current of one load unit with nine units of area. Four fingers give the divider unit (4.6 nA) into an eight-unit pfet diode, which feeds the copy of the input device four times over and, through one unit, the replica sink of the Mf gate chain. The replica sink mirrors 0.63 nA into a sixteen-unit pfet diode, the feedback divider. One feedback divider unit feeds the Mf replica, and eight in series give the standing current into IN. The MRfs replica's sink is four stacks of two reference fingers, mirrored straight from the IBIAS diode.

Series stacks of one unit are used only in current mirrors, where the ratio may carry some systematic error. A stack of two 1 x 4 um fingers carries 1.6 %, 6.1 % and 9.6 % more than IBIAS / 8 at tt, -20, 27 and 85 C (simulated in the review of the resized plan, row M7 of the design review table), and the nine-point figures below include it. The OUT replica and the MRfs replica, which must reproduce a gate-source voltage, stay parallel units of their reference's geometry.

### Standing current into IN

At 85 C the kit's junction of Mf's drain on IN (ad 0.151 um2, pd 1.56 um) leaks 97.9 fA at tt, ss and ff, nearly the whole 100 fA of the detector, against 0.8 to 0.9 fA at -20 and 27 C. These figures come from the pulse deck of a copy of commit 07efddc that also prints the junction current of XMf. Without a standing current Mf's channel is left with almost nothing to carry at 85 C, and the preamplifier has a second DC state with its output at VDD and Mf conducting backwards. We therefore source a standing current of 5 to 7.5 pA into IN from a stack of eight pfet units, and Mf carries 5.0 to 7.1 pA with the leakage. It also shortens the preamplifier's reset time constant, Cf n Ut over the Mf current, from about 1.3 ms to about 20 us. The Mpz current that it sets (69 pA at tt, 27 C) flows through MRfs.

With the stack's drain taken off IN (a copy of commit 07efddc with `XMstand8 standing8 ...`, run with `signoff sim` at the three corners), the preamplifier output sits at 3.27 V at all three 85 C points and the 1000 e- gain falls to 20.5 to 21.2 uV/e-.

### Devices and branch currents

Currents at tt, 27 C, from the pulse deck's operating point. Every branch follows the PTAT law of IBIAS, so at -20 and 85 C it is 0.84 and 1.19 times these values.

| Device | Type | w x l (um) | Copies | Current |
| --- | --- | --- | --- | --- |
| Preamplifier input (XMin) | nfet | 2 x 1 | 1 | 321 nA |
| Preamplifier load (XMpreload) | pfet | 0.42 x 8 | 16 | 321 nA |
| Mf (XMf) | nfet | 0.42 x 2 | 1 | 6.1 pA |
| Mpz (XMpz) | nfet | 0.42 x 2 | 11 | 68.7 pA |
| Clamp (XMclamp1, XMclamp2) | nfet | 0.42 x 2 | 1 each, in series | 1.5 fA |
| Shaper input (XMs) | nfet | 0.42 x 6 | 8 | 316 nA |
| Shaper load (XMshload) | pfet | 0.42 x 8 | 16 | 316 nA |
| MRfs (XMrfs) | pfet | 0.42 x 2, drains shared | 8 | 68.7 pA, the Mpz current |
| OUT replica (XMoutrep) | nfet | 0.42 x 6 | 2 | 79 nA |
| OUT replica feed (XMoutfeed) | pfet | 0.42 x 8 | 4 | 79 nA |
| MRfs replica (XMrfsrep) | pfet | 0.42 x 2 | 28 | 2.32 nA |
| MRfs replica sink (XMrfssink, XMrfssink2) | nfet | 1 x 4 | 4 stacks of 2 | 2.32 nA |
| Input copy (XMcopy) | nfet | 2 x 1 | 1 | 2.5 nA |
| Mf replica (XMreplica) | nfet | 0.42 x 2 | 1 | 45 pA |
| IBIAS reference (XMref) | nfet | 1 x 4 | 16 | 17.5 nA |
| Load bias output (XMtoload) | nfet | 1 x 4 | 15 | 17.1 nA |
| Load bias diode (XMloadbias to XMloadbias3) | pfet | 0.42 x 8 | 3 stacks of 3 | 17.1 nA |
| Divider output (XMtodivider) | nfet | 1 x 4 | 4 | 4.6 nA |
| Divider (XMdivider) | pfet | 0.42 x 4 | 8 | 4.6 nA |
| Replica sink (XMsink) | nfet | 0.42 x 4 | 1 | 0.64 nA |
| Feedback divider (XMfeedback) | pfet | 0.42 x 4 | 16 | 0.66 nA |
| Standing current (XMstand1 to 8) | pfet | 0.42 x 4 | 8 in series | 6.0 pA |

The channel draws 759 nA from VDD at tt, 27 C and 957 nA at ff, 85 C, plus IBIAS, against 758 nA and 945 nA before the resize. The sizing script, which also counts the discriminator's branches and both ITH branches, puts the worst point at 1.207 uA (doc/sizing.md). The loads carry about 20 nA a unit. The 16 to 1 load mirror comes out above ratio, because its diode stack sits at about 1 V and the loads at 2.4 to 2.7 V.

### Operating points

| Point | IN | Preamplifier output | Shaper input | OUT | OUT replica | MRfs gate | Mf gate | VDD current |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, -20 C | 0.856 V | 0.695 V | 0.916 V | 0.918 V | 0.914 V | 0.148 V | 1.379 V | 639 nA |
| tt, 27 C | 0.802 V | 0.611 V | 0.871 V | 0.874 V | 0.869 V | 0.213 V | 1.141 V | 759 nA |
| tt, 85 C | 0.736 V | 0.509 V | 0.818 V | 0.821 V | 0.815 V | 0.294 V | 0.848 V | 910 nA |
| ss, -20 C | 0.895 V | 0.733 V | 0.956 V | 0.958 V | 0.954 V | 0.148 V | 1.470 V | 640 nA |
| ss, 27 C | 0.841 V | 0.649 V | 0.912 V | 0.915 V | 0.910 V | 0.210 V | 1.235 V | 760 nA |
| ss, 85 C | 0.776 V | 0.549 V | 0.860 V | 0.863 V | 0.857 V | 0.289 V | 0.945 V | 910 nA |
| ff, -20 C | 0.820 V | 0.657 V | 0.878 V | 0.881 V | 0.877 V | 0.150 V | 1.287 V | 666 nA |
| ff, 27 C | 0.767 V | 0.572 V | 0.834 V | 0.837 V | 0.832 V | 0.218 V | 1.047 V | 794 nA |
| ff, 85 C | 0.702 V | 0.471 V | 0.781 V | 0.783 V | 0.778 V | 0.303 V | 0.750 V | 957 nA |

The MRfs gate sits 31 to 41 mV higher than before the resize (0.117 V at tt, -20 C then), because each MRfs and replica unit now runs at a lower current density. The OUT replica sits 4 to 6 mV under OUT, because MRfs carries the Mpz current at a few millivolts across it. The shaper input and OUT sit about 60 mV lower than before, because the shaper fingers run at half their former current.

## Results

| Point | Peaking 1000 e- | Gain 1000 e- | Return 4000 e- | ENC | Leakage shift | Leakage gain |
| --- | --- | --- | --- | --- | --- | --- |
| tt, -20 C | 137.1 ns | 135.7 uV/e- | 1.32 % | 25.9 e- | 4.38 mV | -2.56 % |
| tt, 27 C | 143.1 ns | 138.0 uV/e- | 0.57 % | 29.4 e- | 3.98 mV | -2.22 % |
| tt, 85 C | 152.1 ns | 139.7 uV/e- | 0.51 % | 33.7 e- | 3.66 mV | -1.93 % |
| ss, -20 C | 158.1 ns | 124.6 uV/e- | 0.28 % | 27.1 e- | 4.38 mV | -2.34 % |
| ss, 27 C | 162.1 ns | 124.0 uV/e- | 0.39 % | 30.7 e- | 3.97 mV | -2.07 % |
| ss, 85 C | 168.1 ns | 123.6 uV/e- | 0.80 % | 34.9 e- | 3.67 mV | -1.72 % |
| ff, -20 C | 125.1 ns | 142.8 uV/e- | 0.67 % | 25.1 e- | 4.39 mV | -2.70 % |
| ff, 27 C | 131.1 ns | 145.6 uV/e- | 0.31 % | 28.7 e- | 3.98 mV | -2.32 % |
| ff, 85 C | 140.1 ns | 145.2 uV/e- | 1.68 % | 33.2 e- | 3.58 mV | -2.13 % |

| Row | Limit | Worst on the schematic | Where |
| --- | --- | --- | --- |
| peaking_time, 1000 e- | 100 to 200 ns | 125.1 ns | ff, -20 C |
| gain | at least 100 uV/e- | 123.6 uV/e- | ss, 85 C |
| baseline_return | at most 2 % | 1.68 % | ff, 85 C |
| enc | at most 120 e- | 34.9 e- | ss, 85 C |
| peaking_time_mismatch, 1000 e- | 100 to 200 ns in 40 samples | 131.1 ns (range 131.1 to 158.1) | tt, 27 C |
| gain_mismatch | at least 100 uV/e- in 40 samples | 125.0 uV/e- | tt, 27 C |
| baseline_return_mismatch | at most 2 % in 40 samples | 6.87 %, 27 of 40 over | tt, 27 C, sample 39 |
| threshold_peak_spread (stretch) | at most 0.06 | 0.050 | tt, 27 C |

The peaking time depends on the charge, because MRfs opens as OUT rises. At 100 e- it is 176 to 223 ns, over 200 ns at six of the nine points (the review of the resized plan, section "Matching of the preamplifier and shaper" of the design review), and larger pulses peak sooner.

The discriminator adds its followers' gates to OUT and Cout is gone. Against the preamplifier and shaper alone (commit 9ba0248) the peaking time is 2 to 8 ns longer at the nine points and the gain 1 to 2 % higher. The spread of the 570 e- peak fell from 0.068 to 0.050 over the 40 samples, which we did not trace to one device.

- The peaking time sits 25 ns inside the short end and 32 ns inside the long end.
- The ss, 85 C gain of 123.6 uV/e- keeps three sigma of the 4.0 % gain spread over the 40 samples (108.7 uV/e-) over the limit.
- The return has 16 % margin at ff, 85 C. Its sign changes with temperature (an undershoot at -20 C, a slow positive tail at 85 C), so the pole-zero setting can only centre it (see "Pole-zero setting" below).
- The rows stand in signoff/pending until the layout exists, because signoff judges them after extraction.

### Saturation

The pulse deck prints each signal-path device's least drain-source voltage over its saturation voltage, over the operating point and both pulses, and `make check-saturation` holds every one to at least 50 mV at all nine points. The least margins of the run:

| Device | Least margin | Where |
| --- | --- | --- |
| Preamplifier input | 206 mV | ff, 85 C |
| Mf | 125 mV | tt, -20 C |
| Mpz | 185 mV | tt, -20 C |
| Shaper input | 654 mV | ff, 85 C |
| MRfs replica sink, upper finger of the stack | 95 mV | tt, -20 C |
| Every load and mirror output | over 1.79 V | |

### Peak against charge

From the charge deck, `signoff sim signoff/channel.toml charge --schematic --corner tt` and `--corner ss --at temp=85` (ss, 85 C is the point of lowest gain), at commit 9ba0248:

| Charge | tt, 27 C | ss, 85 C |
| --- | --- | --- |
| 250 e- | 39.7 mV | 31.5 mV |
| 500 e- | 79.2 mV | 64.8 mV |
| 1000 e- | 136.0 mV | 121.7 mV |
| 2000 e- | 198.2 mV | 192.9 mV |
| 4000 e- | 257.6 mV | 265.0 mV |

The response is compressive, because MRfs opens exponentially as OUT rises. From 1000 to 4000 e- the peak grows 1.9 to 2.2 times. At 250 e- the gain is 159 uV/e- at tt, 27 C and 126 uV/e- at ss, 85 C.

### Reference comparisons

At tt, 27 C and 100 e-, where the chain is linear, the noise deck gives 151.1 uV/e- at 204 ns, against 153.3 uV/e- at 223 ns from the lcapy model of the sizing step (1.5 % and 9 % apart). The sizing script's ENC of 30.2 e- is within 1 % of the deck's 30.3 e-. tests/test_channel.py holds these to 20 % and 30 %.

## Matching

A counting matrix needs every pixel to meet its rows. Three rows of the project's own hold gain, peaking time and the 4000 e- return in every one of 40 fixed-seed mismatch samples at tt, 27 C, and a stretch row holds the spread of the OUT peak at the nominal 570 e- threshold charge to 6 %, the shaper's share of the threshold dispersion. The kit's thick-oxide models draw mismatch in the threshold voltage alone, with a sigma of 8.2 mV um (nfet) and 12 mV um (pfet) over the square root of w l mult.

### Match deck

benches/match.sp runs one channel at the detector's 100 fA with a 1000 e- pulse at 0.2 us, a 4000 e- pulse at 10.2 us and a 570 e- pulse at 15.2 us, and prints match.peaking_ns, match.gain_uv_per_e, match.return_pct and match.threshold_peak_mv. The 4000 e- pulse must follow the 1000 e- pulse by the pulse deck's 10 us, because the preamplifier's state after the first pulse moves the return of the second. In a first version with the three pulses 2.5 to 5 us apart, the nominal return at tt, 27 C on the landed schematic read 0.80 % against the pulse deck's 0.64 %, while 10 us apart it reads the pulse deck's value to the last digit. The threshold pulse comes last, 5 us after the 4000 e- pulse, where the tail's slope moves its 100 mV peak by under 0.1 %.

tests/test_match.py holds the deck's nominal figures at tt, 27 C to the pulse deck's (peaking within 2 ns, gain and return within 2 %), and its four figures to a hand calculation on a stand-in (tests/cases/standin_match.spice) with the return's step in both signs. The nominal figures at commit 9ba0248 are 139.1 ns, 136.0 uV/e-, 0.65 % and 87.4 mV, the first three equal to the pulse deck's. On a netlist with every finger written as an instance, as an extraction lists them, one run takes 13.3 s of CPU against 2.7 s with m, and the 40 samples 249.5 s on two cores (doc/ci_budget.md). Each finger then draws its own mismatch, and those 40 samples give a least gain of 119.1 uV/e-, peaking of 130.1 to 156.1 ns and a 570 e- peak spread of 6.2 %.

### Where the spread came from

On the landed schematic (commit 85dc1b2) 40 samples gave a gain sigma of 13.7 %, a peaking sigma of 14.8 ns and a 570 e- peak spread of 17.5 %. We took groups of devices out of the mismatch by raising their mult alone, which divides only the kit's mismatch term and leaves every nominal figure as it was. These runs are `python3 -m study.matching.variant landed landed_without_mf ...` (study/matching, sets of commit 0c862b2), each 40 samples of the match deck.

| Group taken out of the mismatch | Gain sigma | Peaking sigma | 570 e- peak spread | Return over 2 % |
| --- | --- | --- | --- | --- |
| None | 13.7 % | 14.8 ns | 17.5 % | 21 of 40 |
| Mf, Mpz and the Mf replica | 13.7 % | 14.8 ns | 16.8 % | 0 of 40 (1.62 % worst) |
| MRfs and its replica | 8.0 % | 9.9 ns | 10.2 % | 22 of 40 |
| Replica sink chain (divider, sinks, feedback divider mirror) | 11.2 % | 12.8 ns | 14.2 % | 21 of 40 |
| OUT replica, its feed and the shaper fingers | 13.5 % | 15.0 ns | 16.9 % | 20 of 40 |
| Load bias (IBIAS reference, load mirror output, load diode) | 13.9 % | 12.1 ns | 17.6 % | 21 of 40 |
| The three shaper groups together | 2.8 % | 7.7 ns | 3.7 % | 21 of 40 |
| The three shaper groups and the load bias | 2.3 % | 2.2 ns | 3.3 % | 21 of 40 |

The load bias was the fourth source. Its diode was one load unit, whose offset moves the current of both amplifiers at once, and with it their poles. To see each device, study/matching/sensitivity.py steps the gate of one transistor at a time by 5 mV on the nominal circuit and scales the change by that device's sigma. The root sum of its shares came to 13.4 ns, 12.6 % and 15.6 % on the landed schematic against the sampled 14.8 ns, 13.7 % and 17.5 %. Each group's share below is the root sum of its devices' shares (peaking in ns, gain and 570 e- peak in percent), from `python3 -m study.matching.sensitivity landed` and `python3 -m study.matching.sensitivity committed` at commit 9ba0248:

| Devices | Landed: peaking, gain, 570 e- peak | Committed: peaking, gain, 570 e- peak |
| --- | --- | --- |
| MRfs (XMrfs) | 6.24 ns, 6.93 %, 8.74 % | 2.23 ns, 2.93 %, 3.76 % |
| MRfs replica (XMrfsrep) | 6.13 ns, 6.85 %, 8.57 % | 1.18 ns, 1.56 %, 1.99 % |
| MRfs replica sink (XMrfssink, with its stack) | 2.40 ns, 2.68 %, 3.36 % | 0.53 ns, 0.69 %, 0.88 % |
| Divider chain (XMtodivider, XMdivider, XMtosink, XMsink), the MRfs sink's source before the resize | 5.04 ns, 6.25 %, 7.53 % | 0.16 ns, 0.35 %, 0.03 % |
| OUT replica (XMoutrep) | 2.41 ns, 2.70 %, 3.38 % | 1.75 ns, 2.31 %, 2.94 % |
| OUT replica feed (XMoutfeed) | 1.60 ns, 1.78 %, 2.23 % | 1.33 ns, 1.76 %, 2.25 % |
| Shaper fingers (XMs) | 1.22 ns, 1.36 %, 1.71 % | 0.88 ns, 1.15 %, 1.47 % |
| Load bias diode (XMloadbias, with its stack) | 5.95 ns, 1.75 %, 1.94 % | 2.30 ns, 0.74 %, 0.86 % |
| IBIAS reference (XMref) | 3.79 ns, 0.10 %, 0.19 % | 2.03 ns, 0.01 %, 0.04 % |
| Load bias output (XMtoload) | 2.81 ns, 0.83 %, 0.92 % | 1.58 ns, 0.52 %, 0.60 % |
| Shaper and preamplifier loads (XMshload, XMpreload) | 1.81 ns, 0.83 %, 1.06 % | 1.74 ns, 0.83 %, 1.07 % |
| Mf and Mpz (XMf, XMpz) | 0.22 ns, 0.43 %, 1.27 % | 0.12 ns, 0.43 %, 0.74 % |
| Root sum of every device | 13.36 ns, 12.57 %, 15.64 % | 5.22 ns, 4.81 %, 6.13 % |

### Changes

Each change below was judged on the 40 samples and the nine nominal points together. The table after the list gives every size set that was run.

- **MRfs of more units.** Longer units were tried first, because their area grows with the square of L at a fixed W/L. Four units of 0.42 x 8 um took the nominal peaking time to 219 ns at tt, 27 C, because the long devices' gate and channel capacitance lies between the MRfs gate, OUT and the shaper input. Units of 0.42 x 2 um were kept, and their count raised. Each added unit puts a drain junction across Cfs, so eight units with shared drains cost 12 % of the gain at tt, 27 C (set mrfs_k8), which Cfs of the smallest plate, Cout of 1.0 um and an eleventh Mpz copy gave back. Lower current per unit raised the MRfs gate by 31 to 41 mV, which gives the replica sink more margin (W5).
- **MRfs sink from the reference.** The replica's current had passed through four single-unit mirrors, two of them pfets of 12 mV um. It now comes from the IBIAS diode through one stacked output, at IBIAS / 8, and the replica grew to 28 units so that MRfs keeps its CR constant.
- **Load bias of stacked units.** More parallel units in the load diode would have drawn 18 nA for each unit. Three stacks of three carry one unit's current with nine units of area. A diode of four parallel units had also moved the nominal return at tt, -20 C from 1.54 % to 2.51 %, because the faster load-bias node no longer hid part of the pole-zero error.
- **Reference of sixteen fingers.** The IBIAS diode's offset moves every branch at once, and its share of the peaking spread was 3.8 ns.
- **Shaper of eight fingers and two replica fingers.** The OUT replica doubles at the same 80 nA, because the eight shaper fingers run at half their former current.
- **Eleven copies with Cpz of 4.7 um.** With ten copies, the CR constant long enough for the gain at ss, 85 C (a replica of 34 units, 123.5 uV/e-) left the nominal return at 1.98 % at tt, -20 C. Eleven copies give the gain back with the shorter CR constant of 28 replica units (121.7 uV/e-, 1.72 % worst return). Cpz was set so that the return's undershoot at -20 C and its positive tail at 85 C are about equal (see below).

| Size set | Gain sigma | Least gain | Peaking sigma | 570 e- peak spread | Return over 2 % (worst) | Nominal peaking | Gain at ss, 85 C | Worst nominal return |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| landed: Landed schematic, commit 85dc1b2 | 13.7 % | 92.6 uV/e- | 14.8 ns (10.2 %) | 17.5 % | 21 (13.4 %) | 113 to 178 ns | 132.6 uV/e- | 1.64 % |
| landed_without_mf: Landed, Mf group out of the mismatch | 13.7 % | 92.7 uV/e- | 14.8 ns (10.3 %) | 16.8 % | 0 (1.6 %) | 113 to 178 ns | 132.6 uV/e- | 1.64 % |
| landed_without_mrfs: Landed, MRfs group out | 8.0 % | 128.5 uV/e- | 9.9 ns (6.8 %) | 10.2 % | 22 (12.1 %) | 113 to 178 ns | 132.6 uV/e- | 1.64 % |
| landed_without_sink: Landed, replica sink chain out | 11.2 % | 97.6 uV/e- | 12.8 ns (8.8 %) | 14.2 % | 21 (12.5 %) | 113 to 178 ns | 132.6 uV/e- | 1.64 % |
| landed_without_out: Landed, OUT replica group out | 13.5 % | 93.6 uV/e- | 15.0 ns (10.4 %) | 16.9 % | 20 (12.2 %) | 113 to 178 ns | 132.6 uV/e- | 1.64 % |
| landed_without_three: Landed, three shaper groups out | 2.8 % | 139.8 uV/e- | 7.7 ns (5.4 %) | 3.7 % | 21 (7.2 %) | 113 to 178 ns | 132.6 uV/e- | 1.64 % |
| landed_without_load: Landed, load bias out | 13.8 % | 93.9 uV/e- | 12.1 ns (8.5 %) | 17.6 % | 21 (13.4 %) | 113 to 178 ns | 132.6 uV/e- | 1.64 % |
| landed_without_four: Landed, three shaper groups and load bias out | 2.3 % | 144.4 uV/e- | 2.2 ns (1.6 %) | 3.3 % | 21 (6.8 %) | 113 to 178 ns | 132.6 uV/e- | 1.64 % |
| mrfs_l8: MRfs 4 x 0.42 x 8, replica 4 of the same | 11.4 % | 131.1 uV/e- | 16.2 ns (7.3 %) | 15.5 % | 21 (10.5 %) | 176 to 268 ns | 126.9 uV/e- | 1.31 % |
| mrfs_l4: MRfs 2 x 0.42 x 4, replica 2 of the same | 10.5 % | 118.8 uV/e- | 12.7 ns (8.0 %) | 13.7 % | 21 (11.9 %) | 126 to 193 ns | 133.4 uV/e- | 1.54 % |
| mrfs_k4: MRfs 4 units, replica 16, sink output 4 | 9.8 % | 109.5 uV/e- | 11.8 ns (7.9 %) | 12.7 % | 21 (11.8 %) | 119 to 182 ns | 121.5 uV/e- | 1.61 % |
| mrfs_k8: MRfs 8 units, replica 32, sink output 4 | 9.4 % | 105.8 uV/e- | 12.8 ns (7.7 %) | 12.2 % | 22 (10.7 %) | 132 to 198 ns | 113.6 uV/e- | 1.64 % |
| direct_k4: MRfs 4, replica 14, sink from an 8-finger reference | 7.5 % | 113.6 uV/e- | 8.3 ns (5.5 %) | 9.6 % | 21 (9.1 %) | 119 to 183 ns | 122.5 uV/e- | 1.64 % |
| direct_k4_load2: As above, load diode 2 units | 7.3 % | 114.0 uV/e- | 7.4 ns (5.0 %) | 9.4 % | 23 (8.9 %) | 119 to 183 ns | 122.5 uV/e- | 1.58 % |
| direct_k8_load2: MRfs 8, replica 28, load diode 2 units | 6.8 % | 113.0 uV/e- | 7.6 ns (4.6 %) | 8.7 % | 24 (8.0 %) | 133 to 199 ns | 114.6 uV/e- | 1.70 % |
| direct_k8_load2_shaper8: As above, 8 shaper fingers, 2 OUT replica fingers | 6.0 % | 110.9 uV/e- | 8.1 ns (4.5 %) | 7.5 % | 24 (8.3 %) | 149 to 208 ns | 113.1 uV/e- | 2.01 % |
| direct_k8_load4_shaper8: As above, load diode 4 units | 5.8 % | 111.2 uV/e- | 7.5 ns (4.2 %) | 7.3 % | 25 (8.8 %) | 149 to 208 ns | 113.1 uV/e- | 2.68 % |
| direct_k8_load4_shaper8_plates: As above, Cfs and Cout 1.0 um | 5.8 % | 116.3 uV/e- | 5.6 ns (4.0 %) | 7.4 % | 25 (8.1 %) | 120 to 165 ns | 120.5 uV/e- | 2.51 % |
| direct_k8_load1_shaper8_plates: As above, load diode 1 unit | 6.2 % | 115.6 uV/e- | 7.5 ns (5.2 %) | 7.8 % | 22 (7.3 %) | 120 to 165 ns | 120.6 uV/e- | 1.72 % |
| stacked_load2: Sink and load diode as 2 stacks of 2 | 4.7 % | 122.5 uV/e- | 6.1 ns (4.5 %) | 5.9 % | 23 (6.8 %) | 116 to 156 ns | 118.6 uV/e- | 1.51 % |
| stacked_load2_reference16: As above, 16-finger reference | 4.7 % | 121.8 uV/e- | 5.5 ns (4.1 %) | 5.9 % | 21 (6.8 %) | 115 to 156 ns | 118.4 uV/e- | 1.50 % |
| stacked_load3_replica30: Load diode 3 stacks of 3, replica 30 | 5.4 % | 119.3 uV/e- | 5.1 ns (3.6 %) | 6.6 % | 24 (7.3 %) | 121 to 162 ns | 119.2 uV/e- | 1.68 % |
| stacked_load3_replica34: As above, replica 34 | 5.1 % | 123.8 uV/e- | 5.2 ns (3.6 %) | 6.3 % | 28 (8.6 %) | 123 to 166 ns | 123.5 uV/e- | 1.98 % |
| stacked_load3_k10: Load diode 3 x 3, MRfs 10, replica 44 | 4.9 % | 122.7 uV/e- | 5.4 ns (3.5 %) | 6.0 % | 30 (9.0 %) | 131 to 176 ns | 121.1 uV/e- | 2.12 % |
| stacked_load3_shaper12: Replica 34, 12 shaper fingers, 3 OUT replica fingers | 4.8 % | 119.3 uV/e- | 5.8 ns (3.6 %) | 5.8 % | 28 (9.3 %) | 139 to 179 ns | 118.5 uV/e- | 2.27 % |
| n11_cpz4.6: 11 copies, Cpz 4.6 um, replica 28 | 5.5 % | 118.2 uV/e- | 5.2 ns (3.7 %) | 6.8 % | 29 (6.4 %) | 120 to 161 ns | 118.9 uV/e- | 2.25 % |
| n11_cpz4.7: 11 copies, Cpz 4.7 um (committed) | 5.5 % | 120.6 uV/e- | 5.1 ns (3.6 %) | 6.8 % | 27 (7.2 %) | 120 to 161 ns | 121.7 uV/e- | 1.72 % |
| n11_cpz4.8: 11 copies, Cpz 4.8 um | 5.4 % | 122.9 uV/e- | 5.0 ns (3.6 %) | 6.8 % | 22 (8.5 %) | 119 to 162 ns | 124.4 uV/e- | 2.60 % |
| n11_cpz4.7_shaper12: Committed with 12 shaper and 3 OUT replica fingers | 5.1 % | 116.7 uV/e- | 5.6 ns (3.6 %) | 6.3 % | 28 (7.9 %) | 135 to 174 ns | 117.3 uV/e- | 1.77 % |
| n11_cpz4.7_k10: Committed with MRfs 10, replica 35 | 5.3 % | 118.5 uV/e- | 5.3 ns (3.5 %) | 6.6 % | 27 (7.2 %) | 128 to 170 ns | 118.4 uV/e- | 1.75 % |
| mf2: Committed with Mf, its replica and Mpz doubled | 5.7 % | 115.4 uV/e- | 5.7 ns (3.7 %) | 7.3 % | 21 (6.6 %) | 133 to 173 ns | 118.1 uV/e- | 2.85 % |
| mf4: Committed with Mf, its replica and Mpz four times | 6.1 % | 106.7 uV/e- | 7.0 ns (4.0 %) | 8.0 % | 21 (9.1 %) | 156 to 196 ns | 111.7 uV/e- | 8.51 % |
| short_cr: Committed, replica 20, load output 12 fingers | 6.9 % | 98.0 uV/e- | 6.4 ns (4.1 %) | 8.7 % | 23 (5.3 %) | 134 to 172 ns | 100.8 uV/e- | 1.35 % |
| small_cf: Committed, Cf 1.0 um, Cpz 4.47 um | 5.5 % | 120.5 uV/e- | 5.1 ns (3.6 %) | 6.8 % | 28 (6.9 %) | 120 to 160 ns | 122.1 uV/e- | 2.13 % |
| mf2_cpz4.6: mf2 with Cpz 4.6 um | 5.8 % | 112.8 uV/e- | 5.8 ns (3.8 %) | 7.3 % | 23 (5.3 %) | 134 to 172 ns | 115.3 uV/e- | 2.45 % |

Each row is `python3 -m study.matching.variant NAME` at commit 0c862b2 (the last three at commit 9ba0248), 40 samples of the match deck at tt, 27 C and the pulse deck at the nine points. study/matching/sets.py gives each set's edits. The set n11_cpz4.7 is the committed schematic with its devices named as the set names them. The spread of 40 samples is itself uncertain by about 11 %, so sets that differ by less than that have not been told apart.

### Budgets

| Budget | Committed | Met |
| --- | --- | --- |
| Peaking sigma at most 4 % | 5.06 ns, 3.60 % | yes |
| Gain sigma near 2 % where the return needs it | 5.46 % | no, see below |
| Nominal gain at ss, 85 C at least 118 uV/e- | 121.7 uV/e- | yes |
| Peaking time 10 ns inside its window at the nine points | 120.1 to 161.1 ns | yes |
| 570 e- peak spread at most 6 % | 6.8 % | no, see below |
| Supply estimate at most 1.35 uA at every point | 1.207 uA at ff, 85 C (sizing) | yes |

- **570 e- peak spread.** MRfs against its replica and the OUT replica against the shaper are the two largest shares (3.8 % and 4.0 % at one sigma with its fingers, from the sensitivity table). More MRfs units or more shaper and OUT replica fingers each cut it to 6.0 to 6.3 % (sets stacked_load3_k10, n11_cpz4.7_shaper12) but put more drain junctions or gate-drain capacitance across Cfs and took the ss, 85 C gain to 117.3 to 118.5 uV/e-. The review of the resized plan reached 5.85 % with a four-finger OUT replica on eight feed units and 56 replica units, for about 98 nA more supply current (M3). That would take the sizing's worst point over 1.35 uA. The row stays a listed miss at 0.068.
- **Gain sigma.** At 5.5 % the lowest of 40 samples is 120.6 uV/e-, and three sigma at ss, 85 C stays over the limit. A gain sigma near 2 % would matter only once the return is trimmed, and it needs the spread above.

### Pole-zero setting

The nominal return changes sign with temperature: the 4000 e- pulse undershoots at -20 C and leaves a slow positive tail at 85 C. Cpz moves both together, so it can only centre them:

| Copies and Cpz | tt, -20 C | ff, 85 C | Worst of nine points |
| --- | --- | --- | --- |
| 11, 4.6 um | -0.51 % | +2.25 % | 2.25 % |
| 11, 4.7 um | -1.43 % | +1.72 % | 1.72 % |
| 11, 4.8 um | -2.60 % | +1.17 % | 2.60 % |

### Return over mismatch

After a 4000 e- pulse Mf resets the preamplifier along its exponential characteristic and still carries about Cf n Ut / t at t = 1.5 us. A ratio error d of Mpz to Mf leaves d Cpz n Ut / t flowing through MRfs, so OUT moves by d Cpz n Ut R / t, with R the small-signal resistance of MRfs at rest, Ut over its reverse current. We measured k, the change of the 4000 e- return for each percent of the ratio, at tt, 27 C from N - 1, N and N + 1 copies (`sensitivity_k` in study/matching/variant.py):

| Schematic | Returns at N - 1, N, N + 1 | k | Formula | Cpz, R, 4000 e- height |
| --- | --- | --- | --- | --- |
| Landed, N = 10 | -2.29, -0.64, +1.43 % | 0.186 %/% | 0.189 %/% | 43.2 fF, 47.2 MOhm, 288 mV |
| Committed, N = 11 | -2.42, -0.65, +1.18 % | 0.198 %/% | 0.212 %/% | 47.0 fF, 43.5 MOhm, 257 mV |

The formula takes n = 1.55, the slope factor of the Mf device at its lowest tabled current, and R from the replica current and the Mpz current of the pulse deck's operating point. tests/test_matching_study.py repeats the committed comparison and holds it within 25 %. k rose by 6 %, because Cpz and the MRfs conductance both rose while the 4000 e- peak fell.

A single weak-inversion Mf of 0.84 um2 against eleven copies gives the ratio a sigma of about 27 %, against the (2 % - 0.65 %) / (3 k) = 2.3 % that the budget allows at tt, 27 C. With Mf, Mpz and the Mf replica taken out of the mismatch the return holds in every sample (1.62 % worst on the landed schematic), so the return is set by the pole-zero ratio. We made three attempts, each recorded with its 40 samples and its nine nominal points in the size-set table above (the committed schematic is the reference, 27 of 40 over 2 %):

| Attempt | Change | k | Over 2 % of 40 (worst) | Nominal result |
| --- | --- | --- | --- | --- |
| 1. Real area on Mf and Mpz (mf2, then mf2_cpz4.6) | Mf, its replica and every Mpz copy doubled with m and mult together (22 copies), then Cpz 4.6 um | 0.224 and 0.230 %/% | 21 (6.6 %), then 23 (5.3 %) | Return 2.85 % at tt, -20 C, then 2.45 % at ff, 85 C. Gain at ss, 85 C 118.1 and 115.3 uV/e- |
| 2. Shorter CR constant with slower amplifiers (short_cr) | MRfs replica 20 units (CR 0.71 times), load bias output 12 fingers (amplifiers 0.8 times) | 0.154 %/% | 23 (5.3 %) | Gain 100.8 uV/e- at ss, 85 C, 98.0 uV/e- in one sample |
| 3. Less of the gain in the shaper (small_cf) | Cf 1.0 um with Cpz 4.47 um, so Cpz falls with the effective Cf at the same N | 0.198 %/% | 28 (6.9 %) | Return 2.13 % at ff, 85 C |

Four times the Mf and Mpz area (mf4) failed the nominal return at tt, -20 C with 8.51 %, as the review of the matching plan had found for sixteen times (R28). None of the attempts brings the return near 2 % in every sample: the best lowers k by 22 % where the ratio spread is twelve times the budget. The row baseline_return_mismatch/schematic stays in signoff/pending with its best figure, 27 of 40 samples over 2 % and 7.19 % at worst on the committed schematic. A per-channel pole-zero trim (Mpz copies switched in half-copy steps, loaded with the threshold trim bits) is the fix the plan keeps for the next release.

### Slow bias nodes

The precharge of the bias and enable step sizes its drivers from these nodes. The capacitance is the imaginary part of each node's admittance at 1 MHz, from a 1 A AC probe on the node (study/matching/nodes.sp, `node_capacitance` in study/matching/variant.py, commit 9ba0248). The current is the node's bias at 27 C, which follows the law of IBIAS (0.84 times at -20 C).

| Node | tt, 27 C | ss, -20 C | Before the resize, ss, -20 C | Bias current | Time to move 0.5 V at ss, -20 C |
| --- | --- | --- | --- | --- | --- |
| Replica sink (replica_sink) | 5.9 fF | 6.1 fF | 10.2 fF | 0.64 nA | 5.7 us |
| Feedback divider (feedback_divider) | 36.4 fF | 35.3 fF | 35.3 fF | 0.66 nA | 32 us |
| Mf gate (feedback_gate) | 69.8 fF | 80.2 fF | 78.8 fF | 45 pA | 1.06 ms |
| MRfs gate (mrfs_gate) | 88.9 fF | 100.2 fF | 64.4 fF | 2.32 nA | 26 us |

The MRfs gate gained 36 fF of capacitance but runs at almost four times the current, so it moves faster than before (63 us). The replica sink no longer carries the MRfs sink's gate. The IBIAS line now holds 43 reference and mirror fingers where it held 9, which the review of the resized plan found to settle in 12.5 us from 0 V at tt, -20 C (M5).

## Discriminator

The discriminator compares a fast copy of OUT with a slow reference of its baseline. Both are PMOS followers, because OUT sits one NMOS gate-source voltage (0.78 to 0.96 V) above VSS and leaves no room for an NMOS follower. The reference follower Md1 carries four times the ITH pin current on top of the signal follower's current, so its source sits higher and OUT must rise by the difference before the comparator trips.

- **Signal follower.** Md2 (pfet 2 x 4 um) has its gate on OUT and its n-well on its own source, which takes the body effect out of the gain and bootstraps most of its gate capacitance. It runs at 35 nA at 27 C.
- **Clipping follower.** Mc (pfet 1 x 2 um) has its gate on OUT and runs at 4.4 nA into node clip, which holds a 5 um square plate. It follows a falling OUT and slews on a rising one, so the pulses reach the filter clipped. Its output sits one gate-source voltage above OUT, while the filter must drive Md1's gate at OUT's level, so a diode-connected copy Mc2 at the same current brings it back down (node clip_out, 5 to 7 mV under OUT). Mc is small, because it does not bootstrap its gate while it slews. A 2 x 4 um Mc added about 25 ns to the peaking time at ss, 85 C in the design runs.
- **Baseline filter.** Two MRfs units in series with their gate on the MRfs gate, about 0.6 GOhm, charge a 5 um square plate (node baseline), which drives Md1's gate. Their n-well is on clip_out, so that the filter node leaks only across its own junction.
- **Reference follower.** Md1 matches Md2 in size and well. It carries 35 nA plus four times ITH, from an nfet diode on the pin, a 1:1 nfet copy into a pfet diode and a four-stack pfet copy. The ITH pin current is therefore drawn six times over in all.
- **Comparator.** An nfet pair (2 x 2 um, XMcp1 on the reference, XMcp2 on the signal) has diode loads of 0.42 x 4 um and cross-coupled loads of 0.525 x 4 um, 1.25 times the diodes, which gives about 8 mV of hysteresis at the followers. Its tail is mirrored from a short nfet diode and carries 110 to 285 nA over the nine points. The pair's inputs lie between 1.66 and 2.11 V.
- **Output.** A half-size copy of the signal-side load diode drives an nfet diode whose 4x mirror pulls hit_b down, and a half-size copy of the reference-side diode pulls it up, so hit_b draws no current at rest and each edge is limited to the comparator's own current. DOUT is an inverter on hit_b, starved on both sides to about 70 nA by mirrors of short diodes, which carry 5 um square plates because the inverter kicks them at each count. The decks load DOUT with 5 fF.
- **Bias.** Every branch but ITH is mirrored from the IBIAS reference through stacks of two 0.42 x 20 um units, where a threshold offset moves the current about a third as much as in weak inversion. The comparator tail and the DOUT inverter take short diodes, because a long device in triode on a switching node couples its whole channel to its gate line.

Device names XMd1, XMd2, XMcp1 and XMcp2 are fixed, because the layout's centroid check names the pair with --match.

### Devices and branch currents

Currents at tt, 27 C with the calibrated ITH, from an ngspice operating point of the netlist of commit 2c2eef7, run outside the project's decks with the pulse deck's sources.

| Device | Type | w x l (um) | Copies | Current |
| --- | --- | --- | --- | --- |
| Signal follower (XMd2) | pfet, n-well on source | 2 x 4 | 1 | 36.7 nA |
| Reference follower (XMd1) | pfet, n-well on source | 2 x 4 | 1 | 80.8 nA |
| Clipping follower (XMc) and its copy (XMc2) | pfet | 1 x 2 | 1 each | 4.4 and 4.7 nA |
| Comparator pair (XMcp1, XMcp2) | nfet | 2 x 2 | 1 each | tail 183 nA |
| Comparator diodes (XMload1, XMload2) | pfet | 0.42 x 4 | 1 each | |
| Comparator cross-coupled loads (XMcross1, XMcross2) | pfet | 0.525 x 4 | 1 each | |
| ITH diode, copy, pfet diode, Md1 copy (XMith, XMithcopy, XMithp, XMithref) | nfet, nfet, pfet, pfet | 0.42 x 20, two in series | 4, 4, 1, 4 | 11.0, 11.0, 11.0, 44.1 nA |
| Discriminator bias (XMtodisc, XMtodiscsink) | nfet, pfet | 1 x 4, 0.42 x 20 stack | 8, 1 | 9.1, 9.4 nA |
| Switching bias (XMtofastn, XMtofastp) | pfet, nfet | 0.42 x 20 stack | 2, 2 | 18.9, 9.5 nA |

The channel draws 1138 nA from VDD, IBIAS and ITH at tt, 27 C, and 950 to 1411 nA over the nine points (op_vdd_na of the pulse deck), at most at ss, 85 C.

### Threshold calibration

A counting chip sets its global threshold with test pulses, so ITH is calibrated once per process corner at 27 C on the nominal circuit and held at -20 and 85 C and over every mismatch sample. benches/calibrate.sp halves the range 0 to 40 nA twelve times for the largest ITH at which a 570 e- pulse (threshold_e of channel/design.yaml) still gives a DOUT edge, a step of 9.8 pA, and checks that 565 e- gives none at the lower end of the last step. `python3 -m rinprim.channel.calibrate --write` runs it with `signoff sim` at tt, ss and ff and writes channel/ith.txt, and `make check-ith` fails when a fresh run is more than one step off the table. Every channel deck runs through benches/ith.sh, a command bench that gives the deck `.param ith` from the table's row for SIGNOFF_PROCESS.

| Process | ITH | Step |
| --- | --- | --- |
| tt | 10.9229 nA | 0.0098 nA |
| ss | 10.0439 nA | 0.0098 nA |
| ff | 10.1416 nA | 0.0098 nA |

The sizing step had put ITH at 60 to 90 nA, for a threshold made of the followers' gate-source difference alone. On the schematic the comparator decides only late in the pulse at these currents, so part of the threshold is dynamic and the calibrated ITH is small (see "Threshold dispersion").

### Results

The threshold in electrons comes from the train deck's staircase: charges 5 e- apart from 0 to 2560 e-, searched by halving for the smallest that gives a DOUT edge, each a single pulse from the quiet operating point. The train deck then runs eight pulses of 1000 e- at 1 MHz with the filter at its quiet level and takes the mean of clip_out over the last period as the level that the filter holds under a long train. That is exact for a linear filter resistor, and the filter's input moves by less than a thermal voltage. From that level it runs 20 pulses of 1000 e- at 1 MHz and counts the periods in which DOUT stays under half the supply.

| Point | Threshold | DOUT at zero charge | DOUT at 1000 e- | Reference rise at 1 MHz | Missed of 20 | Train supply | Supply at rest |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt, -20 C | 565 e- | 0.0 V | 3.31 V | 16.4 mV | 0 | 1.027 uA | 0.965 uA |
| tt, 27 C | 575 e- | 0.0 V | 3.31 V | 19.2 mV | 0 | 1.208 uA | 1.138 uA |
| tt, 85 C | 595 e- | 0.0 V | 3.30 V | 23.1 mV | 0 | 1.430 uA | 1.355 uA |
| ss, -20 C | 530 e- | 0.0 V | 3.31 V | 22.3 mV | 0 | 1.082 uA | 1.012 uA |
| ss, 27 C | 570 e- | 0.0 V | 3.31 V | 23.7 mV | 0 | 1.262 uA | 1.189 uA |
| ss, 85 C | 615 e- | 0.0 V | 3.31 V | 26.0 mV | 0 | 1.486 uA | 1.411 uA |
| ff, -20 C | 605 e- | 0.0 V | 3.30 V | 15.5 mV | 19 | 0.996 uA | 0.950 uA |
| ff, 27 C | 575 e- | 0.0 V | 3.30 V | 19.5 mV | 0 | 1.201 uA | 1.128 uA |
| ff, 85 C | 590 e- | 0.0 V | 3.30 V | 25.0 mV | 0 | 1.438 uA | 1.353 uA |

| Row | Limit | Worst on the schematic | Where |
| --- | --- | --- | --- |
| count_rate (stretch) | 0 missed | 19 of 20 | ff, -20 C |
| train_current (stretch) | at most 1.5 uA | 1.486 uA | ss, 85 C |
| threshold_sigma (stretch) | at most 90 e- | 284 e- over 40 samples | tt, 27 C |

- DOUT is at most 58 nV at zero charge and at least 3.30 V during the 1000 e- pulse at every point, which `make check-discriminator` holds to 10 % and 90 % of the supply from the sign-off run's pulse logs.
- The threshold spans 530 to 615 e- with ITH held from 27 C. From -20 to 85 C it moves by +0.29 e- per kelvin at tt, +0.81 at ss and -0.14 at ff.
- The reference rises by 15.5 to 26.0 mV with the 1 MHz train, against 33 to 55 mV for a follower that tracks the pulses (review case C2), because Mc slews.
- Under a 1 MHz train, pulses a little over the threshold are missed once the reference has risen (1.2 times the threshold at tt, 27 C), so the count of the 1000 e- train does not hold near the threshold.
- At ff, -20 C the train misses 19 of 20 pulses. The comparator flips at every pulse, but hit_b falls only to 0.5 to 1.9 V, so DOUT rises part way. The fastest comparator and the slowest output edge meet there, and the latch releases before the half-size pull-up lets go of hit_b. The same pulse from the quiet level counts at every point. We tried a sink on the pull-down diode with a stronger mirror, which lost the train at all three ff points, and put plates on the switching bias lines, which changed nothing. The row stays a listed miss.
- The saturation check now also holds Md1, Md2, Mc and the comparator pair at the operating point, where the pair has at least 1026 mV over its saturation voltage (ss, -20 C) and the followers at least 1564 mV.

### Threshold dispersion

The offset deck runs one mismatch sample a run with the table's ITH of the typical corner, printed as ith_na in every sample, and the same staircase from the settled operating point. Over the 40 samples of the sign-off run the threshold is 648 e- on average with a sigma of 284 e-, from 240 to 1765 e-, and three samples lie over 1000 e-, so those pixels would not count the test pulse. The sizing step had estimated 64.6 e- from the follower pair and the comparator pair alone.

The threshold is partly dynamic. With the calibrated ITH, Md1 sits 43 mV over Md2 at rest, against the 75 mV that a 570 e- pulse brings to the followers, and the comparator's cross-coupled nodes swing from VDD by about 1 V on 11 fF before its positive feedback starts, which takes 150 to 250 ns of overdrive at these tail currents. A sample whose static offset moves the trip point up loses overdrive and time together, so its threshold moves further than the static transfer of about 11 e- a millivolt says. In two samples of the design runs the move was about three times that. In design runs with the devices of one group at a time given mismatch (eight samples each, on an earlier size set with Mc of 2 x 4 um and an earlier output stage, in decks that are not part of the project), the clipping pair Mc and Mc2 and the follower pair each gave about 75 e-, the comparator loads 48 e-, the bias mirrors 49 e- and the comparator pair 36 e-. Larger Mc and follower devices load OUT and push the peaking time at ss, 85 C over 200 ns, and a faster comparator costs supply that the active_current row does not leave at ss and ff, 85 C. The row stays a listed miss. The levers are the per-channel threshold trim of the next release, which would need a range of about plus and minus 850 e-, a buffer of OUT that lets Mc and the followers grow, and the front end's resize on its extracted parasitics with a reserve on OUT.

## Faults

Each patch was run on the schematic at the nine points with the same edit as a study set (`python3 -m study.matching.variant fault_feedback_cap_doubled fault_resistor_width_x4 --samples 0` at commit 9ba0248). The faults check of the sign-off run catches all three entries.

| Point | feedback_cap_doubled gain | feedback_cap_doubled return | resistor_width_x4 return | resistor_width_x4 gain | resistor_width_x4 peaking |
| --- | --- | --- | --- | --- | --- |
| tt, -20 C | 99.3 uV/e-, fails | 5.32 % | 1.06 % | 130.5 uV/e- | 240 ns |
| tt, 27 C | 98.5 uV/e-, fails | 3.99 % | 0.58 % | 120.3 uV/e- | 244 ns |
| tt, 85 C | 96.1 uV/e-, fails | 3.00 % | 1.03 % | 103.6 uV/e- | 244 ns |
| ss, -20 C | 88.2 uV/e-, fails | 4.14 % | 2.29 %, fails | 116.5 uV/e- | 265 ns |
| ss, 27 C | 85.7 uV/e-, fails | 3.12 % | 1.58 % | 104.0 uV/e- | 263 ns |
| ss, 85 C | 82.7 uV/e-, fails | 2.40 % | 1.21 % | 86.2 uV/e-, fails | 253 ns |
| ff, -20 C | 106.3 uV/e- | 6.47 % | 0.71 % | 136.2 uV/e- | 216 ns |
| ff, 27 C | 105.3 uV/e- | 4.98 % | 1.25 % | 126.2 uV/e- | 223 ns |
| ff, 85 C | 100.9 uV/e- | 3.71 % | 2.20 %, fails | 108.0 uV/e- | 225 ns |

- **feedback_cap_doubled** (Cf drawn 2.14 x 1.07 um) fails the gain row at six of nine points, where it failed three before the resize. The sizing script predicts 97.5 uV/e- at tt, 27 C.
- **resistor_width_x4** (each MRfs unit 1.68 um wide with its shared junctions scaled, the replica unchanged) now fails the return row at two points and the gain row at ss, 85 C, so resistor_width_x4_gain is caught and its pending row is gone. With eight units the fault adds about 2.5 fF of drain junction across Cfs and gives MRfs four times the gate area, and the peaking time goes over 200 ns at every point, a row that no fault entry judges.

## Open items

- **Return over mismatch.** baseline_return_mismatch is out of reach without a pole-zero trim (section "Return over mismatch"). Even with the pole-zero devices out of the mismatch, the review of the resized plan found 12 of 40 samples over 2 % at ff, 85 C from the shaper's spread and the 1.72 % nominal (M2).
- **Gain margin after extraction.** The review added 0.3 fF across Cfs and 5 fF on OUT at ss, 85 C and got 117.6 uV/e- and 182 ns (M4). The layout step must extract MRfs and the shaper before Cpz and N are set for good.
- **Start-up.** The slow nodes above, the larger IBIAS line and the baseline filter go to the bias, enable and precharge step. The filter is precharged there from clip_out with its resistor bypassed (review case C1). The clipping follower, not Md1, now clips the pulses (R20).
- **Threshold dispersion.** threshold_sigma is 284 e- on the schematic, three of 40 samples over 1000 e- (section "Threshold dispersion").
- **Train at ff, -20 C.** count_rate misses 19 of 20 pulses there (section "Results" of the discriminator).
- **Sizing of the discriminator.** doc/sizing.md still estimates the threshold and the supply with the discriminator of the sizing step (followers at 20 nA, ITH counted twice at 60 to 90 nA). Its OUT capacitance now counts the discriminator's gates in place of Cout.
- **Mismatch at the extreme points.** The crossing study samples ss, 85 C, ff, -20 C and ff, 85 C.
- **Return at ss with low passives.** The 4000 e- return misses 2 % at ss with low passives at -20 C and at 0 C, a crossing of the study that is not run yet (unmet:crossing:baseline_return_ss_low_passives in signoff/pending).
- **Train headroom.** At ff, 85 C the preamplifier output sits 0.47 V above VSS, and the input device's least saturation margin, 206 mV, comes at the 4000 e- pulse.
