# Channel sizing

The design of the preamplifier, shaper and threshold lives in channel/design.yaml. `python3 -m rinprim.channel.sizing` estimates every row of the channel's specification from it at the nine corner points (tt, ss with high R and C, ff with low R and C, each at -20, 27 and 85 C), using device data that `python3 -m rinprim.channel.characterise` measures from the kit. The block at the end of this note is the script's output for the committed design, written by `python3 -m rinprim.channel.sizing --doc doc/sizing.md`, and `make check-sizing` holds it to the script in CI. Every figure quoted in this note comes from that block unless it names a scan.

Every binding row that the script can estimate is met at its worst point with its margin goal. The 1000 e- peaking time lies between 121 and 182 ns, 18 ns inside its window, the gain has 37 % margin, ENC 74 % and the 4000 e- return 78 %. The supply current is at most 1.248 uA, at ff, 85 C, against the 1.35 uA that we aimed for and the 1.5 uA limit.

## Design

| Device | Type | w x l (um) | Current at 27 C |
| --- | --- | --- | --- |
| Preamplifier input | nfet | 2 x 1 | 320 nA |
| Preamplifier load | pfet | 2 x 4 | 320 nA |
| Mf, and 12 copies in Mpz | nfet | 0.42 x 2 | leakage, 100 fA |
| Shaper input, four fingers | nfet | 0.42 x 6 each | 80 nA each |
| Shaper load | pfet | 2 x 4 | 320 nA |
| MRfs and its replica | pfet | 0.42 x 2 | 0.59 nA in the replica |
| Followers Md1, Md2 | pfet | 2 x 4 | 20 nA, Md1 also ITH (73 to 111 nA) |
| Comparator pair | nfet | 4 x 2 | for its mismatch only |

Cf and Cfs are 1.07 um square MIM plates (2.98 fF at tt) and Cpz is 4.6 um square (45.1 fF). The OUT replica is one shaper finger at the unit current. MRfs has its source and n-well on OUT, and a diode-connected copy of the same size sets its gate. The CR constant, MRfs resistance times the effective Cfs, is 185 ns at tt, 27 C. Every current of the table follows the law of IBIAS below, except ITH. The follower and comparator sizes were chosen only for the threshold-dispersion estimate, and they belong to the discriminator step.

## Bias law

IBIAS is the sum of a constant and a PTAT current from the periphery, and every branch of the channel except the two ITH branches is mirrored or divided from it:

    IBIAS(T) = IBIAS(27 C) x ((1 - s) + s T / 300.15 K)

We chose s = 1, a purely PTAT IBIAS, with IBIAS(27 C) = 20 nA. The law table of the generated block gives its factor and IBIAS at -20, 27 and 85 C, as the datasheet will need them.

The reason is the amplifier poles. At a constant current gm/Id falls as 1/T in weak and moderate inversion, so the preamplifier and shaper slow down when hot, which adds to the compression of the 1000 e- pulse by MRfs at ff and cold. With a PTAT current the preamplifier input's gm is 5.80 uS at -20 C and 5.72 uS at 85 C at tt, from the finite-difference deck of `test_preamplifier_gm_against_a_second_simulation` in tests/test_sizing.py. The MRfs replica is divided from IBIAS, so it follows the same law, and the separate MRfs bias setting of commit 8e965cf is gone. The script refuses a design that still names it.

The share was scanned at the committed currents with `python3 -m study.bias_law.scan ibias.ptat_share=0,0.25,0.5,0.75,1.0`:

| PTAT share | 1000 e- peaking | Least gain | Largest supply | Threshold |
| --- | --- | --- | --- | --- |
| 0 | 106.3 to 208.2 ns | 136.5 uV/e- | 1.082 uA | 486 to 669 e- |
| 0.25 | 109.6 to 200.8 ns | 136.6 uV/e- | 1.123 uA | 494 to 652 e- |
| 0.5 | 113.1 to 194.0 ns | 136.6 uV/e- | 1.165 uA | 502 to 636 e- |
| 0.75 | 116.9 to 187.8 ns | 136.6 uV/e- | 1.206 uA | 513 to 621 e- |
| 1 | 120.9 to 182.0 ns | 136.6 uV/e- | 1.248 uA | 526 to 607 e- |

