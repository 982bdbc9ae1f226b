# Thick-oxide devices, pairs, mirrors, resistors, capacitors, guard rings and the strap router

## Device drawing

A device is drawn as vertical fingers of sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5 across one horizontal diffusion. Source and drain alternate along the diffusion, starting with a source. Each of them is a column of licon cuts under a li1 strip and a met1 strap, 0.29 um wide with one cut column, or 0.64 um wide with two and a strap of 0.52 um (see below). The sources are strapped to a met1 bus below the diffusion and the drains to a met1 bus above it. A poly bar above the diffusion joins the gates, with one contact over each finger, and li1 along the bar carries the gate to a met1 pad above the first source column. Every port is labelled on met1 in the top cell.

With dummies, one more finger and column is drawn at each end. Its gate and outer column are tied through li1 below the diffusion to the column next to it, so the dummy carries no current and netgen drops it as a shorted device. The end fingers then see the same diffusion on both sides as the inner ones.

An nfet sits in a closed p+ substrate ring and a pfet in a closed n-well ring (n+ tap inside the well that also holds the device). The ring is contacted along its whole length up to a closed met1 ring, which carries the body port. The ring is placed as close as the rules allow to the diffusion, the poly contacts and the li1 and met1 inside it, so every cell is clean in DRC on its own.

| Port | Function |
| --- | --- |
| D | Drain bus |
| G | Gate pad |
| S | Source bus |
| VSS | Body and p+ ring (nfet) |
| VDD | Body and n-well ring (pfet) |

The netlist gives each kit device once, in finger form: w is the width of one finger, nf = 1, and m and mult are both the number of fingers (XM1 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 mult=5 m=5). This is the form that Magic extracts, and LVS matches it after merging the parallel fingers. The section on the kit reference below gives the reasons for the finger form, and study/finger_mismatch shows that mult is needed for the kit to give m copies the mismatch of m separate fingers.

## Contacts and Magic's resistance extraction

Magic places each device terminal on the gate edge and reaches the cuts of the column through the diffusion, each cut adding 185 ohm (n+) or 585 ohm (p+) in the kit's extraction rules. The source resistance degenerates the device. At Vgs = 1.0 V a single nfet finger of l = 0.5 um loses about 1 % of its drain current at ff even with cuts at their smallest pitch (1.09 % at w = 2 um, 1.20 % at w = 10 um). Four rules of the drawing follow from this. The resistances quoted below were taken from single cells extracted with the commands that signoff runs (extresist on the flat cell, no reduction).

- **Odd cut counts.** With four or more cuts, an even count leaves no cut at the middle of the edge, and Magic then extracts about 90 ohm whatever the width. A 5 um finger gave 90 ohm with fourteen cuts and 20 ohm with thirteen. The count of every column is therefore rounded down to an odd number. Two cuts are kept, because they extract lower than the single middle cut (131 ohm against 218 ohm for a 0.7 um finger), so fingers from 0.63 um to 0.965 um no longer lose their second cut.
- **A cut column beside each gate.** A column between two fingers carries the current of both. In a multi-finger device with a short gate this doubles the degeneration of the inner fingers, and the twelve-finger nfet of w = 0.42 um and l = 0.5 um missed device_current at ff with 2.22 %. Its extracted netlist shows why. With every finger drawing the same current through the netlist's resistor network, each source sat on average 395 ohm above its bus, against 234 ohm for a lone finger. Every source and drain column of a device with two or more fingers and a gate shorter than 1 um therefore holds two cut columns, each 0.06 um from its own gate, so each finger has its own cuts. The same finger then sits 238 ohm above its bus and the device gives 1.36 %. Drain columns get the rule too, because a source and a drain can be exchanged in use.
- **Cut columns apart.** Magic reads an array of cuts at exactly the licon.2 spacing in both directions as one contact with a single node, and extracts it higher than separate columns. A trial drawing with two cut columns on a single 10 um finger gave 13.8 ohm with the columns at licon.2 and 8.0 ohm with them 10 nm further apart. The two cut columns are therefore placed 0.18 um apart, which makes the column 0.64 um wide.
- **Wide straps.** The met1 strap of a column carries both fingers to its bus along the whole finger width, and its drop grows with the square of the width. Over two cut columns the strap is as wide as the li1 under them (0.52 um against 0.23 um), which took the twelve-finger nfet of w = 5 um from 1.49 % to 1.36 % and that of w = 10 um from 1.97 % to 1.64 % (signoff runs on commits 1fc83e5 and 8b56487).

