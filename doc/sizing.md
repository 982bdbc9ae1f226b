# Channel sizing

The design of the preamplifier, shaper and threshold lives in channel/design.yaml. `python3 -m rinprim.channel.sizing` estimates every row of the channel's specification from it at the nine corner points (tt, ss with high R and C, ff with low R and C, each at -20, 27 and 85 C), using device data that `python3 -m rinprim.channel.characterise` measures from the kit. The block at the end of this note is the script's output for the committed design, written by `python3 -m rinprim.channel.sizing --doc doc/sizing.md`, and `make check-sizing` holds it to the script in CI. Every figure quoted in this note comes from that block unless it names a scan or a run of the schematic. The design follows the schematic of commit 55b6916, which was resized for mismatch.

Every binding row that the script can estimate is met at its worst point, but two of them fall short of their margin goals at ff, -20 C. The 1000 e- peaking time lies between 103 and 157 ns, and its short end is 2.9 ns inside the window against the 10 ns goal. The 4000 e- return reaches 1.754 %, a 12 % margin against the 50 % goal. The gain has 22 % margin and ENC 71 %. The supply current is at most 1.207 uA, at ff, 85 C, against the 1.35 uA that we aimed for and the 1.5 uA limit. The four mismatch rows are judged only over the match deck's 40 samples, so the script does not estimate them.

## Design

| Device | Type | w x l (um) | Current at 27 C |
| --- | --- | --- | --- |
| Preamplifier input | nfet | 2 x 1 | 320 nA |
| Preamplifier load | pfet | 16 units of 0.42 x 8 | 320 nA |
| Mf, and 11 copies in Mpz | nfet | 0.42 x 2 | 100 fA leakage plus 6 pA standing current |
| Standing-current stack | pfet | 8 units of 0.42 x 4 in series | 6 pA |
| Shaper input, eight fingers | nfet | 0.42 x 6 each | 40 nA each |
| Shaper load | pfet | 16 units of 0.42 x 8 | 320 nA |
| OUT replica, two fingers | nfet | 0.42 x 6 each | 40 nA each |
| MRfs | pfet | 8 units of 0.42 x 2, drains shared | read at 78 pA per unit, the current of a replica unit |
| MRfs replica | pfet | 28 units of 0.42 x 2 | 2.19 nA, IBIAS/8 |
| MRfs replica sink | nfet | 4 stacks of 2 units of 1 x 4 | 2.19 nA |
| IBIAS reference | nfet | 16 units of 1 x 4 | 17.5 nA |
| Load bias diode | pfet | 3 stacks of 3 units of 0.42 x 8 | 17.1 nA |
| Followers Md1, Md2 | pfet | 2 x 4 | 20 nA, Md1 also ITH (60 to 90 nA) |
| Comparator pair | nfet | 4 x 2 | for its mismatch only |

Each load is characterised as one 6.72 x 8 device. The loads are mirrored from the load bias diode, whose three stacks of three units carry the current of one unit. Cf is a 1.07 um square MIM plate (2.98 fF at tt), Cfs is a 1.0 um square plate (2.65 fF) and Cpz is 4.7 um square (47.0 fF). OUT carries 5.6 fF of wiring, the MRfs n-well and the discriminator's gates. The OUT replica is two shaper fingers at the shaper's finger current.

MRfs has its source and n-well on OUT. Its eight units are drawn in one row, so two units share each drain, and the device table's unit carries half a drain (ad 0.0755 um2, pd 0.78 um). The replica that sets its gate is 28 units of the same size with whole drains. Its sink is mirrored from the IBIAS reference with the W/L of two reference fingers against sixteen, so the replica carries IBIAS/8, 2.19 nA at 27 C. Each MRfs unit therefore stands at the gate-source voltage of a replica unit at 78 pA, and the channel of MRfs as a whole scales with 8/28 of the replica current. Because the mirror fixes the replica current, the CR constant (MRfs resistance times the effective Cfs) is not chosen. It comes out at 323 ns at tt, 27 C, and design.yaml states that value for the unit tests to hold.

Every bias current of the table follows the law of IBIAS below, except ITH. The follower and comparator sizes were chosen only for the threshold-dispersion estimate, and they belong to the discriminator step.

## Bias law

IBIAS is the sum of a constant and a PTAT current from the periphery, and every branch of the channel except the two ITH branches is mirrored or divided from it:

    IBIAS(T) = IBIAS(27 C) x ((1 - s) + s T / 300.15 K)

We chose s = 1, a purely PTAT IBIAS, with IBIAS(27 C) = 17.5 nA. The law table of the generated block gives its factor and IBIAS at -20, 27 and 85 C, as the datasheet will need them.