Of the shares scanned, only 0.75 and 1 keep the peaking time 10 ns inside the window. The full share also gives the narrowest threshold range, and the supply it costs at 85 C fits, so we took it.

### Branch currents

The supply at 85 C is the price of the law. With the branch table of the previous step (comparator tail 100 nA, IBIAS reference and load bias 50 nA each) the same design drew 1.379 uA at ff, 85 C. We cut those three branches and the preamplifier current, and raised the shaper fingers:

| Branch | Current at 27 C |
| --- | --- |
| Preamplifier input | 320 nA |
| Shaper input, four fingers | 320 nA |
| OUT replica, one shaper finger | 80 nA |
| MRfs replica | 0.59 nA |
| Mf replica | 1 pA |
| Replica divider unit | 5 nA |
| Clipping follower | 5 nA |
| Follower Md2 | 20 nA |
| Follower Md1 | 20 nA plus ITH |
| ITH input | ITH |
| Comparator tail | 50 nA |
| IBIAS reference | 20 nA |
| PMOS load bias | 20 nA |

The replica divider unit is the few-nanoampere current from which the MRfs and Mf replicas are divided, and it is counted on its own. Every branch but ITH is scaled by the law at each point, and ITH is counted twice at its corner's calibrated value. The DOUT driver's mean of 50 nA at the 1 MHz train follows the law too, and it is counted in the train current only.

The currents were chosen from scans with the PTAT share at 1 and the CR constant at 185 ns, made with `python3 -m study.bias_law.scan`:

| Preamplifier | Shaper finger | 1000 e- peaking | Least gain | Largest ENC | Largest supply | MRfs gate above VSS |
| --- | --- | --- | --- | --- | --- | --- |
| 320 nA | 70 nA | 126.5 to 189.9 ns | 134.7 uV/e- | 31.4 e- | 1.183 uA | 0.108 V |
| 320 nA | 80 nA | 120.9 to 182.0 ns | 136.6 uV/e- | 31.6 e- | 1.248 uA | 0.118 V |
| 380 nA | 70 nA | 120.8 to 183.2 ns | 137.8 uV/e- | 30.2 e- | 1.265 uA | 0.108 V |
| 380 nA | 80 nA | 115.3 to 175.3 ns | 139.8 uV/e- | 30.4 e- | 1.331 uA | 0.118 V |
| 450 nA | 70 nA | 115.7 to 177.7 ns | 140.3 uV/e- | 29.1 e- | 1.358 uA | 0.108 V |
| 450 nA | 80 nA | 110.3 to 169.7 ns | 142.5 uV/e- | 29.3 e- | 1.425 uA | 0.118 V |

A slower preamplifier moves the whole peaking range up, and a faster shaper moves it down, so the two are traded against each other. The shaper fingers at 80 nA raise the OUT baseline, and with it the MRfs gate, from 0.108 V to 0.118 V above VSS at ff, -20 C. The CR constant hardly moves the short end of the range, which is set by the MRfs compression at ff and cold. From 185 to 195 ns it moved 0.9 ns at the short end and 2.1 ns at the long end, so we kept 185 ns.

## Threshold calibration

A counting chip's global threshold is calibrated with test pulses, so the script calibrates ITH once per process corner at 27 C. For tt, ss and ff it finds the ITH that puts the threshold of the nominal circuit, without mismatch, at the nominal 570 e-, through the followers' transfer from the device table and the peak-versus-charge curve of the pulse integration. It then holds that ITH at -20 and 85 C and prints the threshold in electrons at every point, so that the drift stays visible. ITH is 90.6 nA at tt, 72.7 nA at ss and 110.6 nA at ff.

The threshold voltage is the difference of two weak-inversion gate-source voltages, n Ut ln(1 + ITH / I), and the followers' current I follows the law, so the threshold rises with temperature at a fixed ITH. At tt it moves from 527 e- at -20 C to 605 e- at 85 C, +0.74 e-/K. Over all nine points it lies between 526 and 607 e-, against 265 to 570 e- with the single ITH of commit 8e965cf.