The second cut column widens every multi-finger device under 1 um by 0.35 um per column. Three cells of the earlier sweep grew that way, and three cells added to the sweep show the cases it repairs.

| Cell | Area before (um2) | Area now (um2) | device_current at ff before (%) | now (%) |
| --- | --- | --- | --- | --- |
| rin_nfet_w1_l0p5_nf8_dummies | 33.15 | 46.06 | 1.48 | 0.91 |
| rin_pfet_w2_l0p5_nf2_dummies | 24.29 | 32.42 | 0.59 | 0.38 |
| rin_pfet_w4_l0p5_nf6 | 45.25 | 61.53 | 0.90 | 0.51 |
| rin_nfet_w0p42_l0p5_nf12_dummies | 36.19 | 50.76 | 2.22 | 1.36 |
| rin_nfet_w0p42_l0p5_nf5 | 16.46 | 22.28 | 2.19 | 1.33 |
| rin_nfet_w0p5_l0p5_nf4_dummies | 19.19 | 26.18 | 1.99 | 1.25 |

The "before" figures come from `signoff run signoff/primitives.toml` on commit 0288efa with the three new cells added to its sweep, and the "now" figures from the run named under Device results.

We chose the bounds of the rule from the scan in study/contact_strips, 107 devices outside the sweep. On commit 0288efa, 32 of them missed the limit at ff, all at l = 0.5 um or 0.6 um and up to 3.93 %, and even single fingers of 0.965 um missed because their second cut had been dropped. From l = 0.995 um up, one cut column kept every cell under 1.4 %. With the rules above, one cell of the scan still misses: the twelve-finger nfet of w = 20 um and l = 0.5 um gives 2.58 % at ff (3.83 % before), because of its strap. A device that wide should be drawn with more and narrower fingers. Below 20 um the worst cell is 1.64 % (nfet, w = 0.6 um, l = 0.5 um, twelve fingers, at ff). Each of its two cut columns holds a single cut, which is the case for every width from 0.42 um to 0.625 um.

## Finger form of the kit reference

The kit computes its corner shift of the threshold from an instance's w, which is the total width of a multi-finger instance, while Magic extracts one device per finger. One instance with nf = 8 carries 9.6 % more current than its own eight fingers at ss and 5.6 % less at ff (study/nf_form). The devices deck therefore writes its kit reference as nf single fingers, so that the figure holds the layout alone. The cell netlists use the same finger form, and the channel netlist must too, because a schematic written with nf would disagree with its extraction by this much. The nf form has a second fault in ngspice. The kit chooses its model bin from w / nf, and for w = 2.1 um with nf = 5 the quotient rounds below the 0.42 um edge of the smallest bin, so the run stops with 'could not find a valid modelname'. The finger form never divides.

## Device results

devices.id_error_pct is the absolute difference in % between the drain current of the extracted cell (parasitics "rc") and the kit reference, at Vgs = 1.0 V and Vds = 1.65 V (magnitudes for the pfet), with the body at the source. The limit is 2 %. The figures below come from `signoff run signoff/primitives.toml` at commit 8b56487, run by .ci/run on a clean clone held to two cores.