The reason is the amplifier poles. At a constant current gm/Id falls as 1/T in weak and moderate inversion, so the preamplifier and shaper slow down when hot, which adds to the compression of the 1000 e- pulse by MRfs at ff and cold. With a PTAT current the preamplifier input's gm is 5.80 uS at -20 C and 5.72 uS at 85 C at tt, from the finite-difference deck of `test_preamplifier_gm_against_a_second_simulation` in tests/test_sizing.py. The MRfs replica is mirrored from IBIAS, so it follows the same law, and the separate MRfs bias setting of commit 8e965cf is gone. The script refuses a design that still names it.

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

The supply at 85 C is the price of the law. With the branch table of the sizing step before the law (comparator tail 100 nA, IBIAS reference and load bias 50 nA each) the design of that time drew 1.379 uA at ff, 85 C. We cut those three branches and the preamplifier current, and raised the shaper fingers. The schematic then added the branches that bias the Mf gate and source the standing current, and its resizing for mismatch gave the MRfs replica a sink of its own on the IBIAS reference. The committed branches are:

| Branch | Current at 27 C |
| --- | --- |
| Preamplifier input | 320 nA |
| Shaper input, eight fingers | 320 nA |
| OUT replica, two shaper fingers | 80 nA |
| MRfs replica, IBIAS/8 | 2.19 nA |
| Mf replica | 45 pA |
| Standing current into IN | 6 pA |
| Preamplifier copy for the Mf gate | 2.5 nA |
| Replica sink | 0.635 nA |
| Feedback divider | 0.657 nA |
| Replica divider unit | 4.58 nA |
| Clipping follower | 5 nA |
| Follower Md2 | 20 nA |
| Follower Md1 | 20 nA plus ITH |
| ITH input | ITH |
| Comparator tail | 50 nA |
| IBIAS reference | 17.5 nA |
| PMOS load bias | 17.1 nA |

The replica divider unit is the few-nanoampere current from which the preamplifier copy and the replica sink are divided, and it is counted on its own. The replica sink now feeds only the feedback divider, and the feedback divider sets the Mf replica and the standing current. The MRfs replica is counted at the ratio of its mirror. The other drawn branches take the currents of the schematic's operating point at tt, 27 C (commit 55b6916), where the MRfs replica carries 2.32 nA. Every branch but ITH is scaled by the law at each point, and ITH is counted twice at its corner's calibrated value. The DOUT driver's mean of 50 nA at the 1 MHz train follows the law too, and it is counted in the train current only.

The preamplifier and shaper branches of the table come to 748 nA at 27 C and 892 nA at 85 C. The schematic draws 759 nA from VDD at tt, 27 C, besides IBIAS, and 910 nA at tt and 957 nA at ff, 85 C, where the estimate counts the same currents at every process corner. With those 65 nA added, the worst point would draw 1.27 uA, still under the 1.35 uA goal.

The currents were chosen from scans of the previous design (IBIAS 20 nA, N = 12 and a 20 fF load on OUT) with the PTAT share at 1 and the CR constant at 185 ns, made with `python3 -m study.bias_law.scan`:

| Preamplifier | Shaper finger | 1000 e- peaking | Least gain | Largest ENC | Largest supply | MRfs gate above VSS |
| --- | --- | --- | --- | --- | --- | --- |
| 320 nA | 70 nA | 126.5 to 189.9 ns | 134.7 uV/e- | 31.4 e- | 1.183 uA | 0.108 V |
| 320 nA | 80 nA | 120.9 to 182.0 ns | 136.6 uV/e- | 31.6 e- | 1.248 uA | 0.118 V |
| 380 nA | 70 nA | 120.8 to 183.2 ns | 137.8 uV/e- | 30.2 e- | 1.265 uA | 0.108 V |
| 380 nA | 80 nA | 115.3 to 175.3 ns | 139.8 uV/e- | 30.4 e- | 1.331 uA | 0.118 V |
| 450 nA | 70 nA | 115.7 to 177.7 ns | 140.3 uV/e- | 29.1 e- | 1.358 uA | 0.108 V |
| 450 nA | 80 nA | 110.3 to 169.7 ns | 142.5 uV/e- | 29.3 e- | 1.425 uA | 0.118 V |

A slower preamplifier moves the whole peaking range up, and a faster shaper moves it down, so the two are traded against each other. The shaper fingers at 80 nA raise the OUT baseline, and with it the MRfs gate, from 0.108 V to 0.118 V above VSS at ff, -20 C. The CR constant hardly moves the short end of the range, which is set by the MRfs compression at ff and cold. From 185 to 195 ns it moved 0.9 ns at the short end and 2.1 ns at the long end, so we kept 185 ns in that design. The committed CR constant follows from the replica's mirror (see "Design").