The threshold sigma is the follower pair and the comparator pair referred to OUT. Each follower's threshold mismatch reaches its source through its own gain, Md1 at its follower current plus the calibrated ITH and Md2 at the follower current, and the sum is referred to OUT through the gain of Md2 and to electrons through the slope of the peak-versus-charge curve at that point's threshold. The mismatch of the mirrors that copy ITH into Md1 is not counted, because their sizes are set in the discriminator step. The design row threshold_floor holds the threshold at every point at least five ENC and three threshold sigma of that point above zero.

At 1 MHz the baseline reference rises by 33 to 55 mV (the architecture, "Baseline reference under rate"). At ss, 85 C the 1000 e- peak of 136.6 mV clears a threshold of 91.0 mV with the lower rise, by 12.5 mV, and misses it with the higher rise, by 9.5 mV. The count_rate row therefore depends on the clipping follower of the discriminator step keeping the rise near its lower end.

## MRfs and the shaper input

Two constraints set MRfs and the shaper input together.

- **Gate headroom.** The MRfs gate sits at the OUT replica less the replica diode's source-gate voltage. A weak-inversion sink under the diode needs four thermal voltages (0.1 V) to stay in saturation. A long MRfs needs a large source-gate voltage at its sub-nanoampere current. At w = 0.42, l = 16 the gate had to sit 0.11 V below VSS at ff, -20 C.
- **Peaking spread.** A short, wide MRfs is in weak inversion and opens as exp(v / n Ut) with the OUT excursion v. A 1000 e- pulse of about 150 mV then cuts its own peak short, most at ff and cold. With constant currents the amplifier poles also moved with temperature, and the spread of the 1000 e- peaking time had to fit a ratio of 2.0 for the window and 1.73 for 10 ns to spare at both ends.

The scans below were made at commit 8e965cf with constant currents, on tables characterised for each size. They were not committed.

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

No size with 0.1 V of gate headroom reached the 1.73 ratio with constant currents. We kept MRfs at 0.42 x 2 and the fingers at 0.42 x 6, and the law of IBIAS takes the ratio to 1.51.

## How the estimates are made

The device table (channel/device_data) holds every transistor of the design at its bias arrangement and at 1-2-5 current steps, at each corner and temperature. Each point has:

- gm, gds, gmb and vdsat;
- Cgg and Cgd from a 1 MHz .ac with the overlap included, and the drain junction;
- the channel conductance at zero drain-source voltage for the same gate-source voltage, and the gate-drain and drain-to-source-and-bulk capacitances 10 mV from zero;
- white and flicker drain-current noise.

The kit's charge model swaps drain and source at exactly zero volts, so the capacitances are read 10 mV away. The table also holds the junction capacitance per area and perimeter, the MIM values at the kit's capacitor corners, and the kit's threshold mismatch coefficients. Three ngspice decks, one per process corner, make it in about 4 s. The sizing script looks each device up at its 27 C current times the law at that point's temperature, interpolating in log current between the steps.

The script builds a small-signal network of four nodes: IN, the preamplifier output, the shaper input and OUT. Each amplifier is its transconductance, output conductance and node capacitances. Cf includes the input device's gate-drain capacitance. Cfs includes the shaper's gate-drain capacitance and the MRfs drain-to-well capacitance, and the MRfs gate capacitance loads the shaper input and OUT. The MRfs gate is taken as held by its filter. The MRfs resistance is its measured zero-bias channel conductance. Its large-signal current is the saturated diode curve at the raised gate-source voltage, less the same curve shifted by its slope factor times the drain-source voltage. From the network the script takes:

- **Gain and peaking.** The exact linear response gives the small-pulse gain. A fixed-step RK4 integration of the same four nodes, with MRfs as its large-signal current, gives the 1000 e- figures that the gain and peaking rows judge, and the 4000 e- return.
- **ENC.** Each noise current is taken through its own transimpedance to OUT, integrated from 1 Hz to 1 GHz, and divided by the linear peak per electron. The sources are the input device and its load, the shaper fingers and load, the leakage and Mf shot noise, Mpz, and MRfs. The bias networks are left out, so their gates must be filtered in the schematic.
- **Return.** The return figure is the deviation between 1.5 and 5 us after a 4000 e- pulse, as a share of its peak. The script also gives the last time the pulse lies outside 2 %.
- **Threshold.** ITH is calibrated per process corner at 27 C and held at the other temperatures, as in "Threshold calibration".
- **Supply.** The supply current of each point is the branch table of design.yaml, each branch at the law of IBIAS and both ITH branches at that corner's ITH. Each point is judged on its own against the limit and the margin goal, so a miss is charged to its point.
- **Headroom.** The MRfs gate above VSS, and what is left across the preamplifier input device at the 1 MHz train after the Mf shift and a 1000 e- step, are judged against the design limits of design.yaml.

