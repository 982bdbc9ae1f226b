# Preamplifier and shaper schematic

The channel's schematic is the subcircuit rin_channel in channel/channel.spice, written in SPICE with the channel's final port list. At this step it holds the preamplifier, the pole-zero network, the shaper and every bias of those branches, mirrored from IBIAS. DOUT, EN and ITH join in the discriminator step. Until then the channel is always on, and the testbenches give those three pins a DC path. Every element is a kit transistor or a sky130_fd_pr__cap_mim_m3_1 plate, and a multi-finger device is written as single fingers with m and mult equal.

Every binding row of the pulse and noise decks is met on the schematic at tt, ss and ff, each at -20, 27 and 85 C. The figures in this note come from `signoff run signoff/channel.toml` at commit 07efddc (spec/table.md and the run logs under build/signoff/channel/spec) unless they name another run.

| Port | Direction | At this step |
| --- | --- | --- |
| IN | input | Preamplifier input, detector node |
| OUT | output | Shaper output |
| DOUT | output | Not connected inside |
| EN | input | Not connected inside, the channel is always on |
| IBIAS | input | Reference current, 17.5 nA at 27 C times the PTAT law, into a diode-connected nfet |
| ITH | input | Not connected inside |
| VDD | supply | 3.3 V |
| VSS | supply | 0 V and substrate |

## Circuit

- **Preamplifier.** A common-source nfet (2 x 1 um) with a load of sixteen pfet units (0.42 x 8 um) integrates on Cf, a 1.07 um square MIM plate. Mf (nfet 0.42 x 2 um) across Cf carries the detector leakage and a standing current of about 6 pA in saturation, its drain on IN and its source on the preamplifier output.
- **Clamp.** Two diode-connected nfets in series from IN to the preamplifier output limit the output swing on very large charges. In series they carry at most 5.4 % of the Mf current at the operating point (0.38 pA at ff, 85 C) and a few femtoamperes below 85 C.
- **Pole-zero network.** Cpz (4.5 um square) and Mpz, ten copies of Mf that share its gate and source, drive the shaper input. Because Mf and Mpz are both saturated at the same gate-source voltage, Mpz carries about ten times the Mf current at every instant (10.2 to 10.3 times at the operating point), and the cancellation follows the leakage.
- **Mf gate.** A diode-connected copy of Mf carries about 45 pA from the feedback divider and stands on a diode-connected copy of the input device at 2.5 nA. The copy sits about 0.2 V below IN, so the Mf gate puts the preamplifier output 0.16 to 0.23 V under IN, enough to keep Mf and Mpz saturated. A 5 um square MIM plate holds the gate.
- **Shaper.** Four nfet fingers (0.42 x 6 um) with a load of sixteen pfet units integrate on Cfs (1.07 um square) with MRfs (pfet 0.42 x 2 um, source and n-well on OUT, drain junction written with ad and pd). Cout, a 2.3 um square plate from OUT to VSS, sets the shaper's output pole, in place of the 20 fF that the sizing step assumed for the discriminator's input.
- **MRfs gate.** One shaper finger, diode-connected and fed by four load units, makes a copy of the OUT baseline. A diode-connected copy of MRfs hangs from it at the replica current (0.61 nA at 27 C), so MRfs sees the replica's gate-source voltage. The replica diode's own resistance, n Ut over its current or about 60 MOhm, and a 5 um square MIM plate form the gate filter.
- **Bias tree.** IBIAS enters a four-finger nfet diode. A four-finger output gives the load bias branch (one pfet unit), and one finger gives the divider unit (4.6 nA) into an eight-unit pfet diode. One divider unit feeds the copy of the input device four times over, and one feeds the replica sink, which mirrors 0.63 nA into the MRfs replica and into a sixteen-unit pfet diode, the feedback divider. One feedback divider unit feeds the Mf replica, and eight in series give the standing current into IN.

### Standing current into IN

At 85 C the kit's junction of Mf's drain on IN (ad 0.151 um2, pd 1.56 um) leaks 97.9 fA at tt, ss and ff, nearly the whole 100 fA of the detector, against 0.8 to 0.9 fA at -20 and 27 C. These figures come from the pulse deck of a copy of commit 07efddc that also prints the junction current of XMf. Without a standing current Mf's channel is left with almost nothing to carry at 85 C, and the preamplifier has a second DC state with its output at VDD and Mf conducting backwards. We therefore source a standing current of 5 to 7.5 pA into IN from a stack of eight pfet units, and Mf carries 5.0 to 7.1 pA with the leakage. The sizing script counts its shot noise, and ENC stays under a third of its limit. It also shortens the preamplifier's reset time constant, Cf n Ut over the Mf current, from about 1.3 ms to about 20 us. The Mpz current that it sets (52 to 73 pA) flows through MRfs, about a tenth of the replica current.