## Threshold calibration

A counting chip's global threshold is calibrated with test pulses, so the script calibrates ITH once per process corner at 27 C. For tt, ss and ff it finds the ITH that puts the threshold of the nominal circuit, without mismatch, at the nominal 570 e-, through the followers' transfer from the device table and the peak-versus-charge curve of the pulse integration. It then holds that ITH at -20 and 85 C and prints the threshold in electrons at every point, so that the drift stays visible. ITH is 74.5 nA at tt, 59.6 nA at ss and 90.2 nA at ff.

The threshold voltage is the difference of two weak-inversion gate-source voltages, n Ut ln(1 + ITH / I), and the followers' current I follows the law, so the threshold rises with temperature at a fixed ITH. At tt it moves from 540 e- at -20 C to 601 e- at 85 C, +0.58 e-/K. Over all nine points it lies between 531 and 604 e-, against 265 to 570 e- with the single ITH of commit 8e965cf.

The threshold sigma is the follower pair and the comparator pair referred to OUT. Each follower's threshold mismatch reaches its source through its own gain, Md1 at its follower current plus the calibrated ITH and Md2 at the follower current, and the sum is referred to OUT through the gain of Md2 and to electrons through the slope of the peak-versus-charge curve at that point's threshold. The mismatch of the mirrors that copy ITH into Md1 is not counted, because their sizes are set in the discriminator step. The design row threshold_floor holds the threshold at every point at least five ENC and three threshold sigma of that point above zero.

At 1 MHz the baseline reference rises by 33 to 55 mV (the architecture, "Baseline reference under rate"). At ss, 85 C the 1000 e- peak of 124.5 mV clears a threshold of 80.8 mV with the lower rise, by 10.6 mV, and misses it with the higher rise, by 11.4 mV. The count_rate row therefore depends on the clipping follower of the discriminator step keeping the rise near its lower end.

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

No size with 0.1 V of gate headroom reached the 1.73 ratio with constant currents. We kept MRfs at 0.42 x 2 and the fingers at 0.42 x 6. With the law of IBIAS the committed design's 1000 e- peaking time runs from 103 to 157 ns, a ratio of about 1.52. Each replica unit now carries 78 pA at 27 C, and the gate stands 0.152 V above VSS at worst (tt, -20 C), 52 mV over the design limit.

## Changes from the schematic

The first transistor-level schematic of the preamplifier and shaper changed the design as listed below. The schematic's own figures are in the note "Preamplifier and shaper schematic".

- **IBIAS.** IBIAS at 27 C became 17.5 nA instead of 20 nA. In the schematic step the bias tree from IBIAS to the loads (a four-finger NMOS output, then sixteen PMOS load units on one diode unit) came out about 13 % above its ratio at 20 nA, and 17.5 nA puts the preamplifier and the shaper at their 320 nA.
- **Loads.** The preamplifier and shaper loads became sixteen pfet units of 0.42 x 8 um each, mirrored from the load bias, instead of one 2 x 4 device. The sizing characterises them as one 6.72 x 8 device.
- **Pole-zero network.** Mpz got 10 copies of Mf instead of 12, and Cpz a 4.5 um square plate instead of 4.6 um. In the transistor-level scan of the schematic step, N from 8 to 12, N = 10 with this Cpz gave the smallest worst-case 4000 e- return over the nine points. The linear estimate put Cpz at 11.98 times the effective Cf at tt, 27 C, and the cause of the difference was not isolated.
- **Output pole.** Cout, a 1.0 um MIM plate on OUT, set the shaper's output pole until the discriminator joined the schematic, whose follower gates on OUT took its place. The estimate counts them with the wiring and the MRfs n-well as 5.6 fF on OUT, the 3 fF of before plus Cout's plate at tt.
- **Standing current.** A stack of eight PMOS units in series sources about 6 pA into IN, and Mf carries it with the leakage. Without it the kit's junction leakage of Mf's drain on IN takes about 98 fA of the detector's 100 fA at 85 C, the channel of Mf is left with almost nothing, and a second DC state appears with the preamplifier output at VDD. The sizing takes the Mf resistance, its shot noise, the Mpz current and the shift at the 1 MHz train from the leakage plus this current.
- **CR constant and branches.** The CR constant became 180 ns, from the replica current of the drawn divider (0.611 nA at 27 C), and the branch table took the drawn divider and replica branches.

