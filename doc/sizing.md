# Channel sizing

The design of the preamplifier, shaper and threshold lives in channel/design.yaml. `python3 -m rinprim.channel.sizing` estimates every row of the channel's specification from it at the nine corner points (tt, ss with high R and C, ff with low R and C, each at -20, 27 and 85 C), using device data that `python3 -m rinprim.channel.characterise` measures from the kit. The block at the end of this note is the script's output for the committed design, written by `python3 -m rinprim.channel.sizing --doc doc/sizing.md`, and `make check-sizing` holds it to the script in CI. Every figure quoted in this note comes from that block unless it names a scan or the schematic step.

Every binding row that the script can estimate is met at its worst point, but two of them fall short of their margin goals at ff, -20 C. The 1000 e- peaking time lies between 107 and 176 ns, and its short end is 6.7 ns inside the window against the 10 ns goal. The 4000 e- return reaches 1.584 %, a 21 % margin against the 50 % goal. The gain has 32 % margin and ENC 72 %. The supply current is at most 1.24 uA, at ff, 85 C, against the 1.35 uA that we aimed for and the 1.5 uA limit.

## Design

| Device | Type | w x l (um) | Current at 27 C |
| --- | --- | --- | --- |
| Preamplifier input | nfet | 2 x 1 | 320 nA |
| Preamplifier load | pfet | 16 units of 0.42 x 8 | 320 nA |
| Mf, and 10 copies in Mpz | nfet | 0.42 x 2 | 100 fA leakage plus 6 pA standing current |
| Standing-current stack | pfet | 8 units of 0.42 x 4 in series | 6 pA |
| Shaper input, four fingers | nfet | 0.42 x 6 each | 80 nA each |
| Shaper load | pfet | 16 units of 0.42 x 8 | 320 nA |
| MRfs and its replica | pfet | 0.42 x 2 | 0.611 nA in the replica |
| Followers Md1, Md2 | pfet | 2 x 4 | 20 nA, Md1 also ITH (68 to 107 nA) |
| Comparator pair | nfet | 4 x 2 | for its mismatch only |

Each load is characterised as one 6.72 x 8 device. Cf and Cfs are 1.07 um square MIM plates (2.98 fF at tt), Cpz is 4.5 um square (43.2 fF) and Cout, on OUT, is 2.3 um square (12.0 fF). Besides Cout, OUT carries 3 fF of wiring and the MRfs n-well. The OUT replica is one shaper finger at the unit current. MRfs has its source and n-well on OUT, and a diode-connected copy of the same size sets its gate. The CR constant, MRfs resistance times the effective Cfs, is 180 ns at tt, 27 C. Every bias current of the table follows the law of IBIAS below, except ITH. The follower and comparator sizes were chosen only for the threshold-dispersion estimate, and they belong to the discriminator step.

## Bias law

IBIAS is the sum of a constant and a PTAT current from the periphery, and every branch of the channel except the two ITH branches is mirrored or divided from it:

    IBIAS(T) = IBIAS(27 C) x ((1 - s) + s T / 300.15 K)

We chose s = 1, a purely PTAT IBIAS, with IBIAS(27 C) = 17.5 nA. The law table of the generated block gives its factor and IBIAS at -20, 27 and 85 C, as the datasheet will need them.

The reason is the amplifier poles. At a constant current gm/Id falls as 1/T in weak and moderate inversion, so the preamplifier and shaper slow down when hot, which adds to the compression of the 1000 e- pulse by MRfs at ff and cold. With a PTAT current the preamplifier input's gm is 5.80 uS at -20 C and 5.72 uS at 85 C at tt, from the finite-difference deck of `test_preamplifier_gm_against_a_second_simulation` in tests/test_sizing.py. The MRfs replica is divided from IBIAS, so it follows the same law, and the separate MRfs bias setting of commit 8e965cf is gone. The script refuses a design that still names it.

The share was scanned with the previous design (IBIAS 20 nA, N = 12 and a 20 fF load on OUT) at its currents, with `python3 -m study.bias_law.scan ibias.ptat_share=0,0.25,0.5,0.75,1.0`:

| PTAT share | 1000 e- peaking | Least gain | Largest supply | Threshold |
| --- | --- | --- | --- | --- |
| 0 | 106.3 to 208.2 ns | 136.5 uV/e- | 1.082 uA | 486 to 669 e- |
| 0.25 | 109.6 to 200.8 ns | 136.6 uV/e- | 1.123 uA | 494 to 652 e- |
| 0.5 | 113.1 to 194.0 ns | 136.6 uV/e- | 1.165 uA | 502 to 636 e- |
| 0.75 | 116.9 to 187.8 ns | 136.6 uV/e- | 1.206 uA | 513 to 621 e- |
| 1 | 120.9 to 182.0 ns | 136.6 uV/e- | 1.248 uA | 526 to 607 e- |

Of the shares scanned, only 0.75 and 1 kept the peaking time 10 ns inside the window. The full share also gave the narrowest threshold range, and the supply it costs at 85 C fits, so we took it.

### Branch currents

The supply at 85 C is the price of the law. With the branch table of the sizing step before the law (comparator tail 100 nA, IBIAS reference and load bias 50 nA each) the design of that time drew 1.379 uA at ff, 85 C. We cut those three branches and the preamplifier current, and raised the shaper fingers. The schematic then added the branches that bias the Mf gate and source the standing current. The committed branches are:

| Branch | Current at 27 C |
| --- | --- |
| Preamplifier input | 320 nA |
| Shaper input, four fingers | 320 nA |
| OUT replica, one shaper finger | 80 nA |
| MRfs replica | 0.611 nA |
| Mf replica | 45 pA |
| Standing current into IN | 6 pA |
| Preamplifier copy for the Mf gate | 2.5 nA |
| Replica sink | 0.63 nA |
| Feedback divider | 0.65 nA |
| Replica divider unit | 4.6 nA |
| Clipping follower | 5 nA |
| Follower Md2 | 20 nA |
| Follower Md1 | 20 nA plus ITH |
| ITH input | ITH |
| Comparator tail | 50 nA |
| IBIAS reference | 17.5 nA |
| PMOS load bias | 18.2 nA |

The replica divider unit is the few-nanoampere current from which the preamplifier copy and the replica sink are divided, and it is counted on its own. The replica sink is mirrored into the MRfs replica and the feedback divider, and the feedback divider sets the Mf replica and the standing current. Every branch but ITH is scaled by the law at each point, and ITH is counted twice at its corner's calibrated value. The DOUT driver's mean of 50 nA at the 1 MHz train follows the law too, and it is counted in the train current only.

The currents were chosen from scans of the previous design (IBIAS 20 nA, N = 12 and a 20 fF load on OUT) with the PTAT share at 1 and the CR constant at 185 ns, made with `python3 -m study.bias_law.scan`:

| Preamplifier | Shaper finger | 1000 e- peaking | Least gain | Largest ENC | Largest supply | MRfs gate above VSS |
| --- | --- | --- | --- | --- | --- | --- |
| 320 nA | 70 nA | 126.5 to 189.9 ns | 134.7 uV/e- | 31.4 e- | 1.183 uA | 0.108 V |
| 320 nA | 80 nA | 120.9 to 182.0 ns | 136.6 uV/e- | 31.6 e- | 1.248 uA | 0.118 V |
| 380 nA | 70 nA | 120.8 to 183.2 ns | 137.8 uV/e- | 30.2 e- | 1.265 uA | 0.108 V |
| 380 nA | 80 nA | 115.3 to 175.3 ns | 139.8 uV/e- | 30.4 e- | 1.331 uA | 0.118 V |
| 450 nA | 70 nA | 115.7 to 177.7 ns | 140.3 uV/e- | 29.1 e- | 1.358 uA | 0.108 V |
| 450 nA | 80 nA | 110.3 to 169.7 ns | 142.5 uV/e- | 29.3 e- | 1.425 uA | 0.118 V |

A slower preamplifier moves the whole peaking range up, and a faster shaper moves it down, so the two are traded against each other. The shaper fingers at 80 nA raise the OUT baseline, and with it the MRfs gate, from 0.108 V to 0.118 V above VSS at ff, -20 C. The CR constant hardly moves the short end of the range, which is set by the MRfs compression at ff and cold. From 185 to 195 ns it moved 0.9 ns at the short end and 2.1 ns at the long end, so we kept 185 ns in that design. The committed 180 ns comes from the drawn divider (see "Changes from the schematic").