| Cell | tt | ss | ff |
| --- | --- | --- | --- |
| rin_nfet_w0p42_l0p5_nf1 | 1.02 | 0.72 | 1.33 |
| rin_nfet_w2_l0p5_nf1 | 0.87 | 0.64 | 1.09 |
| rin_nfet_w10_l0p5_nf1 | 1.00 | 0.77 | 1.20 |
| rin_nfet_w1_l0p5_nf8_dummies | 0.70 | 0.49 | 0.91 |
| rin_nfet_w2_l1_nf4_dummies | 0.42 | 0.33 | 0.51 |
| rin_nfet_w4_l2_nf5 | 0.23 | 0.20 | 0.27 |
| rin_nfet_w5_l4_nf2 | 0.08 | 0.07 | 0.09 |
| rin_nfet_w0p42_l4_nf3_dummies | 0.10 | 0.07 | 0.13 |
| rin_pfet_w0p42_l0p5_nf1 | 0.69 | 0.34 | 1.11 |
| rin_pfet_w2_l0p5_nf2_dummies | 0.25 | 0.14 | 0.38 |
| rin_pfet_w4_l0p5_nf6 | 0.31 | 0.16 | 0.51 |
| rin_pfet_w10_l1_nf1 | 0.04 | 0.02 | 0.08 |
| rin_pfet_w2_l2_nf3_dummies | 0.05 | 0.02 | 0.09 |
| rin_pfet_w1_l4_nf8_dummies | 0.03 | 0.02 | 0.04 |
| rin_nfet_w0p42_l0p5_nf12_dummies | 1.04 | 0.74 | 1.36 |
| rin_nfet_w0p42_l0p5_nf5 | 1.02 | 0.72 | 1.33 |
| rin_nfet_w0p5_l0p5_nf4_dummies | 0.96 | 0.67 | 1.25 |
| rin_nfet_w5_l0p5_nf12_dummies | 1.13 | 0.88 | 1.36 |
| rin_nfet_w0p8_l1_nf12_dummies | 0.51 | 0.38 | 0.65 |
| rin_pfet_w0p8_l0p5_nf6_dummies | 0.52 | 0.29 | 0.77 |

The worst case is now the twelve-finger nfet of w = 5 um and l = 0.5 um at ff, with 1.36 % and a margin of 0.64 %. The narrow twelve-finger nfet follows with 1.36 % (1.355 % against 1.360 %). Short nfets at ff remain the worst, because their current is highest. The last six cells were added with the repair above: the three narrow cells that missed, a wide twelve-finger nfet, and one cell on each side of the 1 um bound with two cuts per cut column. Every cell of the same run passed drc in Magic and KLayout, lvs, pex, lef and original, and `make check-rings` found every ring closed and tied.

## Matched pairs and mirrors

A pair or mirror is drawn as rows of fingers on one diffusion, with a dummy finger at each end of every row. Every conducting finger has the common source S on one side and its own device's drain on the other, so source and drain columns alternate along the row and a drain column is only ever shared by two fingers of one device. A row whose order would need a drain column between two devices is refused. Each finger has its own poly contact above the diffusion, because fingers of different devices alternate and no poly bar can join them. The source columns are strapped down to a source bus below the row, 1 um wide on met1 and again on met2 with vias along it, because a mirror of large ratio carries milliamperes along it at the deck's bias. The drain columns and the gate contacts rise on met1 to one met2 bus per net above the gate contacts, each through one via on a 0.32 um landing pad. A row is drawn with one cut rule for all its columns (design review D5), so under l = 1 um every column between two conducting gates holds a cut column beside each gate, whichever devices the gates belong to.

- **Interdigitated pair.** One row of ABBA, repeated once for every two fingers per device. Each ABBA group has both centroids at its middle.
- **Common-centroid pair.** Two rows, the first starting ABBA and the second the same row with A and B exchanged (BAAB), each row holding half the fingers of each device. Every slot then holds one finger of each device over the two rows, and each device has the same number of fingers in each row, so both centroids fall on the middle of the cell in x and in y. The second row is drawn mirrored above the first, and the two sets of met2 buses meet between the rows. The second row's buses are in the first row's order with A and B exchanged, so both drains have the same neighbours. A met1 joiner beyond the row ends ties each net's two buses, DA and GA on the left and DB and GB on the right. The two source buses are tied on both sides.
- **Mirror.** One row holding the diode-connected reference (REF, its drain and every gate) and its outputs. The row reads the same from both ends, so every device's centroid sits at the middle of the row. Within each half, every device's units are spread evenly, so a reference of several units sees the same mean source drop as its outputs.

A mirror is given in one of two forms. With `ratios`, each output has that whole multiple of the reference's fingers, and `reference` may give the reference's fingers. With `outputs`, each output gives its own finger count and `reference` must give the reference's, so an output may have fewer fingers than the reference. A branch of the bias tree at 10 to 4 to 1, for example, is drawn as 20, 8 and 2 fingers.

```yaml
- cell: rin_nfet_mirror_w2_l2_ref20_f8_2
  device: nfet
  w: 2
  l: 2
  reference: 20       # fingers of the diode-connected reference
  outputs: [8, 2]     # fingers of each output
- cell: rin_pfet_mirror_w3_l0p8_r1_1
  device: pfet
  w: 3
  l: 0.8
  ratios: [1, 1]      # the reference is chosen, 4 fingers here
```