## Resizing for mismatch

The schematic of commit 55b6916 was resized for matching, and the design follows it.

- **Bias reference.** The IBIAS diode has 16 fingers of 1 x 4 instead of 4. The load bias output has 15 fingers and the divider output 4, so the divider unit still gets about 4.6 nA.
- **Load bias.** The diode of the loads is three series stacks of three pfet units. They carry the current of one unit with nine units of area, 17.1 nA at tt, 27 C.
- **Shaper input.** The shaper input has eight fingers of 0.42 x 6 at 40 nA each instead of four at 80 nA, with the same sixteen-unit load. The OUT replica is two fingers fed by four load units.
- **MRfs.** MRfs is eight units of 0.42 x 2 with shared drains. Its replica is 28 units of the same size at IBIAS/8, from a sink of four stacks of two reference fingers, so the mirror sets the replica current and the CR constant follows from it. The replica sink of the divider feeds only the feedback divider now.
- **Capacitors.** Cfs and Cout are 1.0 um square plates instead of 1.07 and 2.3 um, Cpz is 4.7 um square instead of 4.5 um, and Mpz has 11 copies instead of 10.

### MRfs capacitance across Cfs

With eight units MRfs holds about half of the effective Cfs, and the way the table read its capacitance no longer held. The kit's charge model is not reciprocal near zero drain-source voltage. A moving source and bulk put about three times as much charge on the drain as a moving drain puts on the source, and it is the first that a moving OUT puts on the shaper input. The capacitance also falls steeply away from zero. At rest MRfs carries the Mpz current, which puts OUT 2.6 to 3.3 mV above the shaper input. For a unit at 78 pA at tt, 27 C the capacitance is 0.46 fF there, 0.23 fF with OUT 20 mV higher and about zero with OUT 130 mV higher. We therefore changed the device table in two ways.

- The drain-to-source-and-bulk capacitance is read with the source and bulk driven and 3 mV across the device. It was read with the drain driven 10 mV away.
- For MRfs the table also holds that capacitance with OUT from 0 to 0.4 V above the drain, and the pulse integration adds it across Cfs at each step.

An .ac run on a copy of the noise deck at tt, 27 C shows what the schematic puts across Cfs at rest. From 0.5 to 2 MHz the shaper's feedback admittance is about 27 nS with 8.0 fF, and with MRfs replaced by a 36.4 MOhm resistor the capacitance is 4.0 fF, so MRfs adds about 4.0 fF. The script now counts 3.59 fF for MRfs and 7.33 fF in all. With the old reading it counted 1.26 fF and 5.00 fF, and its linear gain at 100 e- was 195.0 uV/e- against the noise deck's 151.1 uV/e-. It is now 153.3 uV/e- at 223 ns, against 151.1 uV/e- at 204 ns on the schematic. At the 1000 e- peak MRfs adds almost nothing, and the integration at a fixed capacitance had given 115.5 uV/e- at tt, 27 C against the schematic's 136.0 uV/e-.

### Estimates against the schematic

The schematic's figures are those of its pulse deck at commit 55b6916.

| Point | Peaking, estimate | Peaking, schematic | Gain, estimate | Gain, schematic | Return, estimate | Return, schematic |
| --- | --- | --- | --- | --- | --- | --- |
| tt, -20 C | 117 ns | 135.1 ns | 130.3 uV/e- | 133.5 uV/e- | 1.03 % | 1.43 % |
| tt, 27 C | 128 ns | 139.1 ns | 134.7 uV/e- | 136.0 uV/e- | 0.84 % | 0.65 % |
| tt, 85 C | 141 ns | 146.1 ns | 139.2 uV/e- | 137.5 uV/e- | 0.65 % | 0.47 % |
| ss, -20 C | 136 ns | 155.1 ns | 122.0 uV/e- | 123.9 uV/e- | 0.45 % | 0.28 % |
| ss, 27 C | 145 ns | 156.1 ns | 122.9 uV/e- | 122.8 uV/e- | 0.37 % | 0.33 % |
| ss, 85 C | 157 ns | 161.1 ns | 124.5 uV/e- | 121.7 uV/e- | 0.29 % | 0.75 % |
| ff, -20 C | 103 ns | 120.1 ns | 138.4 uV/e- | 139.2 uV/e- | 1.75 % | 0.70 % |
| ff, 27 C | 114 ns | 125.1 ns | 146.0 uV/e- | 142.6 uV/e- | 1.39 % | 0.32 % |
| ff, 85 C | 128 ns | 132.1 ns | 153.3 uV/e- | 142.5 uV/e- | 1.06 % | 1.72 % |

