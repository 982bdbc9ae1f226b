# Channel sizing

The starting design of the preamplifier, shaper and threshold lives in channel/design.yaml. `python3 -m rinprim.sizing` estimates every row of the channel's specification from it at the nine corner points (tt, ss with high R and C, ff with low R and C, each at -20, 27 and 85 C), using device data that `python3 -m rinprim.characterise` measures from the kit. The block at the end of this note is the script's output for the committed design. Every binding row that the script can estimate is met at its worst point, with 35 % margin on gain, 75 % on ENC and 23 % on supply current. Peaking lies 4 ns inside the window, short of the 10 ns that we aimed for (see "Peaking spread").

## Design

The preamplifier input is an nfet of w = 2, l = 1 at 450 nA with a pfet load of w = 2, l = 4. Cf and Cfs are 1.07 um square MIM plates (2.98 fF at tt) and Cpz is 4.6 um square (45.1 fF), with 12 copies of the feedback transistor in Mpz. The shaper input is four fingers of w = 0.42, l = 6 at 70 nA each, so the OUT replica is one finger at the unit current. MRfs is a pfet of w = 0.42, l = 2 with its source and n-well on OUT. A diode-connected copy of the same size sets its gate, and the copy's current is proportional to absolute temperature, 0.59 nA at 27 C. The CR constant, MRfs resistance times the effective Cfs, is 185 ns at tt, 27 C.

| Device | Type | w x l (um) | Current at 27 C |
| --- | --- | --- | --- |
| Preamplifier input | nfet | 2 x 1 | 450 nA |
| Preamplifier load | pfet | 2 x 4 | 450 nA |
| Mf, and 12 copies in Mpz | nfet | 0.42 x 2 | leakage, 100 fA |
| Shaper input, four fingers | nfet | 0.42 x 6 each | 70 nA each |
| Shaper load | pfet | 2 x 4 | 280 nA |
| MRfs and its replica | pfet | 0.42 x 2 | 0.59 nA in the replica, PTAT |
| Followers Md1, Md2 | pfet | 2 x 4 | 20 nA, Md1 also ITH (56 nA) |
| Comparator pair | nfet | 4 x 2 | for its mismatch only |

The follower and comparator sizes were chosen only for the threshold-dispersion estimate. They belong to the discriminator step.

## MRfs and the shaper input

Two constraints set MRfs and the shaper input together.

- **Gate headroom.** The MRfs gate sits at the OUT replica less the replica diode's source-gate voltage. A weak-inversion sink under the diode needs four thermal voltages (0.1 V) to stay in saturation. A long MRfs needs a large source-gate voltage at its sub-nanoampere current. At w = 0.42, l = 16 the gate had to sit 0.11 V below VSS at ff, -20 C.
- **Peaking spread.** A short, wide MRfs is in weak inversion and opens as exp(v / n Ut) with the OUT excursion v. A 1000 e- pulse of about 150 mV then cuts its own peak short, most at ff and cold. Temperature also moves the amplifier poles, because gm/Id goes as 1/T. The spread of the 1000 e- peaking time must fit a ratio of 2.0 for the window, and 1.73 for 10 ns to spare at both ends.

Longer shaper fingers raise the OUT baseline, which buys gate headroom, but they slow the shaper. The scans below were made with the same script on tables characterised for each size. They were not committed.

| MRfs (um) | Shaper fingers | CR | 1000 e- peaking | Ratio | Least gain | Gate above VSS |
| --- | --- | --- | --- | --- | --- | --- |
| 5 x 0.5 | 0.5 x 2 at 52.5 nA | 200 ns | 79 to 147 ns | 1.86 | 90 uV/e- | 0.122 V |
| 1 x 0.5 | 0.5 x 2 at 52.5 nA | 200 ns | 71 to 141 ns | 1.98 | 118 uV/e- | 0.132 V |
| 0.42 x 2 | 0.5 x 2 at 52.5 nA | 200 ns | 84 to 164 ns | 1.95 | 142 uV/e- | 0.016 V |
| 0.42 x 4 | 0.5 x 2 at 52.5 nA | 200 ns | 92 to 174 ns | 1.90 | 147 uV/e- | -0.016 V |
| 0.42 x 4 | 0.42 x 8 at 52.5 nA | 150 ns | 138 to 240 ns | 1.74 | 120 uV/e- | 0.077 V |
| 1 x 0.5 | 0.42 x 8 at 80 nA | 250 ns | 101 to 194 ns | 1.92 | 120 uV/e- | 0.290 V |
| 0.42 x 1 | 0.42 x 6 at 70 nA | 190 ns | 97 to 192 ns | 1.97 | 133 uV/e- | 0.144 V |
| 0.42 x 2 | 0.42 x 6 at 70 nA | 185 ns | 104 to 195 ns | 1.87 | 135 uV/e- | 0.121 V |