The row follows one rule. Fingers pair up around drain columns, so a row is a run of two-finger units with, where needed, one finger of a single device at each end. Such a row is symmetric only when at most one device has an odd number of units. A device of one finger therefore never fits, and a device of an odd count fits only at the ends. The generator tries the rows with no end fingers first, then each device at the ends.

A mirror given as ratios without a reference takes the smallest reference that draws the ratios by this rule. A reference of one finger never draws, and two draws every ratio set of the sweep that was drawn before the reference was chosen. For ratios 1 and 1, two fingers each leave three devices of one unit, and moving one of them to the ends still leaves two odd devices. Three fingers leave the reference with an odd count that only the ends can take, and the two outputs still have three fingers each. Four fingers give every device two units, so four is taken. Ratios 1, 1 and 2 take four for the same reason, because the fourth device is even at every size. Four fingers draw any set of ratios.

A set that has no symmetric row, given as fingers or as a reference with ratios, is refused with a message that names the smallest set of the same ratios that has one. A reference of 10 fingers with outputs of 4 and 1, for example, is refused, and the message names 20, 8 and 2.

| Reference fingers, outputs | Row (A reference, B, C, D outputs) |
| --- | --- |
| 2, 2 | ABBA |
| 2, 4 | BBAABB |
| 2, 8 | BBBBAABBBB |
| 2, 2 and 4 | ACCBBCCA |
| 4, 4 and 4 | AABBCCCCBBAA |
| 4, 4 and 12 | CCAABBCCCCCCCCBBAACC |
| 4, 4, 4 and 8 | DDAABBCCDDDDCCBBAADD |
| 8, 32 | BBBBAABBBBBBBBAABBBBBBBBAABBBBBBBBAABBBB |
| 10, 4 | AABBAAAAAABBAA |
| 20, 8 and 2 | AABBAAAAAABBAACCAABBAAAAAABBAA |

| Port | Pair | Mirror |
| --- | --- | --- |
| DA, DB | Drains (met2) | |
| GA, GB | Gates (met2) | |
| REF | | Reference drain and every gate (met2) |
| OUT1, OUT2, ... | | Output drains (met2) |
| S | Common source (met1) | Common source (met1) |
| VSS or VDD | Body and ring (met1) | Body and ring (met1) |

A single ABBA row ends in drain columns of A on both sides, and its dummies are tied to them, so DA carries the outer columns and one drain column more than DB. The interdigitated pair therefore matches its currents but not its drain capacitance (design review P6). The common-centroid pair ends one row in DA and the other in DB, and balances both. Where drain capacitance must match, as at the comparator's input, the common-centroid pair is the one to use.

The netlist gives each device once with its total fingers, in the finger form of the devices (XMA DA GA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 mult=4 m=4). The mirror's reference is written XMREF REF REF S VSS, and its outputs XMOUT1, XMOUT2 and so on.

### Results

pairs.imbalance_pct is the absolute difference of the two halves' drain currents over their mean, both at Vgs = 1.0 V and Vds = 1.65 V (magnitudes for the pfet), and its limit is 0.5 %. mirrors.ratio_error_pct is the absolute error of each output current against the reference current times the output's fingers over the reference's, with the reference's gate and drain held at Vgs = 1.0 V and each output at the same voltage, and its limit is 1 %. Both are taken on the extracted cells (parasitics "rc"). The figures below come from `signoff run signoff/primitives.toml` at commit 06315e9, run by .ci/run on a clean clone held to two cores. The same run passed drc in Magic and KLayout, lvs, pex, lef and original for every cell, and caught both planted faults. The 37 cells that were swept before commit 06315e9 gave the same figures at commit fb0e212.

| Pair | tt (%) | ss (%) | ff (%) |
| --- | --- | --- | --- |
| rin_nfet_pair_id_w2_l0p5_f2 | 0.0090 | 0.0058 | 0.0128 |
| rin_nfet_pair_id_w1_l1_f8 | 0.0003 | 0.0002 | 0.0004 |
| rin_pfet_pair_id_w2_l0p5_f4 | 0.0023 | 0.0013 | 0.0039 |
| rin_nfet_pair_cc_w2_l0p5_f4 | 0.0007 | 0.0005 | 0.0010 |
| rin_nfet_pair_cc_w1_l1_f2 | under 0.0001 | under 0.0001 | under 0.0001 |
| rin_pfet_pair_cc_w1_l1_f8 | under 0.0001 | under 0.0001 | under 0.0001 |
| rin_pfet_pair_cc_w2_l0p5_f6 | under 0.0001 | under 0.0001 | under 0.0001 |
| rin_nfet_pair_id_w0p42_l0p5_f6 | 0.0038 | 0.0024 | 0.0057 |