The gain is within 2.5 % of the schematic at eight points and 7.6 % high at ff, 85 C. The peaking time is 4 to 19 ns short, most at -20 C, and the return differs in both directions. Its worst point is ff, -20 C in the estimate and ff, 85 C on the schematic. The script leaves out two things that we measured on copies of the decks:

- **MRfs gate.** The script takes the gate as held by its filter. In the schematic the gate follows OUT by 6.9 % at the 1000 e- peak at tt, -20 C. With the gate held by 1 nF in a copy of the pulse deck, the peaking time there falls from 135.1 to 130.1 ns, the gain from 133.5 to 127.4 uV/e- and the return rises from 1.43 to 1.74 %. The rest of the peaking shortfall was not isolated.
- **MRfs conductance.** MRfs carries the Mpz current at rest, and its replica runs 6 % above ratio (2.32 nA at tt, 27 C). Together they put the shaper's feedback conductance at about 27 nS against the script's 22.7 nS.

On the schematic the peaking time is 20 ns inside the window, which reaches its margin goal, and the return's 1.72 % is a 14 % margin, short of its goal. tests/test_sizing.py lists both as misses of the estimate with these figures.

## How the estimates are made

The device table (channel/device_data) holds every transistor of the design at its bias arrangement and at 1-2-5 current steps, at each corner and temperature. Each point has:

- gm, gds, gmb and vdsat;
- Cgg and Cgd from a 1 MHz .ac with the overlap included, and the drain junction;
- the channel conductance at zero drain-source voltage for the same gate-source voltage;
- the gate-drain capacitance with the drain driven, and the drain-to-source-and-bulk capacitance with the source and bulk driven, both 3 mV from zero;
- white and flicker drain-current noise.

The kit's charge model swaps drain and source at exactly zero volts, so the capacitances are read 3 mV away, where MRfs sits at rest. For MRfs the table also holds the drain-to-source-and-bulk capacitance with the source and bulk raised 0 to 0.4 V above the drain. The table also holds the junction capacitance per area and perimeter, the MIM values at the kit's capacitor corners, and the kit's threshold mismatch coefficients. Three ngspice decks, one per process corner, make it in about 5 s. The sizing script looks each device up at its 27 C current times the law at that point's temperature, interpolating in log current between the steps.

The script builds a small-signal network of four nodes: IN, the preamplifier output, the shaper input and OUT. Each amplifier is its transconductance, output conductance and node capacitances. Cf includes the input device's gate-drain capacitance. Mf is a resistance of Ut over the current it carries, the detector leakage plus the standing current, and each copy in Mpz carries the same current. Both currents are taken as constant over temperature. MRfs is its eight units, each at the gate-source voltage of one replica unit. Cfs includes the shaper's gate-drain capacitance and the capacitance that MRfs puts across it at rest, and the MRfs gate capacitance loads the shaper input and OUT. OUT also carries the fixed capacitance of design.yaml. The MRfs gate is taken as held by its filter. The MRfs resistance is its measured zero-bias channel conductance. Its large-signal current is the saturated diode curve at the raised gate-source voltage, less the same curve shifted by its slope factor times the drain-source voltage. From the network the script takes:

- **Gain and peaking.** The exact linear response gives the small-pulse gain. A fixed-step RK4 integration of the same four nodes, with MRfs as its large-signal current and its capacitance across Cfs at each step's excursion, gives the 1000 e- figures that the gain and peaking rows judge, and the 4000 e- return.
- **ENC.** Each noise current is taken through its own transimpedance to OUT, integrated from 1 Hz to 1 GHz, and divided by the linear peak per electron. The sources are the input device and its load, the shaper fingers and load, the shot noise of the detector leakage and the standing current, the shot noise of Mf and Mpz at the current they carry, and MRfs. The bias networks are left out, so their gates must be filtered in the schematic.
- **Return.** The return figure is the deviation between 1.5 and 5 us after a 4000 e- pulse, as a share of its peak. The script also gives the last time the pulse lies outside 2 %.
- **Threshold.** ITH is calibrated per process corner at 27 C and held at the other temperatures, as in "Threshold calibration".
- **Supply.** The supply current of each point is the branch table of design.yaml, each branch at the law of IBIAS and both ITH branches at that corner's ITH. Each point is judged on its own against the limit and the margin goal, so a miss is charged to its point.
- **Headroom.** The MRfs gate above VSS, and what is left across the preamplifier input device at the 1 MHz train after the Mf shift and a 1000 e- step, are judged against the design limits of design.yaml.