The plan's CR-RC2 estimate, the charge gain times the peak factor of tau1, tau2 and the CR constant, is printed beside the network figures. At tt, 27 C and 100 e- it gives 171 uV/e- at 261 ns, against 217 uV/e- at 241 ns from the network. The shaper's amplifier pole (147 ns) is about as slow as its CR constant (185 ns), so its two closed-loop poles form a complex pair (Q of 0.64 to 0.75) rather than two real time constants. The lcapy model (rinprim/channel/model.py) solves the same network from its own netlist by nodal analysis and agrees with the script to 0.1 %. Note that the response is compressive: a 100 e- pulse peaks at 233 ns and a 1000 e- pulse at 148 ns, so the comparison with lcapy must be made at 100 e-.

## Findings

- **Peaking spread.** The law of IBIAS brings the 1000 e- peaking time to 121 to 182 ns, at least 10 ns inside the window at every point, which the previous step could not reach with constant currents.
- **Threshold under rate.** At ss, 85 C a 55 mV rise of the baseline reference at 1 MHz would lift the threshold 9.5 mV above the 1000 e- peak (see "Threshold calibration"). This bears on the count_rate row, which the discriminator step's train deck judges.
- **feedback_cap_doubled.** Doubling the Cf plate gives 90.5 to 125.0 uV/e- at 1000 e-. That is under the gain row at the three ss points only, so the fault is caught only where the clean gain is lowest, as the plan expected.
- **Kit noise in weak inversion.** At the lowest table currents the kit's white drain noise is 0.11 to 0.68 times 2qI rather than shot noise. The script therefore counts the leakage, Mf and Mpz as 2qI shot noise from their currents, and MRfs as 4kT times its conductance, instead of reading those devices' noise from the table.
- **MRfs conductance.** The textbook weak-inversion forms do not hold for MRfs. At 1 nA the zero-bias conductance of an l = 16 device is 0.65 times Id/Ut, and 1 + gmb/gm is 0.63 to 0.80 times the kit's weak-inversion slope. The table therefore measures the conductance directly.
- **MRfs gate node.** The gate and its replica hold about 2 fF at 0.5 to 0.7 nA, so a precharge buffer must bring the node up after power-down within the startup limit.
- **Bias law tolerance.** The benches take the law's nominal value, because the periphery's DAC is calibrated per chip. The crossing study runs IBIAS at 0.9 and 1.1 times the law.
- **Rows not estimated.** Startup, power-down current, area and count rate depend on the precharge, the power-down switches, the layout and the clipping follower of later steps, and the table says so.

<!-- Generated by python3 -m rinprim.channel.sizing --doc doc/sizing.md. Edit channel/design.yaml, not this block. -->