We took the last row. It keeps the gate 0.12 V above VSS and gives the narrowest spread of the sizes with enough headroom, which still misses the 1.73 ratio. The CR constant centres the spread, leaving 4 ns at the short end and 5 ns at the long end.

## How the estimates are made

The device table (channel/device_data) holds every transistor of the design at its bias arrangement and at 1-2-5 current steps, at each corner and temperature. Each point has:

- gm, gds, gmb and vdsat;
- Cgg and Cgd from a 1 MHz .ac with the overlap included, and the drain junction;
- the channel conductance at zero drain-source voltage for the same gate-source voltage, and the gate-drain and drain-to-source-and-bulk capacitances 10 mV from zero;
- white and flicker drain-current noise.

The kit's charge model swaps drain and source at exactly zero volts, so the capacitances are read 10 mV away. The table also holds the junction capacitance per area and perimeter, the MIM values at the kit's capacitor corners, and the kit's threshold mismatch coefficients. Three ngspice decks, one per process corner, make it in about 4 s.

The script builds a small-signal network of four nodes: IN, the preamplifier output, the shaper input and OUT. Each amplifier is its transconductance, output conductance and node capacitances. Cf includes the input device's gate-drain capacitance. Cfs includes the shaper's gate-drain capacitance and the MRfs drain-to-well capacitance, and the MRfs gate capacitance loads the shaper input and OUT. The MRfs gate is taken as held by its filter. The MRfs resistance is its measured zero-bias channel conductance. Its large-signal current is the saturated diode curve at the raised gate-source voltage, less the same curve shifted by its slope factor times the drain-source voltage. From the network the script takes:

- **Gain and peaking.** The exact linear response gives the small-pulse gain. A fixed-step RK4 integration of the same four nodes, with MRfs as its large-signal current, gives the 1000 e- figures that the gain and peaking rows judge, and the 4000 e- return.
- **ENC.** Each noise current is taken through its own transimpedance to OUT, integrated from 1 Hz to 1 GHz, and divided by the linear peak per electron. The sources are the input device and its load, the shaper fingers and load, the leakage and Mf shot noise, Mpz, and MRfs. The bias networks are left out, so their gates must be filtered in the schematic.
- **Return.** The return figure is the deviation between 1.5 and 5 us after a 4000 e- pulse, as a share of its peak. The script also gives the last time the pulse lies outside 2 %.
- **Threshold.** ITH is set at 85 C so that the nominal threshold of 570 e- trips the follower pair, through the peak-versus-charge curve of the pulses. The least ITH of the three hot points is taken, and the threshold in electrons is then given at every point. Both ITH branches are counted in the supply.
- **Supply.** The supply current is the branch table of design.yaml with the computed ITH and MRfs replica.
- **Headroom.** The MRfs gate above VSS, and what is left across the preamplifier input device at the 1 MHz train after the Mf shift and a 1000 e- step, are judged against the design limits of design.yaml.

The plan's CR-RC2 estimate, the charge gain times the peak factor of tau1, tau2 and the CR constant, is printed beside the network figures. At tt, 27 C and 100 e- it gives 173 uV/e- at 244 ns, against 224 uV/e- at 237 ns from the network. The shaper's amplifier pole (161 ns) is about as slow as its CR constant (185 ns), so its two closed-loop poles form a complex pair (Q of 0.64 to 0.81) rather than two real time constants. The lcapy model (rinprim/model.py) solves the same network from its own netlist by nodal analysis and agrees with the script to 0.1 %. Note that the response is compressive: a 100 e- pulse peaks at 229 ns and a 1000 e- pulse at 143 ns, so the comparison with lcapy must be made at 100 e-.

## Findings