The plan's CR-RC2 estimate, the charge gain times the peak factor of tau1, tau2 and the CR constant, is printed beside the network figures. At tt, 27 C and 100 e- it gives 145 uV/e- at 238 ns, against 153 uV/e- at 223 ns from the network. The shaper's amplifier pole (65 ns) now lies well below its CR constant (323 ns), and the network's shaping poles are real. The lcapy model (rinprim/channel/model.py) solves the same network from its own netlist by nodal analysis and agrees with the script to 0.1 %. Note that the response is compressive. A 100 e- pulse peaks at 214 ns and a 1000 e- pulse at 128 ns, so the comparison with lcapy must be made at 100 e-. Even at 100 e- the integration gives about 6 % more than the linear network, because the MRfs capacitance falls by about 40 % at its 15 mV peak.

## Findings

- **Peaking spread.** The law of IBIAS holds the 1000 e- peaking time to 103 to 157 ns in the estimate. The short end at ff, -20 C is 2.9 ns inside the window, short of the 10 ns goal, where the schematic's 120.1 ns is 20 ns inside (see "Estimates against the schematic").
- **Baseline return.** The 4000 e- return is 1.754 % at ff, -20 C, a 12 % margin against the 50 % goal, and above 1 % also at tt, -20 C and at ff, 27 and 85 C. The estimate sees N = 11 against a Cpz of 13.04 times the effective Cf at tt, 27 C. The schematic's worst is 1.72 % at ff, 85 C. The specification row itself is judged on the schematic by the pulse deck.
- **Threshold under rate.** At ss, 85 C a 55 mV rise of the baseline reference at 1 MHz would lift the threshold 11.4 mV above the 1000 e- peak (see "Threshold calibration"). This bears on the count_rate row, which the discriminator step's train deck judges.
- **feedback_cap_doubled.** Doubling the Cf plate gives 81.8 to 112.9 uV/e- at 1000 e-. That is under the gain row at the three tt and the three ss points, and over it at ff.
- **Kit noise in weak inversion.** At the lowest table currents the kit's white drain noise is 0.11 to 0.68 times 2qI rather than shot noise. The script therefore counts the leakage, the standing current, Mf and Mpz as 2qI shot noise from their currents, and MRfs as 4kT times its conductance, instead of reading those devices' noise from the table.
- **MRfs conductance.** The textbook weak-inversion forms do not hold for MRfs. At 1 nA the zero-bias conductance of an l = 16 device is 0.65 times Id/Ut, and 1 + gmb/gm is 0.63 to 0.80 times the kit's weak-inversion slope. The table therefore measures the conductance directly.
- **MRfs capacitance.** MRfs puts about half of the effective Cfs across it at rest and almost none at the 1000 e- peak, so the small-pulse and the 1000 e- gain depend on its size in different ways (see "MRfs capacitance across Cfs").
- **MRfs gate node.** At the noise deck's operating point at tt, 27 C the MRfs units and the replica hold about 27 fF of gate, 21 fF of it in the replica, and the schematic adds a 5 um square MIM plate as the gate's filter. The replica current of 1.845 to 2.610 nA charges the node, so a precharge buffer must bring it up after power-down within the startup limit.
- **Bias law tolerance.** The benches take the law's nominal value, because the periphery's DAC is calibrated per chip. The crossing study runs IBIAS at 0.9 and 1.1 times the law.
- **Rows not estimated.** Startup, power-down current, area and count rate depend on the precharge, the power-down switches, the layout and the clipping follower of later steps, and the table says so. The four mismatch rows are judged only over the match deck's 40 samples.

<!-- Generated by python3 -m rinprim.channel.sizing --doc doc/sizing.md. Edit channel/design.yaml, not this block. -->