With the stack's drain taken off IN (a copy with `XMstand8 standing8 ...`, run with `signoff sim` at the three corners), the preamplifier output sits at 3.27 V at all three 85 C points and the 1000 e- gain falls to 20.5 to 21.2 uV/e-.

### Devices and branch currents

Currents at tt, 27 C. Every branch follows the PTAT law of IBIAS, so at -20 and 85 C it is 0.84 and 1.19 times these values.

| Device | Type | w x l (um) | Copies | Current |
| --- | --- | --- | --- | --- |
| Preamplifier input (XMin) | nfet | 2 x 1 | 1 | 320 nA |
| Preamplifier load (XMpreload) | pfet | 0.42 x 8 | 16 | 320 nA |
| Mf (XMf) | nfet | 0.42 x 2 | 1 | 6.1 pA |
| Mpz (XMpz) | nfet | 0.42 x 2 | 10 | 62.6 pA |
| Clamp (XMclamp1, XMclamp2) | nfet | 0.42 x 2 | 1 each, in series | 1.5 fA |
| Shaper input (XMs) | nfet | 0.42 x 6 | 4 | 315 nA |
| Shaper load (XMshload) | pfet | 0.42 x 8 | 16 | 315 nA |
| MRfs (XMrfs) | pfet | 0.42 x 2 | 1 | 62.6 pA, the Mpz current |
| OUT replica (XMoutrep) | nfet | 0.42 x 6 | 1 | 79 nA |
| MRfs replica (XMrfsrep) | pfet | 0.42 x 2 | 1 | 0.61 nA |
| Input copy (XMcopy) | nfet | 2 x 1 | 1 | 2.5 nA |
| Mf replica (XMreplica) | nfet | 0.42 x 2 | 1 | 45 pA |
| IBIAS reference (XMref) | nfet | 1 x 4 | 4 | 17.5 nA |
| Load bias (XMloadbias) | pfet | 0.42 x 8 | 1 | 18.2 nA |
| Divider (XMdivider) | pfet | 0.42 x 4 | 8 | 4.6 nA |
| Replica sink (XMsink) | nfet | 0.42 x 4 | 1 | 0.63 nA |
| Feedback divider (XMfeedback) | pfet | 0.42 x 4 | 16 | 0.65 nA |
| Standing current (XMstand1 to 8) | pfet | 0.42 x 4 | 8 in series | 6 pA |

The channel draws 758 nA from VDD at tt, 27 C and 945 nA at ff, 85 C, plus IBIAS. Note that the 16 to 1 load mirror comes out about 10 % above ratio, because its diode sits at about 1 V and the loads at 2.4 to 2.7 V. IBIAS was set to 17.5 nA at 27 C, so that the preamplifier and shaper run at their 320 nA.

### Operating points

| Point | IN | Preamplifier output | Shaper input | OUT | OUT replica | MRfs gate | Mf gate |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt, -20 C | 0.857 V | 0.695 V | 0.964 V | 0.966 V | 0.963 V | 0.117 V | 1.378 V |
| tt, 27 C | 0.802 V | 0.611 V | 0.929 V | 0.932 V | 0.928 V | 0.180 V | 1.141 V |
| tt, 85 C | 0.736 V | 0.509 V | 0.887 V | 0.890 V | 0.886 V | 0.259 V | 0.847 V |
| ss, -20 C | 0.895 V | 0.733 V | 1.006 V | 1.009 V | 1.006 V | 0.117 V | 1.469 V |
| ss, 27 C | 0.840 V | 0.649 V | 0.972 V | 0.975 V | 0.972 V | 0.181 V | 1.234 V |
| ss, 85 C | 0.775 V | 0.548 V | 0.932 V | 0.935 V | 0.931 V | 0.259 V | 0.944 V |
| ff, -20 C | 0.821 V | 0.657 V | 0.925 V | 0.927 V | 0.924 V | 0.118 V | 1.287 V |
| ff, 27 C | 0.767 V | 0.572 V | 0.889 V | 0.892 V | 0.889 V | 0.182 V | 1.046 V |
| ff, 85 C | 0.701 V | 0.471 V | 0.847 V | 0.850 V | 0.846 V | 0.263 V | 0.749 V |