- **Peaking spread.** The 10 ns goal inside the window is not reached. See "MRfs and the shaper input".
- **Threshold range.** One ITH gives 265 to 570 e- over the nine points. The follower threshold voltage grows with absolute temperature (68 to 85 mV at OUT), and the ff gain is high. At ff, -20 C the threshold is 265 e-, below the 356 e- of five times the worst ENC plus three times the worst threshold sigma. The discriminator step must make the threshold track temperature, or ITH must be set per temperature from the periphery.
- **feedback_cap_doubled.** Doubling the Cf plate gives 88 to 127 uV/e- at 1000 e-. That is under the gain row at the three ss points only, so the fault is caught only where the clean gain is lowest, as the plan expected.
- **Kit noise in weak inversion.** At the lowest table currents the kit's white drain noise is 0.11 to 0.68 times 2qI rather than shot noise. The script therefore counts the leakage, Mf and Mpz as 2qI shot noise from their currents, and MRfs as 4kT times its conductance, instead of reading those devices' noise from the table.
- **MRfs conductance.** The textbook weak-inversion forms do not hold for MRfs. At 1 nA the zero-bias conductance of an l = 16 device is 0.65 times Id/Ut, and 1 + gmb/gm is 0.63 to 0.80 times the kit's weak-inversion slope. The table therefore measures the conductance directly.
- **MRfs gate node.** The gate and its replica hold about 2 fF at 0.5 to 0.8 nA, so a precharge buffer must bring the node up after power-down within the startup limit.
- **Rows not estimated.** Startup, power-down current, area and count rate depend on the precharge, the power-down switches, the layout and the clipping follower of later steps, and the table says so.

<!-- Generated by python3 -m rinprim.sizing --doc doc/sizing.md. Edit channel/design.yaml, not this block. -->

| Row | Figure | Estimate | Worst point | Limit | Margin | Status |
| --- | --- | --- | --- | --- | --- | --- |
| mrfs_gate_headroom (design) | MRfs gate above VSS | 0.1209 V | ff, -20 C | at least 0.1 V | 21 mV | met |
| train_headroom (design) | preamplifier input headroom at the 1 MHz train | 0.3493 V | ff, 85 C | at least 0.1 V | 249 mV | met |
| peaking_time | pulse.peaking_ns | 104.4 ns | ff, -20 C | 100 to 200 ns | 4.4 ns | met, short of the margin goal |
| gain | pulse.gain_uv_per_e | 134.8 uV/e- | ss, 85 C | at least 100 uV/e- | 35 % | met |
| enc | noise.enc_e | 29.98 e- rms | ss, 85 C | at most 120 e- rms | 75 % | met |
| baseline_return | pulse.return_pct | 0.4785 % | ss, 85 C | at most 2 % | 76 % | met |
| active_current | power.active_ua | 1.158 uA | tt, 85 C | at most 1.5 uA | 23 % | met |
| startup | power.settle_us | not estimated | | at most 10 us | | set by the precharge one-shot of the discriminator step |
| threshold_sigma (stretch) | offset.threshold_e | 68.6 e- | ss, 85 C | at most 90 e- | 24 % | met |
| powerdown_current (stretch) | power.off_na | not estimated | | at most 5 nA | | set by the power-down switches of the discriminator step |
| area (stretch) | channel.area_um2 | not estimated | | at most 2500 um2 | | set by the layout steps |
| count_rate (stretch) | train.missed | not estimated | | at most 0 pulses | | needs the clipping follower and baseline filter of the discriminator step |
| train_current (stretch) | train.supply_ua | 1.208 uA | tt, 85 C | at most 1.5 uA | 19 % | met |
| leakage_shift (stretch) | pulse.leak_shift_mv | 5.953 mV | ss, -20 C | none mV |  | no limit |
| leakage_gain (stretch) | pulse.leak_gain_pct | -2.019 % | ff, -20 C | none % |  | no limit |