| Row | Figure | Estimate | Worst point | Limit | Margin | Status |
| --- | --- | --- | --- | --- | --- | --- |
| mrfs_gate_headroom (design) | MRfs gate above VSS | 0.1182 V | ff, -20 C | at least 0.1 V | 18 mV | met |
| train_headroom (design) | preamplifier input headroom at the 1 MHz train | 0.3417 V | ff, 85 C | at least 0.1 V | 242 mV | met |
| threshold_floor (design) | threshold less five ENC and three threshold sigma | 223.5 e- | ss, -20 C | at least 0 e- | 224 e- | met |
| peaking_time | pulse.peaking_ns | 182 ns | ss, 85 C | 100 to 200 ns | 18.0 ns | met |
| gain | pulse.gain_uv_per_e | 136.6 uV/e- | ss, 85 C | at least 100 uV/e- | 37 % | met |
| enc | noise.enc_e | 31.63 e- rms | ss, 85 C | at most 120 e- rms | 74 % | met |
| baseline_return | pulse.return_pct | 0.4483 % | ss, -20 C | at most 2 % | 78 % | met |
| active_current | power.active_ua | 1.248 uA | ff, 85 C | at most 1.5 uA | 17 % | met |
| startup | power.settle_us | not estimated | | at most 10 us | | set by the precharge one-shot of the discriminator step |
| threshold_sigma (stretch) | offset.threshold_e | 60.52 e- | ss, 85 C | at most 90 e- | 33 % | met |
| powerdown_current (stretch) | power.off_na | not estimated | | at most 5 nA | | set by the power-down switches of the discriminator step |
| area (stretch) | channel.area_um2 | not estimated | | at most 2500 um2 | | set by the layout steps |
| count_rate (stretch) | train.missed | not estimated | | at most 0 pulses | | needs the clipping follower and baseline filter of the discriminator step |
| train_current (stretch) | train.supply_ua | 1.308 uA | ff, 85 C | at most 1.5 uA | 13 % | met |
| leakage_shift (stretch) | pulse.leak_shift_mv | 5.953 mV | ss, -20 C | none mV |  | no limit |
| leakage_gain (stretch) | pulse.leak_gain_pct | -2.223 % | ff, -20 C | none % |  | no limit |

| IBIAS law, PTAT share 1 | -20 C | 27 C | 85 C |
| --- | --- | --- | --- |
| Factor | 0.8434 | 1.0000 | 1.1932 |
| IBIAS | 16.87 nA | 20.00 nA | 23.86 nA |

| Point | Peaking | Gain 1000 e- | Doubled Cf | ENC | Return 4000 e- | Within 2 % | Supply | Supply row | ITH | Threshold | At OUT | Threshold sigma |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, -20 C | 140 ns | 147.0 uV/e- | 107.3 uV/e- | 25.1 e- | 0.18 % | 0.71 us | 0.907 uA | met | 90.6 nA | 527 e- | 95.6 mV | 55.3 e- |
| tt, 27 C | 148 ns | 149.1 uV/e- | 107.1 uV/e- | 27.9 e- | 0.14 % | 0.69 us | 1.042 uA | met | 90.6 nA | 570 e- | 99.8 mV | 55.6 e- |
| tt, 85 C | 157 ns | 152.3 uV/e- | 107.2 uV/e- | 31.0 e- | 0.09 % | 0.68 us | 1.208 uA | met | 90.6 nA | 605 e- | 104.1 mV | 55.0 e- |
| ss, -20 C | 168 ns | 137.2 uV/e- | 93.8 uV/e- | 25.6 e- | 0.45 % | 0.78 us | 0.871 uA | met | 72.7 nA | 526 e- | 85.1 mV | 58.0 e- |
| ss, 27 C | 174 ns | 136.6 uV/e- | 91.9 uV/e- | 28.4 e- | 0.43 % | 0.75 us | 1.006 uA | met | 72.7 nA | 570 e- | 88.2 mV | 59.6 e- |
| ss, 85 C | 182 ns | 136.6 uV/e- | 90.5 uV/e- | 31.6 e- | 0.38 % | 0.73 us | 1.172 uA | met | 72.7 nA | 607 e- | 91.0 mV | 60.5 e- |
| ff, -20 C | 121 ns | 156.0 uV/e- | 121.0 uV/e- | 24.8 e- | 0.09 % | 0.66 us | 0.947 uA | met | 110.6 nA | 537 e- | 106.4 mV | 53.9 e- |
| ff, 27 C | 129 ns | 161.3 uV/e- | 122.9 uV/e- | 27.6 e- | 0.11 % | 0.95 us | 1.082 uA | met | 110.6 nA | 570 e- | 111.4 mV | 52.5 e- |
| ff, 85 C | 139 ns | 167.5 uV/e- | 125.0 uV/e- | 30.7 e- | 0.13 % | 0.97 us | 1.248 uA | met | 110.6 nA | 598 e- | 116.5 mV | 50.6 e- |