## Threshold calibration

A counting chip's global threshold is calibrated with test pulses, so the script calibrates ITH once per process corner at 27 C. For tt, ss and ff it finds the ITH that puts the threshold of the nominal circuit, without mismatch, at the nominal 570 e-, through the followers' transfer from the device table and the peak-versus-charge curve of the pulse integration. It then holds that ITH at -20 and 85 C and prints the threshold in electrons at every point, so that the drift stays visible. ITH is 86.8 nA at tt, 67.9 nA at ss and 107.0 nA at ff.

The threshold voltage is the difference of two weak-inversion gate-source voltages, n Ut ln(1 + ITH / I), and the followers' current I follows the law, so the threshold rises with temperature at a fixed ITH. At tt it moves from 529 e- at -20 C to 604 e- at 85 C, +0.72 e-/K. Over all nine points it lies between 527 and 605 e-, against 265 to 570 e- with the single ITH of commit 8e965cf.

The threshold sigma is the follower pair and the comparator pair referred to OUT. Each follower's threshold mismatch reaches its source through its own gain, Md1 at its follower current plus the calibrated ITH and Md2 at the follower current, and the sum is referred to OUT through the gain of Md2 and to electrons through the slope of the peak-versus-charge curve at that point's threshold. The mismatch of the mirrors that copy ITH into Md1 is not counted, because their sizes are set in the discriminator step. The design row threshold_floor holds the threshold at every point at least five ENC and three threshold sigma of that point above zero.

At 1 MHz the baseline reference rises by 33 to 55 mV (the architecture, "Baseline reference under rate"). At ss, 85 C the 1000 e- peak of 132.3 mV clears a threshold of 87.5 mV with the lower rise, by 11.8 mV, and misses it with the higher rise, by 10.2 mV. The count_rate row therefore depends on the clipping follower of the discriminator step keeping the rise near its lower end.

## MRfs and the shaper input

Two constraints set MRfs and the shaper input together.

- **Gate headroom.** The MRfs gate sits at the OUT replica less the replica diode's source-gate voltage. A weak-inversion sink under the diode needs four thermal voltages (0.1 V) to stay in saturation. A long MRfs needs a large source-gate voltage at its sub-nanoampere current. At w = 0.42, l = 16 the gate had to sit 0.11 V below VSS at ff, -20 C.
- **Peaking spread.** A short, wide MRfs is in weak inversion and opens as exp(v / n Ut) with the OUT excursion v. A 1000 e- pulse of about 150 mV then cuts its own peak short, most at ff and cold. With constant currents the amplifier poles also moved with temperature, and the spread of the 1000 e- peaking time had to fit a ratio of 2.0 for the window and 1.73 for 10 ns to spare at both ends.

The scans below were made with the design of commit 8e965cf, which had constant currents, N = 12 and a 20 fF load on OUT, on tables characterised for each size. They were not committed.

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

No size with 0.1 V of gate headroom reached the 1.73 ratio with constant currents. We kept MRfs at 0.42 x 2 and the fingers at 0.42 x 6. With the law of IBIAS the committed design's 1000 e- peaking time runs from 107 to 176 ns, a ratio of about 1.65.

## Changes from the schematic

The first transistor-level schematic of the preamplifier and shaper changed the design as listed below. The schematic's own figures are in the note "Preamplifier and shaper schematic".