The OUT replica sits 3 to 4 mV under OUT at every point, because MRfs carries the Mpz current at a few millivolts across it.

## Results

| Point | Peaking | Gain 1000 e- | Return 4000 e- | ENC | Leakage shift | Leakage gain |
| --- | --- | --- | --- | --- | --- | --- |
| tt, -20 C | 139.1 ns | 148.8 uV/e- | 1.10 % | 27.5 e- | 4.71 mV | -2.65 % |
| tt, 27 C | 142.1 ns | 149.3 uV/e- | 0.64 % | 31.1 e- | 4.32 mV | -2.43 % |
| tt, 85 C | 147.1 ns | 150.1 uV/e- | 0.58 % | 35.1 e- | 4.03 mV | -2.30 % |
| ss, -20 C | 172.1 ns | 137.5 uV/e- | 0.40 % | 27.2 e- | 4.80 mV | -2.28 % |
| ss, 27 C | 174.1 ns | 135.0 uV/e- | 0.26 % | 30.7 e- | 4.38 mV | -2.08 % |
| ss, 85 C | 178.1 ns | 132.6 uV/e- | 0.75 % | 34.7 e- | 4.10 mV | -1.96 % |
| ff, -20 C | 113.1 ns | 154.1 uV/e- | 0.73 % | 27.6 e- | 4.64 mV | -2.89 % |
| ff, 27 C | 117.1 ns | 156.4 uV/e- | 0.37 % | 31.1 e- | 4.26 mV | -2.68 % |
| ff, 85 C | 123.1 ns | 157.4 uV/e- | 1.64 % | 35.2 e- | 3.89 mV | -2.62 % |

| Row | Limit | Worst on the schematic | Where |
| --- | --- | --- | --- |
| peaking_time | 100 to 200 ns | 113.1 ns | ff, -20 C |
| gain | at least 100 uV/e- | 132.6 uV/e- | ss, 85 C |
| baseline_return | at most 2 % | 1.64 % | ff, 85 C |
| enc | at most 120 e- | 35.2 e- | ff, 85 C |

- The peaking time sits 13 ns inside the short end and 22 ns inside the long end. The discriminator's followers and the layout will add capacitance on OUT, and Cout is the plate that gives it back.
- The return has 18 % margin at ff, 85 C, short of the 50 % goal of the sizing step. The scan of study/pole_zero shows that this is the best of the pole-zero settings tried.
- ENC is under a third of its limit everywhere. The load gates are not filtered, and the noise deck counts every bias device of the schematic.
- The rows stand in signoff/pending until the layout exists, because signoff judges them after extraction.

### Saturation

The pulse deck prints each signal-path device's least drain-source voltage over its saturation voltage, over the operating point and both pulses, and `make check-saturation` holds every one to at least 50 mV at all nine points. The least margins of that run:

| Device | Least margin | Where |
| --- | --- | --- |
| Preamplifier input | 205 mV | ff, 85 C |
| Mf | 126 mV | tt, -20 C |
| Mpz | 232 mV | ff, -20 C |
| Shaper input | 677 mV | ff, 85 C |
| MRfs replica sink | 83 mV | tt, -20 C |
| Every load and mirror output | over 1.79 V | |

### Peak against charge

From the charge deck, `signoff sim signoff/channel.toml charge --schematic --corner tt` and `--corner ss --at temp=85` (ss, 85 C is the point of lowest gain):

| Charge | tt, 27 C | ss, 85 C |
| --- | --- | --- |
| 250 e- | 48.8 mV | 38.0 mV |
| 500 e- | 91.0 mV | 74.0 mV |
| 1000 e- | 149.3 mV | 132.6 mV |
| 2000 e- | 216.1 mV | 207.6 mV |
| 4000 e- | 288.4 mV | 292.0 mV |

The response is compressive, because MRfs opens exponentially as OUT rises. From 1000 to 4000 e- the peak grows 1.9 to 2.2 times. At 250 e- the gain is 195 uV/e- at tt, 27 C and 152 uV/e- at ss, 85 C.

### Reference comparisons