| Mirror output | tt (%) | ss (%) | ff (%) |
| --- | --- | --- | --- |
| rin_nfet_mirror_w2_l1_r1, OUT1 | 0.0005 | 0.0005 | 0.0002 |
| rin_pfet_mirror_w2_l1_r2, OUT1 | 0.0365 | 0.0173 | 0.0674 |
| rin_nfet_mirror_w1_l2_r4, OUT1 | 0.0218 | 0.0174 | 0.0265 |
| rin_pfet_mirror_w1_l2_r1_2, OUT1 | 0.0021 | 0.0047 | 0.0008 |
| rin_pfet_mirror_w1_l2_r1_2, OUT2 | 0.0024 | 0.0049 | 0.0012 |
| rin_nfet_mirror_w2_l0p5_r1_2, OUT1 | 0.0152 | 0.0117 | 0.0172 |
| rin_nfet_mirror_w2_l0p5_r1_2, OUT2 | 0.0018 | 0.0023 | under 0.0001 |
| rin_pfet_mirror_w2_l0p5_r4, OUT1 | 0.0374 | 0.0201 | 0.0585 |
| rin_pfet_mirror_w2_l4_r1_2, OUT1 | 0.0050 | 0.0112 | 0.0020 |
| rin_pfet_mirror_w2_l4_r1_2, OUT2 | 0.0053 | 0.0113 | 0.0024 |
| rin_nfet_mirror_w2_l0p5_r32, OUT1 | 0.5045 | 0.3544 | 0.6529 |
| rin_pfet_mirror_w1_l1_ref4_r1_3, OUT1 | 0.0009 | 0.0005 | 0.0015 |
| rin_pfet_mirror_w1_l1_ref4_r1_3, OUT2 | 0.0192 | 0.0103 | 0.0313 |
| rin_nfet_mirror_w2_l2_ref20_f8_2, OUT1 | 0.0095 | 0.0080 | 0.0110 |
| rin_nfet_mirror_w2_l2_ref20_f8_2, OUT2 | 0.1089 | 0.0913 | 0.1272 |
| rin_pfet_mirror_w2_l1_ref10_f4, OUT1 | 0.0154 | 0.0073 | 0.0284 |
| rin_pfet_mirror_w3_l0p8_r1_1, OUT1 | 0.0187 | 0.0085 | 0.0358 |
| rin_pfet_mirror_w3_l0p8_r1_1, OUT2 | 0.0159 | 0.0072 | 0.0304 |
| rin_nfet_mirror_w2p5_l1_r1_1_2, OUT1 | 0.0152 | 0.0121 | 0.0183 |
| rin_nfet_mirror_w2p5_l1_r1_1_2, OUT2 | 0.0353 | 0.0282 | 0.0426 |
| rin_nfet_mirror_w2p5_l1_r1_1_2, OUT3 | 0.0854 | 0.0682 | 0.1028 |

Both rows hold, 0.013 % against 0.5 % and 0.65 % against 1 % at worst. The worst mirror is the largest of the sweep, ratio 32 with 2 um nfet fingers at l = 0.5 um (132 um of finger width, about 2.5 mA at ff), and the scan in study/mirror_ratio shows where larger mirrors stop holding the row. The other mirrors stay under 0.13 %. Of the four mirrors added with the finger form, the largest error is that of the smallest output, two fingers beside a reference of twenty (0.13 % at ff), and the two ratio sets that were refused before took a reference of four fingers and stay under 0.11 %. Magic's extraction is deterministic, so these figures hold only the drawing's systematic error, which comes from its parasitic resistances between the labels and the fingers. Random mismatch is not part of either row (design review P3). The decks themselves are tested on the schematics in tests/test_decks.py, where a half of three fingers against four reads 28.57 %, an output of seven fingers where the ratio asks for eight reads 12.5 %, and an output of three fingers drawn as four beside a reference of ten reads 25 %, the values worked out from the finger counts.

## Centroid check