- **IBIAS.** IBIAS at 27 C is 17.5 nA instead of 20 nA. In the schematic step the bias tree from IBIAS to the loads (a four-finger NMOS output, then sixteen PMOS load units on one diode unit) came out about 13 % above its ratio at 20 nA, and 17.5 nA puts the preamplifier and the shaper at their 320 nA.
- **Loads.** The preamplifier and shaper loads are each sixteen pfet units of 0.42 x 8 um, mirrored from the single unit of the load bias, instead of one 2 x 4 device. The sizing characterises them as one 6.72 x 8 device.
- **Pole-zero network.** Mpz has 10 copies of Mf instead of 12, and Cpz is a 4.5 um square plate instead of 4.6 um. In the transistor-level scan of the schematic step, N from 8 to 12, N = 10 with this Cpz gave the smallest worst-case 4000 e- return over the nine points. The linear estimate still puts Cpz at 11.98 times the effective Cf at tt, 27 C, and the cause of the difference was not isolated.
- **Output pole.** Cout, a 2.3 um square MIM plate on OUT, sets the shaper's output pole. It replaces the 20 fF that the sizing step assumed for the discriminator's load, and the rest of OUT is now 3 fF of wiring and the MRfs n-well.
- **Standing current.** A stack of eight PMOS units in series sources about 6 pA into IN, and Mf carries it with the leakage. Without it the kit's junction leakage of Mf's drain on IN takes about 98 fA of the detector's 100 fA at 85 C, the channel of Mf is left with almost nothing, and a second DC state appears with the preamplifier output at VDD. The sizing takes the Mf resistance, its shot noise, the Mpz current and the shift at the 1 MHz train from the leakage plus this current.
- **CR constant.** The CR constant is 180 ns instead of 185 ns, because that is what the replica current of the drawn divider gives (0.611 nA at 27 C).
- **Branches.** The branch table takes the drawn divider and replica branches, with the load bias at 18.2 nA and the divider unit at 4.6 nA (see "Branch currents").

With these changes the 1000 e- peaking time and the 4000 e- return fall short of their margin goals at ff, -20 C (see "Findings").

## How the estimates are made

The device table (channel/device_data) holds every transistor of the design at its bias arrangement and at 1-2-5 current steps, at each corner and temperature. Each point has:

- gm, gds, gmb and vdsat;
- Cgg and Cgd from a 1 MHz .ac with the overlap included, and the drain junction;
- the channel conductance at zero drain-source voltage for the same gate-source voltage, and the gate-drain and drain-to-source-and-bulk capacitances 10 mV from zero;
- white and flicker drain-current noise.

The kit's charge model swaps drain and source at exactly zero volts, so the capacitances are read 10 mV away. The table also holds the junction capacitance per area and perimeter, the MIM values at the kit's capacitor corners, and the kit's threshold mismatch coefficients. Three ngspice decks, one per process corner, make it in about 4 s. The sizing script looks each device up at its 27 C current times the law at that point's temperature, interpolating in log current between the steps.

The script builds a small-signal network of four nodes: IN, the preamplifier output, the shaper input and OUT. Each amplifier is its transconductance, output conductance and node capacitances. Cf includes the input device's gate-drain capacitance. Mf is a resistance of Ut over the current it carries, the detector leakage plus the standing current, and each copy in Mpz carries the same current. Both currents are taken as constant over temperature. Cfs includes the shaper's gate-drain capacitance and the MRfs drain-to-well capacitance, and the MRfs gate capacitance loads the shaper input and OUT. OUT also carries Cout. The MRfs gate is taken as held by its filter. The MRfs resistance is its measured zero-bias channel conductance. Its large-signal current is the saturated diode curve at the raised gate-source voltage, less the same curve shifted by its slope factor times the drain-source voltage. From the network the script takes:

- **Gain and peaking.** The exact linear response gives the small-pulse gain. A fixed-step RK4 integration of the same four nodes, with MRfs as its large-signal current, gives the 1000 e- figures that the gain and peaking rows judge, and the 4000 e- return.
- **ENC.** Each noise current is taken through its own transimpedance to OUT, integrated from 1 Hz to 1 GHz, and divided by the linear peak per electron. The sources are the input device and its load, the shaper fingers and load, the shot noise of the detector leakage and the standing current, the shot noise of Mf and Mpz at the current they carry, and MRfs. The bias networks are left out, so their gates must be filtered in the schematic.
- **Return.** The return figure is the deviation between 1.5 and 5 us after a 4000 e- pulse, as a share of its peak. The script also gives the last time the pulse lies outside 2 %.
- **Threshold.** ITH is calibrated per process corner at 27 C and held at the other temperatures, as in "Threshold calibration".
- **Supply.** The supply current of each point is the branch table of design.yaml, each branch at the law of IBIAS and both ITH branches at that corner's ITH. Each point is judged on its own against the limit and the margin goal, so a miss is charged to its point.
- **Headroom.** The MRfs gate above VSS, and what is left across the preamplifier input device at the 1 MHz train after the Mf shift and a 1000 e- step, are judged against the design limits of design.yaml.