| Row | Figure | Estimate | Worst point | Limit | Margin | Status |
| --- | --- | --- | --- | --- | --- | --- |
| mrfs_gate_headroom (design) | MRfs gate above VSS | 0.1523 V | tt, -20 C | at least 0.1 V | 52 mV | met |
| train_headroom (design) | preamplifier input headroom at the 1 MHz train | 0.4729 V | ff, 85 C | at least 0.1 V | 373 mV | met |
| threshold_floor (design) | threshold less five ENC and three threshold sigma | 196.2 e- | ss, -20 C | at least 0 e- | 196 e- | met |
| peaking_time | pulse.peaking_ns | 104.9 ns | ff, -20 C | 100 to 200 ns | 4.9 ns | met, short of the margin goal |
| gain | pulse.gain_uv_per_e | 122.2 uV/e- | ss, -20 C | at least 100 uV/e- | 22 % | met |
| enc | noise.enc_e | 34.82 e- rms | ss, 85 C | at most 120 e- rms | 71 % | met |
| baseline_return | pulse.return_pct | 1.755 % | ff, -20 C | at most 2 % | 12 % | met, short of the margin goal |
| active_current | power.active_ua | 1.206 uA | ff, 85 C | at most 1.5 uA | 20 % | met |
| startup | power.settle_us | not estimated | | at most 10 us | | set by the precharge one-shot of the discriminator step |
| peaking_time_mismatch | match.peaking_ns | not estimated | | 100 to 200 ns | | judged only over the match deck's 40 mismatch samples |
| gain_mismatch | match.gain_uv_per_e | not estimated | | at least 100 uV/e- | | judged only over the match deck's 40 mismatch samples |
| baseline_return_mismatch | match.return_pct | not estimated | | at most 2 % | | judged only over the match deck's 40 mismatch samples |
| threshold_sigma (stretch) | offset.threshold_e | 64.5 e- | ss, 27 C | at most 90 e- | 28 % | met |
| powerdown_current (stretch) | power.off_na | not estimated | | at most 5 nA | | set by the power-down switches of the discriminator step |
| area (stretch) | channel.area_um2 | not estimated | | at most 2500 um2 | | set by the layout steps |
| count_rate (stretch) | train.missed | not estimated | | at most 0 pulses | | needs the clipping follower and baseline filter of the discriminator step |
| train_current (stretch) | train.supply_ua | 1.266 uA | ff, 85 C | at most 1.5 uA | 16 % | met |
| leakage_shift (stretch) | pulse.leak_shift_mv | 4.762 mV | ss, -20 C | none mV |  | no limit |
| leakage_gain (stretch) | pulse.leak_gain_pct | -3.046 % | ff, -20 C | none % |  | no limit |
| threshold_peak_spread (stretch) | match.threshold_peak_mv | not estimated | | at most 0.06 sigma/mean | | judged only over the match deck's 40 mismatch samples |

| IBIAS law, PTAT share 1 | -20 C | 27 C | 85 C |
| --- | --- | --- | --- |
| Factor | 0.8434 | 1.0000 | 1.1932 |
| IBIAS | 14.76 nA | 17.50 nA | 20.88 nA |

| Point | Peaking | Gain 1000 e- | Doubled Cf | ENC | Return 4000 e- | Within 2 % | Supply | Supply row | ITH | Threshold | At OUT | Threshold sigma |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, -20 C | 116 ns | 130.3 uV/e- | 97.2 uV/e- | 27.3 e- | 1.03 % | 0.88 us | 0.874 uA | met | 74.5 nA | 540 e- | 85.5 mV | 61.3 e- |
| tt, 27 C | 127 ns | 134.7 uV/e- | 97.5 uV/e- | 30.2 e- | 0.84 % | 0.89 us | 1.009 uA | met | 74.5 nA | 570 e- | 88.7 mV | 59.1 e- |
| tt, 85 C | 141 ns | 139.2 uV/e- | 96.8 uV/e- | 33.5 e- | 0.65 % | 0.89 us | 1.175 uA | met | 74.5 nA | 601 e- | 91.7 mV | 57.0 e- |
| ss, -20 C | 133 ns | 122.2 uV/e- | 85.3 uV/e- | 28.4 e- | 0.45 % | 0.98 us | 0.845 uA | met | 59.9 nA | 531 e- | 76.3 mV | 64.3 e- |
| ss, 27 C | 142 ns | 123.1 uV/e- | 83.9 uV/e- | 31.4 e- | 0.37 % | 0.98 us | 0.980 uA | met | 59.9 nA | 570 e- | 78.8 mV | 64.5 e- |
| ss, 85 C | 154 ns | 124.7 uV/e- | 82.2 uV/e- | 34.8 e- | 0.29 % | 0.99 us | 1.146 uA | met | 59.9 nA | 604 e- | 81.1 mV | 63.8 e- |
| ff, -20 C | 105 ns | 138.4 uV/e- | 109.4 uV/e- | 26.5 e- | 1.76 % | 0.81 us | 0.905 uA | met | 89.9 nA | 543 e- | 94.4 mV | 58.5 e- |
| ff, 27 C | 116 ns | 145.9 uV/e- | 111.8 uV/e- | 29.3 e- | 1.39 % | 0.82 us | 1.040 uA | met | 89.9 nA | 570 e- | 98.6 mV | 54.8 e- |
| ff, 85 C | 130 ns | 153.1 uV/e- | 112.5 uV/e- | 32.5 e- | 1.06 % | 0.82 us | 1.206 uA | met | 89.9 nA | 603 e- | 102.8 mV | 51.9 e- |