`make check-centroid` reads the GDS of every swept pair and mirror and nothing of the generator. KLayout's netlist extraction finds each gate as poly over diffusion and ties it to its gate net and its two source and drain nets through licon, li1, mcon and the metals up to met5, with the labels naming the nets. Fingers of one polarity with the same gate net and the same two source and drain nets form a device. Two kinds of finger are dummies and are left out: a finger whose two sides are one net, and an off finger whose gate carries a ground label (nfet) or a supply label (pfet), with the name lists of the ring check.

Matched groups are found in two ways.

- **Mirror.** Two or more devices of one polarity with one gate net that share a source or drain net. Every device of a mirror must have the same finger size as the diode-connected reference, or the check fails it.
- **Pair.** Two devices of one polarity and one finger size, each with a gate of its own, that share a source or drain net. A device of another finger size on that net, such as a tail of another size, is left out. Three or more devices of one finger size on the net are ambiguous, and the check fails the cell and asks for the matched devices to be named.

`--match DA,DB` names a group by the labels of its devices' drains instead, and then replaces the inferred groups. Each name must pick exactly one device. Each device is named by the label of its other net (DA and DB, or REF, OUT1 and OUT2), and a label that sits on two unconnected source and drain nets, or on two unconnected gate nets, of the judged devices fails the cell. The area-weighted centroids of the gates of every two devices of a group must lie within 5 nm of each other in x and in y. The check also fails a cell with no matched group, a gate under both implants or neither, a gate that KLayout cannot extract as a transistor, and a file that cannot be read.

For every swept pair and mirror the check reports both offsets as 0.0 nm (`make check-centroid` in .ci/run at commit 06315e9, 8 pairs and 13 mirrors). For the common-centroid nfet pair of four fingers per device (w = 2 um, l = 0.5 um), both devices sit at (3.74, 4.44) um, which a test holds against the value worked out from the drawn finger pitch and bus spacing. The fault pair_off_centroid puts a dummy before the last finger of the second row, which moves that finger one pitch outwards, and the check then reports each common-centroid pair as off centroid. In the fault run of `signoff run signoff/primitives.toml` at commits a1ca928, d2308b7 and fb0e212 the four pairs were 285, 645, 161.2 and 190 nm apart in x, which is the finger pitch (1.14 um at l = 0.5 um, 1.29 um at l = 1 um) over the fingers of one device (4, 2, 8 and 6).

Two limits remain. A tail of the pair's own finger size makes the group ambiguous, so the channel's comparator pair must be named with `--match` (design review P1). Two devices of one size in series, with different gates, share their middle net and are taken for a pair, which a named group avoids as well.

## Ring check

`make check-rings` reads only the GDS of every swept cell. It merges the tap layer, and every diffusion must lie in the hole of a tap polygon with exactly one hole. The ring's polarity comes from its implant and well, and the ring must reach met1 through licon, li1 and mcon, where a label of its polarity (VSS, VGND, VNB, VSUB or GND for p+, VDD, VPWR, VPB or VCC for an n-well ring) must sit. The fault guard_ring_gap cuts a 0.3 um gap into the right side of every ring, and the check then reports "open ring" for each cell.

## Resistor transistors

A resistor transistor is a sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5 with its gate, bulk and both ends as ports. The kit's thick-oxide models are binned up to l = 20.2 um, so a resistor of up to 20 um is one device, and a longer one is drawn as the fewest equal units of at most 20 um in series on one diffusion (60 um is three units of 20 um). A length that does not split into units on the 5 nm grid is refused, and the message names the unit count. The units share the diffusion, and each inner column is contacted to li1 alone, so it is a node of the stack and nothing else. The two end columns are strapped on met1 to a 0.4 um pad below the diffusion, A on the left and B on the right. A poly bar above the diffusion joins the gates, with a contact over each unit, and li1 along the bar carries the gate to a met1 pad above end A. The netlist lists each unit, so LVS matches the stack device by device.

| Port | Function |
| --- | --- |
| A | End A, the left end column |
| G | Gate of every unit |
| B | End B, the right end column |
| VSS | Bulk and p+ ring (nfet) |
| BULK | Bulk and n-well ring (pfet) |

The n-well ring of a pfet resistor carries its own BULK port, because a resistor such as MRfs has its well on a signal (OUT), and `make check-rings` accepts BULK as the label of an n-well ring. The nfet's bulk is the substrate, so it stays VSS.