The plan's CR-RC2 estimate, the charge gain times the peak factor of tau1, tau2 and the CR constant, is printed beside the network figures. At tt, 27 C and 100 e- it gives 168 uV/e- at 240 ns, against 209 uV/e- at 219 ns from the network. The shaper's amplifier pole (122 ns) is close enough to its CR constant (180 ns) that its two closed-loop poles form a complex pair (Q of 0.62 to 0.67) rather than two real time constants. The lcapy model (rinprim/channel/model.py) solves the same network from its own netlist by nodal analysis and agrees with the script to 0.1 %. Note that the response is compressive. A 100 e- pulse peaks at 212 ns and a 1000 e- pulse at 137 ns, so the comparison with lcapy must be made at 100 e-.

## Findings

- **Peaking spread.** The law of IBIAS holds the 1000 e- peaking time to 107 to 176 ns. With Cout in place of the 20 fF load, the short end at ff, -20 C is only 6.7 ns inside the window, short of the 10 ns goal. The spread, a ratio of about 1.65, would still fit 10 ns inside both ends, so the range needs to move up rather than narrow.
- **Baseline return.** The 4000 e- return is 1.584 % at ff, -20 C, a 21 % margin against the 50 % goal, and above 1 % also at tt, -20 C and at ff, 27 and 85 C. The estimate sees N = 10 against a Cpz of 11.98 times the effective Cf, while the transistor-level scan of the schematic step found N = 10 best. The specification row itself is judged on the schematic by the pulse deck.
- **Threshold under rate.** At ss, 85 C a 55 mV rise of the baseline reference at 1 MHz would lift the threshold 10.2 mV above the 1000 e- peak (see "Threshold calibration"). This bears on the count_rate row, which the discriminator step's train deck judges.
- **feedback_cap_doubled.** Doubling the Cf plate gives 87.4 to 124.3 uV/e- at 1000 e-. That is under the gain row at the three ss points only, so the fault is caught only where the clean gain is lowest, as the plan expected.
- **Kit noise in weak inversion.** At the lowest table currents the kit's white drain noise is 0.11 to 0.68 times 2qI rather than shot noise. The script therefore counts the leakage, the standing current, Mf and Mpz as 2qI shot noise from their currents, and MRfs as 4kT times its conductance, instead of reading those devices' noise from the table.
- **MRfs conductance.** The textbook weak-inversion forms do not hold for MRfs. At 1 nA the zero-bias conductance of an l = 16 device is 0.65 times Id/Ut, and 1 + gmb/gm is 0.63 to 0.80 times the kit's weak-inversion slope. The table therefore measures the conductance directly.
- **MRfs gate node.** The gate and its replica hold about 2 fF of their own, and the schematic adds a 5 um square MIM plate as the gate's filter. The replica current of 0.515 to 0.729 nA charges the node, so a precharge buffer must bring it up after power-down within the startup limit.
- **Bias law tolerance.** The benches take the law's nominal value, because the periphery's DAC is calibrated per chip. The crossing study runs IBIAS at 0.9 and 1.1 times the law.
- **Rows not estimated.** Startup, power-down current, area and count rate depend on the precharge, the power-down switches, the layout and the clipping follower of later steps, and the table says so.

<!-- Generated by python3 -m rinprim.channel.sizing --doc doc/sizing.md. Edit channel/design.yaml, not this block. -->