| Point | Cf | Cfs | tau1 | tau2 | CR | CR-RC2 peak factor | Network poles | Linear gain | Gain 1000 e- | Doubled Cf | Peaking | ENC | Peak 4000 e- | Return 4000 e- | Within 2 % | Linear return | Linear within 2 % | Threshold |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, -20 C | 3.61 fF | 3.81 fF | 50 ns | 140 ns | 194 ns | 0.4062 | 249 ns pair, Q 0.70, 20 ns | 242.7 uV/e- | 157.4 uV/e- | 112.6 uV/e- | 123 ns | 22.4 e- | 294 mV | 0.13 % | 0.97 us | 0.43 % | 1.28 us | 319 e- |
| tt, 27 C | 3.61 fF | 3.82 fF | 58 ns | 161 ns | 185 ns | 0.3681 | 273 ns pair, Q 0.73, 24 ns | 223.8 uV/e- | 154.0 uV/e- | 108.4 uV/e- | 143 ns | 25.5 e- | 300 mV | 0.19 % | 1.06 us | 0.71 % | 1.36 us | 386 e- |
| tt, 85 C | 3.61 fF | 3.83 fF | 69 ns | 186 ns | 178 ns | 0.3310 | 298 ns pair, Q 0.76, 28 ns | 204.4 uV/e- | 150.7 uV/e- | 104.1 uV/e- | 169 ns | 29.3 e- | 306 mV | 0.25 % | 1.15 us | 1.31 % | 1.44 us | 469 e- |
| ss, -20 C | 4.46 fF | 4.68 fF | 48 ns | 138 ns | 239 ns | 0.4516 | 255 ns pair, Q 0.64, 19 ns | 199.1 uV/e- | 145.9 uV/e- | 97.9 uV/e- | 148 ns | 23.0 e- | 288 mV | 0.10 % | 1.01 us | 1.12 % | 1.29 us | 380 e- |
| ss, 27 C | 4.46 fF | 4.68 fF | 56 ns | 159 ns | 228 ns | 0.4136 | 281 ns pair, Q 0.68, 22 ns | 184.9 uV/e- | 140.5 uV/e- | 92.8 uV/e- | 169 ns | 26.2 e- | 291 mV | 0.23 % | 1.14 us | 1.75 % | 1.46 us | 457 e- |
| ss, 85 C | 4.46 fF | 4.70 fF | 67 ns | 183 ns | 219 ns | 0.3758 | 309 ns pair, Q 0.71, 26 ns | 170.2 uV/e- | 134.8 uV/e- | 87.8 uV/e- | 195 ns | 30.0 e- | 293 mV | 0.48 % | 1.24 us | 2.67 % | 1.57 us | 570 e- |
| ff, -20 C | 2.91 fF | 3.09 fF | 51 ns | 143 ns | 157 ns | 0.3593 | 245 ns pair, Q 0.75, 22 ns | 291.8 uV/e- | 167.7 uV/e- | 127.4 uV/e- | 104 ns | 22.1 e- | 300 mV | 0.18 % | 0.92 us | 0.38 % | 1.18 us | 265 e- |
| ff, 27 C | 2.91 fF | 3.10 fF | 60 ns | 165 ns | 150 ns | 0.3221 | 267 ns pair, Q 0.79, 26 ns | 267.0 uV/e- | 167.0 uV/e- | 124.8 uV/e- | 124 ns | 25.2 e- | 307 mV | 0.28 % | 0.99 us | 0.56 % | 1.24 us | 326 e- |
| ff, 85 C | 2.91 fF | 3.12 fF | 72 ns | 191 ns | 144 ns | 0.2866 | 289 ns pair, Q 0.81, 30 ns | 241.7 uV/e- | 166.1 uV/e- | 121.6 uV/e- | 149 ns | 28.9 e- | 317 mV | 0.35 % | 1.07 us | 0.73 % | 1.30 us | 400 e- |

| At tt, 27 C, 100 e- | Gain | Peaking |
| --- | --- | --- |
| lcapy model of the linear chain | 223.8 uV/e- | 237.2 ns |
| Network of the sizing script | 223.8 uV/e- | 237.2 ns |
| CR-RC2 peak factor of tau1, tau2 and CR | 173.4 uV/e- | 244.2 ns |
| Pulse integration with MRfs | 219.1 uV/e- | 228.8 ns |

- Pole-zero copies: 12 drawn, Cpz over the effective Cf is 12.51 at tt, 27 C (11.73 to 13.24 over the points).
- MRfs replica current: 0.594 nA at tt, 27 C (ptat).
- ITH: 56.4 nA, the least of 72.9, 56.4, 91.2 nA at the hottest points. Threshold 265 to 570 e- (67.5 to 85.4 mV at OUT).
- Nominal threshold 570 e- against five times the worst ENC plus three times the worst threshold sigma: 356 e-.
- Mf at the 1 MHz train of 1000 e-: 160 pA, preamplifier output 161 to 228 mV lower, against 577 mV of headroom below the baseline less a 1000 e- step.
- Supply current: 1.158 to 1.158 uA, both ITH branches counted.

<!-- End of the generated block. -->