resistors.r_error_pct is the absolute difference in % between the channel resistance of the extracted cell (parasitics "rc") and its own schematic, at 10 mV across the ends and the gate bias that the parameter set names (vgs, a magnitude for the pfet), with end B and the bulk on the source rail. The limit is 2 %. The channel resistance is megaohms to gigaohms, so the 0.66 kohm that Magic extracts from each end's label to the device hardly counts.

| Cell | vgs (V) | tt | ss | ff |
| --- | --- | --- | --- | --- |
| rin_rnfet_w0p42_l8 | 1.0 | 0.049 | 0.037 | 0.063 |
| rin_rnfet_w0p42_l20 | 0.7 | 0.0025 | 0.0033 | 0.0024 |
| rin_rnfet_w1_l45 | 1.2 | 0.020 | 0.018 | 0.022 |
| rin_rpfet_w0p42_l2 | 0.8 | 0.0071 | 0.0040 | 0.014 |
| rin_rpfet_w0p42_l20 | 1.0 | 0.0089 | 0.0064 | 0.012 |
| rin_rpfet_w0p42_l60 | 1.2 | 0.012 | 0.0098 | 0.014 |
| rin_routed_rpfet_filter | 1.0 | 0.0097 | 0.0075 | 0.013 |

The figures of this and the next two sections come from `signoff run signoff/primitives.toml` at commit ba4a2f1, which ended SIGNOFF PASS with every cell clean in drc in Magic and KLayout, lvs, pex, lef and original.

## MIM capacitors

A MIM is sky130_fd_pr__cap_mim_m3_1 with its top plate (capm) w by l, from the capm.1 minimum of 1 um up to the capm.6 maximum of 20 um on each side. The met3 bottom plate encloses the top plate by 0.14 um (capm.3) and runs out 0.6 um to the left into a tab that carries BOT. Via3 cuts at their smallest pitch fill the top plate 0.14 um inside its edge (capm.4), under a met4 plate that carries TOP. The netlist gives the top plate first (XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1 l=1) and a comment with the kit's nominal value. That value is 2 fF/um2 times (w + 0.15 um) times (l + 0.15 um), from the kit's area coefficient and edge bias, so the smallest MIM (1 um square) is 2.645 fF and the 1.075 um square of Cf is 3.001 fF.

| Port | Function |
| --- | --- |
| TOP | Top plate, on met4 |
| BOT | Bottom plate, on the met3 tab |

capacitors.c_error_pct is the absolute difference in % between the capacitance of the extracted cell (parasitics "c") and the value stated for it, read from a 1 MHz small-signal run. One plate is driven and the current is read in the other at 0 V, so capacitance to the substrate is not counted. A MIM is held against the kit device of its size at the same corner. The limit is 15 %.

| Cell | tt | ss | ff |
| --- | --- | --- | --- |
| rin_mim_w1_l1 | 5.15 | 3.94 | 6.88 |
| rin_mim_w1p075_l1p075 | 5.14 | 3.97 | 6.78 |
| rin_mim_w4p7_l4p7 | 4.56 | 3.93 | 5.33 |
| rin_mim_w10_l2 | 4.46 | 3.79 | 5.29 |
| rin_mim_w20_l20 | 4.29 | 3.82 | 4.87 |

Magic adds the met4 plate's overlap of the bottom plate (84 aF/um2) to the device, although the top plate lies between them, so every MIM reads about 4.2 % high, and the fringe of the met4 edges adds more on the small plates. The figure is highest at ff, where the kit's edge bias makes the device smaller and the extracted parasitics stay the same. The 1 um plate at ff, 6.88 %, is the worst of the sweep.

## MOM capacitors

A MOM is a set of interdigitated fingers, the same on every layer of one to three adjacent metals from met1 to met3. Plate A's fingers rise from a 0.4 um bus below and plate B's hang from a bus above, each stopping one finger spacing short of the other bus, and rows of vias on both buses join the layers. Both ports are on the lowest layer. The finger width and spacing must meet the widest rule of the layers (0.3 um with met3), and the fingers must be at least 1 um long.