| Row | Figure | Estimate | Worst point | Limit | Margin | Status |
| --- | --- | --- | --- | --- | --- | --- |
| mrfs_gate_headroom (design) | MRfs gate above VSS | 0.1169 V | ff, -20 C | at least 0.1 V | 17 mV | met |
| train_headroom (design) | preamplifier input headroom at the 1 MHz train | 0.4729 V | ff, 85 C | at least 0.1 V | 373 mV | met |
| threshold_floor (design) | threshold less five ENC and three threshold sigma | 213.8 e- | ss, -20 C | at least 0 e- | 214 e- | met |
| peaking_time | pulse.peaking_ns | 106.7 ns | ff, -20 C | 100 to 200 ns | 6.7 ns | met, short of the margin goal |
| gain | pulse.gain_uv_per_e | 132.3 uV/e- | ss, 85 C | at least 100 uV/e- | 32 % | met |
| enc | noise.enc_e | 33.36 e- rms | ss, 85 C | at most 120 e- rms | 72 % | met |
| baseline_return | pulse.return_pct | 1.584 % | ff, -20 C | at most 2 % | 21 % | met, short of the margin goal |
| active_current | power.active_ua | 1.24 uA | ff, 85 C | at most 1.5 uA | 17 % | met |
| startup | power.settle_us | not estimated | | at most 10 us | | set by the precharge one-shot of the discriminator step |
| threshold_sigma (stretch) | offset.threshold_e | 62.21 e- | ss, 85 C | at most 90 e- | 31 % | met |
| powerdown_current (stretch) | power.off_na | not estimated | | at most 5 nA | | set by the power-down switches of the discriminator step |
| area (stretch) | channel.area_um2 | not estimated | | at most 2500 um2 | | set by the layout steps |
| count_rate (stretch) | train.missed | not estimated | | at most 0 pulses | | needs the clipping follower and baseline filter of the discriminator step |
| train_current (stretch) | train.supply_ua | 1.299 uA | ff, 85 C | at most 1.5 uA | 13 % | met |
| leakage_shift (stretch) | pulse.leak_shift_mv | 4.76 mV | ss, -20 C | none mV |  | no limit |
| leakage_gain (stretch) | pulse.leak_gain_pct | -2.768 % | ff, -20 C | none % |  | no limit |

| IBIAS law, PTAT share 1 | -20 C | 27 C | 85 C |
| --- | --- | --- | --- |
| Factor | 0.8434 | 1.0000 | 1.1932 |
| IBIAS | 14.76 nA | 17.50 nA | 20.88 nA |

| Point | Peaking | Gain 1000 e- | Doubled Cf | ENC | Return 4000 e- | Within 2 % | Supply | Supply row | ITH | Threshold | At OUT | Threshold sigma |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, -20 C | 130 ns | 143.9 uV/e- | 105.3 uV/e- | 26.7 e- | 1.09 % | 0.70 us | 0.899 uA | met | 86.8 nA | 529 e- | 93.1 mV | 56.3 e- |
| tt, 27 C | 137 ns | 145.9 uV/e- | 105.0 uV/e- | 29.7 e- | 0.92 % | 0.68 us | 1.033 uA | met | 86.8 nA | 570 e- | 97.2 mV | 56.6 e- |
| tt, 85 C | 146 ns | 149.0 uV/e- | 105.2 uV/e- | 33.1 e- | 0.73 % | 0.67 us | 1.200 uA | met | 86.8 nA | 604 e- | 101.3 mV | 56.1 e- |
| ss, -20 C | 163 ns | 133.1 uV/e- | 90.5 uV/e- | 26.9 e- | 0.81 % | 0.77 us | 0.861 uA | met | 67.9 nA | 527 e- | 82.0 mV | 59.7 e- |
| ss, 27 C | 169 ns | 132.4 uV/e- | 88.7 uV/e- | 29.9 e- | 0.71 % | 0.74 us | 0.996 uA | met | 67.9 nA | 570 e- | 84.9 mV | 61.3 e- |
| ss, 85 C | 176 ns | 132.3 uV/e- | 87.4 uV/e- | 33.4 e- | 0.60 % | 0.72 us | 1.162 uA | met | 67.9 nA | 605 e- | 87.5 mV | 62.2 e- |
| ff, -20 C | 107 ns | 153.3 uV/e- | 120.0 uV/e- | 26.7 e- | 1.58 % | 1.17 us | 0.939 uA | met | 107.0 nA | 538 e- | 104.4 mV | 54.7 e- |
| ff, 27 C | 114 ns | 158.5 uV/e- | 122.1 uV/e- | 29.7 e- | 1.30 % | 1.05 us | 1.074 uA | met | 107.0 nA | 570 e- | 109.3 mV | 53.3 e- |
| ff, 85 C | 122 ns | 164.8 uV/e- | 124.3 uV/e- | 33.2 e- | 1.02 % | 0.92 us | 1.240 uA | met | 107.0 nA | 597 e- | 114.3 mV | 51.3 e- |