| Point | Cf | Cfs | tau1 | tau2 | CR | CR-RC2 peak factor | Network poles | Linear gain | Peak 4000 e- | Linear return | Linear within 2 % |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, -20 C | 3.61 fF | 3.81 fF | 80 ns | 143 ns | 194 ns | 0.3770 | 259 ns pair, Q 0.68, 30 ns | 225.0 uV/e- | 275 mV | 0.96 % | 1.35 us |
| tt, 27 C | 3.61 fF | 3.82 fF | 80 ns | 147 ns | 185 ns | 0.3632 | 259 ns pair, Q 0.69, 30 ns | 217.0 uV/e- | 290 mV | 0.83 % | 1.34 us |
| tt, 85 C | 3.61 fF | 3.83 fF | 81 ns | 151 ns | 178 ns | 0.3511 | 259 ns pair, Q 0.70, 30 ns | 208.7 uV/e- | 307 mV | 0.71 % | 1.33 us |
| ss, -20 C | 4.46 fF | 4.68 fF | 77 ns | 141 ns | 239 ns | 0.4239 | 270 ns pair, Q 0.64, 27 ns | 186.1 uV/e- | 270 mV | 1.52 % | 1.34 us |
| ss, 27 C | 4.46 fF | 4.68 fF | 77 ns | 146 ns | 228 ns | 0.4098 | 271 ns pair, Q 0.65, 27 ns | 180.1 uV/e- | 282 mV | 1.56 % | 1.41 us |
| ss, 85 C | 4.46 fF | 4.70 fF | 78 ns | 150 ns | 219 ns | 0.3972 | 271 ns pair, Q 0.66, 28 ns | 173.8 uV/e- | 295 mV | 1.56 % | 1.42 us |
| ff, -20 C | 2.91 fF | 3.09 fF | 83 ns | 147 ns | 157 ns | 0.3295 | 249 ns pair, Q 0.73, 33 ns | 268.3 uV/e- | 278 mV | 0.27 % | 1.25 us |
| ff, 27 C | 2.91 fF | 3.10 fF | 83 ns | 151 ns | 150 ns | 0.3164 | 248 ns pair, Q 0.74, 33 ns | 257.7 uV/e- | 296 mV | 0.31 % | 1.24 us |
| ff, 85 C | 2.91 fF | 3.12 fF | 84 ns | 155 ns | 144 ns | 0.3052 | 247 ns pair, Q 0.75, 33 ns | 246.7 uV/e- | 318 mV | 0.34 % | 1.22 us |

| At tt, 27 C, 100 e- | Gain | Peaking |
| --- | --- | --- |
| lcapy model of the linear chain | 217.0 uV/e- | 241.4 ns |
| Network of the sizing script | 217.0 uV/e- | 241.4 ns |
| CR-RC2 peak factor of tau1, tau2 and CR | 170.6 uV/e- | 260.6 ns |
| Pulse integration with MRfs | 212.3 uV/e- | 233.1 ns |

- Pole-zero copies: 12 drawn, Cpz over the effective Cf is 12.51 at tt, 27 C (11.73 to 13.24 over the points).
- MRfs replica current: 0.594 nA at 27 C, following the law of IBIAS (0.501 to 0.709 nA).
- ITH calibrated at 27 C for 570 e- and held at every temperature: 90.6 nA at tt, 72.7 nA at ss, 110.6 nA at ff. Threshold 526 to 607 e- (85.1 to 116.5 mV at OUT).
- Threshold drift at tt from -20 to 85 C: +0.74 e-/K at a fixed ITH.
- 1000 e- peak at ss, 85 C: 136.6 mV against a threshold of 91.0 mV at OUT, which leaves +12.5 mV with a 33 mV rise, -9.5 mV with a 55 mV rise of the baseline reference at 1 MHz.
- Nominal threshold 570 e- against five times the worst ENC plus three times the worst threshold sigma: 340 e-.
- Mf at the 1 MHz train of 1000 e-: 160 pA, preamplifier output 161 to 228 mV lower, against 569 mV of headroom below the baseline less a 1000 e- step.
- Supply current: 0.871 to 1.248 uA with both ITH branches counted, and at most 1.308 uA with the DOUT driver at the 1 MHz train.

<!-- End of the generated block. -->