Magic extracts no device for a MOM, so its netlist holds the two ports and no element, with the expected value in a comment. We state that value from the kit's Magic sidewall coefficients for each layer (44 aF/um with a 0.25 um offset on met1, 50 and 0.3 on met2, 74 and 0.4 on met3). Magic gives two facing edges of one metal, d um apart over L um, cap times L over (d + offset). On each layer the fingers face each other over their length less the tip gap, and every tip faces the other bus. Stacking the same plate on every layer leaves no coupling between layers in Magic's extraction, which we checked on a two-layer trial structure (5.705 fF against 2.842 fF and 2.863 fF for its two layers alone).

| Cell | Stated (fF) | tt, ss and ff |
| --- | --- | --- |
| rin_mom_m1_f4_w0p14_s0p14_l2 | 0.693 | 1.12 |
| rin_mom_m1m2_f8_w0p14_s0p14_l5 | 7.958 | 0.21 |
| rin_mom_m2m3_f10_w0p3_s0p3_l10 | 17.07 | 0 |
| rin_mom_m1m3_f6_w0p3_s0p3_l4 | 5.462 | 1.00 |
| rin_mom_m1m2_f21_w0p2_s0p2_l20 | 79.15 | 0 |

Extraction uses the nominal coefficients at every corner, so a MOM's figure does not change with the corner. Because Magic applies the formula that we state, the figure holds only what the formula leaves out, the coupling of the bus edges between the fingers, and it reads 0 to five digits on two cells. The sign-off run's values.csv holds nine capacitor figures per corner for the ten cells, because the two figures of 0 are one value there. The statement itself is held against a hand calculation in tests/test_capacitors.py.

## Strap router

rinprim joins named ports of placed primitives with Manhattan straps on met2 to met4 and via stacks down to the ports' own metal. A routed set in tests/cases/routed.yaml places swept cells by their names at an origin in um, lists each net's instance ports in order, and gives each net its place (bias) in the family deck that the cell names. The nets become the routed cell's ports in the order of the file, and the netlist lists every device of the placed cells, renamed by instance.

```yaml
- cell: rin_routed_nfet_pair_mim
  bench: devices
  place:
    - {name: M1, cell: rin_nfet_w2_l0p5_nf1, x: 0, y: 0}
    - {name: M2, cell: rin_nfet_w2_l0p5_nf1, x: 8, y: 0}
    - {name: C1, cell: rin_mim_w1p075_l1p075, x: 4.5, y: 8}
  nets:
    D: [M1.D, M2.D]
    G: [M1.G, M2.G, C1.TOP]
    S: [M1.S, M2.S]
    VSS: [M1.VSS, M2.VSS, C1.BOT]
  bias: {D: drain, G: gate, S: source, VSS: source}
```

A net is joined as a chain in its listed order. For each link the router tries, in a fixed order, a straight strap on met2, met3 or met4 where the pins line up, then an L on two adjacent layers (met2 and met3, then met3 and met4), then a detour of three straps on tracks outside both primitives. Straps are 0.23 um wide on met2 and 0.3 um on met3 and met4, with one cut per via at the kit's size, and every landing pad meets its via's enclosures and its metal's least area. A pad too large for its pin, as on a ring's 0.23 um met1, overhangs away from the primitive. Each new shape is held against every shape already there, on its layer and its via layer, at the layer's spacing, and against every MIM plate at capm.11 (met3 of another net, 1.34 um), capm.5 and capm.8 (cuts, 0.14 um) and 0.14 um for met2. The met2 and met3 over a short pin are kept free for that pin's own net until it is routed. Every link is planned before anything is drawn, and a link that no candidate makes legally stops the build with a message that names its two ports and the shape that blocked the first candidate:

```
rinprim: cannot join M1.D to M2.D: met1 pad blocked by met1 of M2 at (0.53, -0.09)-(0.76, 2.365) um
```

The router is greedy, one net at a time in the order given, with no rip-up, and it does not check wide-metal spacing or placements against each other.

| Routed cell | Places | Deck | tt | ss | ff |
| --- | --- | --- | --- | --- | --- |
| rin_routed_nfet_pair_mim | two nfets (w = 2 um, l = 0.5 um) in parallel and the 3 fF MIM from gate to ground | devices.id_error_pct against two kit devices | 0.99 | 0.72 | 1.24 |
| rin_routed_rpfet_filter | two 20 um pfet resistors in series and the 3 fF MIM from their middle to the bulk | resistors.r_error_pct against two kit devices in series | 0.0097 | 0.0075 | 0.013 |

The nfet pair loses 0.12 to 0.15 % more than one of its nfets alone, in the straps between them.