| Point | Cf | Cfs | tau1 | tau2 | CR | CR-RC2 peak factor | Network poles | Linear gain | Peak 4000 e- | Linear return | Linear within 2 % |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, -20 C | 3.61 fF | 3.81 fF | 78 ns | 118 ns | 189 ns | 0.3976 | 220 ns pair, Q 0.63, 29 ns | 216.6 uV/e- | 271 mV | 0.73 % | 1.17 us |
| tt, 27 C | 3.61 fF | 3.81 fF | 79 ns | 122 ns | 180 ns | 0.3836 | 220 ns pair, Q 0.64, 29 ns | 209.2 uV/e- | 285 mV | 0.64 % | 1.20 us |
| tt, 85 C | 3.61 fF | 3.83 fF | 79 ns | 125 ns | 173 ns | 0.3714 | 220 ns pair, Q 0.65, 29 ns | 201.7 uV/e- | 302 mV | 0.55 % | 1.20 us |
| ss, -20 C | 4.46 fF | 4.68 fF | 75 ns | 131 ns | 233 ns | 0.4308 | 248 ns pair, Q 0.62, 27 ns | 176.9 uV/e- | 266 mV | 1.18 % | 1.00 us |
| ss, 27 C | 4.46 fF | 4.68 fF | 76 ns | 135 ns | 222 ns | 0.4167 | 249 ns pair, Q 0.63, 27 ns | 171.4 uV/e- | 278 mV | 1.20 % | 0.97 us |
| ss, 85 C | 4.46 fF | 4.70 fF | 76 ns | 139 ns | 214 ns | 0.4041 | 250 ns pair, Q 0.64, 27 ns | 165.7 uV/e- | 290 mV | 1.19 % | 1.28 us |
| ff, -20 C | 2.91 fF | 3.09 fF | 82 ns | 109 ns | 153 ns | 0.3621 | 195 ns pair, Q 0.65, 31 ns | 261.5 uV/e- | 272 mV | 0.42 % | 1.09 us |
| ff, 27 C | 2.91 fF | 3.10 fF | 82 ns | 112 ns | 146 ns | 0.3486 | 194 ns pair, Q 0.66, 31 ns | 251.7 uV/e- | 290 mV | 0.35 % | 1.08 us |
| ff, 85 C | 2.91 fF | 3.12 fF | 82 ns | 115 ns | 140 ns | 0.3370 | 194 ns pair, Q 0.66, 31 ns | 241.6 uV/e- | 312 mV | 0.32 % | 1.07 us |

| At tt, 27 C, 100 e- | Gain | Peaking |
| --- | --- | --- |
| lcapy model of the linear chain | 209.2 uV/e- | 219.3 ns |
| Network of the sizing script | 209.2 uV/e- | 219.3 ns |
| CR-RC2 peak factor of tau1, tau2 and CR | 168.2 uV/e- | 240.4 ns |
| Pulse integration with MRfs | 204.9 uV/e- | 212.1 ns |

- Pole-zero copies: 10 drawn, Cpz over the effective Cf is 11.98 at tt, 27 C (11.25 to 12.68 over the points).
- MRfs replica current: 0.611 nA at 27 C, following the law of IBIAS (0.515 to 0.729 nA).
- ITH calibrated at 27 C for 570 e- and held at every temperature: 86.8 nA at tt, 67.9 nA at ss, 107.0 nA at ff. Threshold 527 to 605 e- (82.0 to 114.3 mV at OUT).
- Threshold drift at tt from -20 to 85 C: +0.72 e-/K at a fixed ITH.
- 1000 e- peak at ss, 85 C: 132.3 mV against a threshold of 87.5 mV at OUT, which leaves +11.8 mV with a 33 mV rise, -10.2 mV with a 55 mV rise of the baseline reference at 1 MHz.
- Nominal threshold 570 e- against five times the worst ENC plus three times the worst threshold sigma: 353 e-.
- Mf at the 1 MHz train of 1000 e-: 160 pA, preamplifier output 76 to 97 mV lower, against 570 mV of headroom below the baseline less a 1000 e- step.
- Supply current: 0.861 to 1.240 uA with both ITH branches counted, and at most 1.299 uA with the DOUT driver at the 1 MHz train.

<!-- End of the generated block. -->