| Point | Cf | Cfs | tau1 | tau2 | CR | CR-RC2 peak factor | Network poles | Linear gain | Peak 4000 e- | Linear return | Linear within 2 % |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, -20 C | 3.61 fF | 6.76 fF | 84 ns | 65 ns | 315 ns | 0.5632 | 277 ns, 130 ns, 28 ns | 166.4 uV/e- | 226 mV | 1.49 % | 1.43 us |
| tt, 27 C | 3.61 fF | 7.33 fF | 85 ns | 65 ns | 323 ns | 0.5668 | 286 ns, 129 ns, 29 ns | 153.3 uV/e- | 243 mV | 1.76 % | 1.46 us |
| tt, 85 C | 3.61 fF | 7.94 fF | 85 ns | 66 ns | 333 ns | 0.5719 | 299 ns, 128 ns, 29 ns | 141.1 uV/e- | 265 mV | 2.12 % | 1.52 us |
| ss, -20 C | 4.46 fF | 7.37 fF | 81 ns | 68 ns | 343 ns | 0.5817 | 310 ns, 129 ns, 27 ns | 147.5 uV/e- | 228 mV | 2.64 % | 1.58 us |
| ss, 27 C | 4.46 fF | 7.92 fF | 81 ns | 69 ns | 350 ns | 0.5836 | 317 ns, 130 ns, 27 ns | 136.8 uV/e- | 239 mV | 2.91 % | 1.61 us |
| ss, 85 C | 4.46 fF | 8.55 fF | 82 ns | 70 ns | 360 ns | 0.5874 | 328 ns, 130 ns, 27 ns | 126.6 uV/e- | 255 mV | 3.34 % | 1.66 us |
| ff, -20 C | 2.91 fF | 6.25 fF | 88 ns | 62 ns | 291 ns | 0.5456 | 250 ns, 130 ns, 30 ns | 184.8 uV/e- | 227 mV | 0.66 % | 1.31 us |
| ff, 27 C | 2.91 fF | 6.81 fF | 88 ns | 62 ns | 300 ns | 0.5508 | 261 ns, 128 ns, 30 ns | 169.3 uV/e- | 248 mV | 0.90 % | 1.35 us |
| ff, 85 C | 2.91 fF | 7.42 fF | 89 ns | 62 ns | 310 ns | 0.5569 | 274 ns, 126 ns, 30 ns | 155.0 uV/e- | 275 mV | 1.22 % | 1.40 us |

| At tt, 27 C, 100 e- | Gain | Peaking |
| --- | --- | --- |
| lcapy model of the linear chain | 153.3 uV/e- | 223.1 ns |
| Network of the sizing script | 153.3 uV/e- | 223.1 ns |
| CR-RC2 peak factor of tau1, tau2 and CR | 144.7 uV/e- | 238.2 ns |
| Pulse integration with MRfs | 162.8 uV/e- | 213.7 ns |

- Pole-zero copies: 11 drawn, Cpz over the effective Cf is 13.04 at tt, 27 C (12.22 to 13.82 over the points).
- MRfs replica current: 2.188 nA at 27 C, 0.125 of IBIAS, following its law (1.845 to 2.610 nA). Each of the 8 MRfs units is read at the current of one of the 28 replica units, 78.1 pA at tt, 27 C.
- MRfs adds 3.59 fF across Cfs at rest at tt, 27 C (2.87 to 4.26 fF over the points), and 0.00 fF with OUT 135 mV above the shaper input at its 1000 e- peak.
- ITH calibrated at 27 C for 570 e- and held at every temperature: 74.5 nA at tt, 59.9 nA at ss, 89.9 nA at ff. Threshold 531 to 604 e- (76.3 to 102.8 mV at OUT).
- Threshold drift at tt from -20 to 85 C: +0.58 e-/K at a fixed ITH.
- 1000 e- peak at ss, 85 C: 124.7 mV against a threshold of 81.1 mV at OUT, which leaves +10.7 mV with a 33 mV rise, -11.3 mV with a 55 mV rise of the baseline reference at 1 MHz.
- Nominal threshold 570 e- against five times the worst ENC plus three times the worst threshold sigma: 368 e-.
- Mf at the 1 MHz train of 1000 e-: 160 pA, preamplifier output 76 to 97 mV lower, against 570 mV of headroom below the baseline less a 1000 e- step.
- Supply current: 0.845 to 1.206 uA with both ITH branches counted, and at most 1.266 uA with the DOUT driver at the 1 MHz train.

<!-- End of the generated block. -->