At tt, 27 C and 100 e-, where the chain is linear, the noise deck gives 198.6 uV/e- at 211 ns, against 209.2 uV/e- at 219 ns from the lcapy model of the sizing step (5 % and 4 % apart). The sizing script's ENC of 29.7 e- is 5 % under the deck's 31.1 e-. tests/test_channel.py holds these to 20 % and 30 %.

## Faults

Each patch was run on the schematic with `signoff sim signoff/channel.toml pulse --schematic` at the three corners in a patched copy of the project. The faults check of the sign-off run gives the same verdicts.

| Point | feedback_cap_doubled gain | feedback_cap_doubled return | resistor_width_x4 return | resistor_width_x4 gain |
| --- | --- | --- | --- | --- |
| tt, -20 C | 110.6 uV/e- | 5.36 % | 2.46 %, fails | 141.5 uV/e- |
| tt, 27 C | 109.2 uV/e- | 4.12 % | 0.74 % | 139.6 uV/e- |
| tt, 85 C | 107.7 uV/e- | 3.22 % | 0.45 % | 134.5 uV/e- |
| ss, -20 C | 97.0 uV/e-, fails | 4.31 % | 0.64 % | 126.5 uV/e- |
| ss, 27 C | 94.0 uV/e-, fails | 3.31 % | 0.25 % | 122.7 uV/e- |
| ss, 85 C | 91.0 uV/e-, fails | 2.62 % | 0.62 % | 115.2 uV/e- |
| ff, -20 C | 119.3 uV/e- | 6.29 % | 0.91 % | 148.8 uV/e- |
| ff, 27 C | 118.7 uV/e- | 5.00 % | 0.35 % | 147.8 uV/e- |
| ff, 85 C | 116.6 uV/e- | 3.85 % | 1.63 % | 142.8 uV/e- |

- **feedback_cap_doubled** (Cf drawn 2.14 x 1.07 um) fails the gain row at the three ss points, as the sizing step predicted (87.4 to 124.3 uV/e- estimated). It also breaks the pole-zero ratio, so the return row fails at all nine points, but no fault entry judges that row.
- **resistor_width_x4** (MRfs 1.68 um wide, its replica unchanged) fails the return row at tt, -20 C only, by 0.46 %. That catch is narrow and may not survive extraction.
- **resistor_width_x4_gain** is a listed miss. The faulty gain never falls under 115.2 uV/e-, where the review of the plan expected 80 to 100 uV/e-. We have not analysed why it falls so little. The design stays as it is, and the entry stays in signoff/pending.

The plan expected signoff to hold all three faults open until the layout exists. It judges them on the schematic instead: feedback_cap_doubled and resistor_width_x4 pass the faults check, so their pending rows were dropped, and only resistor_width_x4_gain stays open.

## Open items

- **Gates that start slowly.** The Mf gate (about 53 fF fed by 45 pA) would take about 0.6 ms to move 0.5 V from a power-down, and the MRfs gate (about 53 fF at 0.61 nA) about 40 us. The decks start from the operating point, so the precharge of the bias and enable step must drive both.
- **Mismatch.** No binding row is sampled, but the channel must work in every pixel. In a copy of the project with a stretch row of 40 samples on pulse.return_pct, `signoff sim signoff/channel.toml pulse --schematic --corner tt --at temp=27 --samples 40` gave a 4000 e- return over 2 % in 21 of 40 samples (largest 13.4 %), a gain of 92.6 to 194 uV/e- (sigma 13.4 %) and a peaking time sigma of 14.4 ns. The ratio of the Mpz to the Mf current spreads from 7.7 to 15.2, because one weak-inversion Mf of 0.84 um2 sets it. Scaling the sampled sigma by the square root of the gate area, a 2 % ratio would need about 80 times the Mf and Mpz area, more than a picofarad of gate on the preamplifier output, so a per-channel pole-zero trim or another cancellation is needed in a later step. The design review table carries this as W2 and W3.
- **Supply.** With the discriminator's branches of the sizing step and both ITH branches, the estimate is 1.24 uA at ff, 85 C against 1.5 uA. The power deck of the bias and enable step will measure it.
- **Train headroom.** At ff, 85 C the preamplifier output sits 0.47 V above VSS, and the input device's least saturation margin, 205 mV, comes at the 4000 e- pulse. The sizing script puts the Mf shift at the 1 MHz train of the discriminator step at 76 to 97 mV.
