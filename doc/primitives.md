# Thick-oxide devices and guard rings

## Device drawing

A device is drawn as vertical fingers of sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5 across one horizontal diffusion. Source and drain alternate along the diffusion, starting with a source, and each of them is a 0.29 um column with one row of licon, a li1 strip and a met1 strap. The sources are strapped to a met1 bus below the diffusion and the drains to a met1 bus above it. A poly bar above the diffusion joins the gates, with one contact over each finger, and li1 along the bar carries the gate to a met1 pad above the first source column. Every port is labelled on met1 in the top cell.

With dummies, one more finger and column is drawn at each end. Its gate and outer column are tied through li1 below the diffusion to the column next to it, so the dummy carries no current and netgen drops it as a shorted device. The end fingers then see the same diffusion on both sides as the inner ones.

An nfet sits in a closed p+ substrate ring and a pfet in a closed n-well ring (n+ tap inside the well that also holds the device). The ring is contacted along its whole length up to a closed met1 ring, which carries the body port. The ring is placed as close as the rules allow to the diffusion, the poly contacts and the li1 and met1 inside it, so every cell is clean in DRC on its own.

| Port | Function |
| --- | --- |
| D | Drain bus |
| G | Gate pad |
| S | Source bus |
| VSS | Body and p+ ring (nfet) |
| VDD | Body and n-well ring (pfet) |

The netlist gives one kit device with w as the total width of all fingers, l and nf, which is the form that the kit's xschem symbols use and that LVS matches against the extracted fingers.

## Contacts and Magic's resistance extraction

Magic places each device terminal at the middle of the gate edge and reaches the contacts of the column through a chain of diffusion resistors, each contact adding 185 ohm (n+) or 585 ohm (p+) in the kit's extraction rules. With an even number of contacts none lies at the middle of the edge, and a 5 um finger showed 90 ohm from its source label to the device. With an odd number, one contact sits at the middle and the same finger showed 20 ohm. The generator therefore rounds the contact count of every column down to an odd number.

## Finger form of the kit reference

The kit computes its corner shift of the threshold from an instance's w, which is the total width of a multi-finger instance, while Magic extracts one device per finger. One instance with nf = 8 carries 9.6 % more current than its own eight fingers at ss and 5.6 % less at ff (study/nf_form). The devices deck therefore writes its kit reference as nf single fingers, so that the figure holds the layout alone. The channel netlist must use the same finger form for its multi-finger devices, because a schematic written with nf would disagree with its extraction by this much.

## Results

devices.id_error_pct is the absolute difference in % between the drain current of the extracted cell (parasitics "rc") and the kit reference, at Vgs = 1.0 V and Vds = 1.65 V (magnitudes for the pfet), with the body at the source. The limit is 2 %. The figures below come from `signoff run signoff/primitives.toml` at commit 0ab6200, run by .ci/run on a clean clone held to two cores.

| Cell | tt | ss | ff |
| --- | --- | --- | --- |
| rin_nfet_w0p42_l0p5_nf1 | 1.02 | 0.72 | 1.33 |
| rin_nfet_w2_l0p5_nf1 | 0.87 | 0.64 | 1.09 |
| rin_nfet_w10_l0p5_nf1 | 1.00 | 0.77 | 1.20 |
| rin_nfet_w1_l0p5_nf8_dummies | 1.15 | 0.79 | 1.48 |
| rin_nfet_w2_l1_nf4_dummies | 0.42 | 0.33 | 0.51 |
| rin_nfet_w4_l2_nf5 | 0.23 | 0.20 | 0.27 |
| rin_nfet_w5_l4_nf2 | 0.08 | 0.07 | 0.09 |
| rin_nfet_w0p42_l4_nf3_dummies | 0.10 | 0.07 | 0.13 |
| rin_pfet_w0p42_l0p5_nf1 | 0.69 | 0.34 | 1.11 |
| rin_pfet_w2_l0p5_nf2_dummies | 0.39 | 0.21 | 0.59 |
| rin_pfet_w4_l0p5_nf6 | 0.55 | 0.29 | 0.90 |
| rin_pfet_w10_l1_nf1 | 0.04 | 0.02 | 0.08 |
| rin_pfet_w2_l2_nf3_dummies | 0.05 | 0.02 | 0.09 |
| rin_pfet_w1_l4_nf8_dummies | 0.03 | 0.02 | 0.04 |

The worst case is the short nfet at ff, where the current is highest, and it keeps 0.52 % of margin. Every cell of the same run passed drc in Magic and KLayout, lvs, pex, lef and original, and `make check-rings` found every ring closed and tied.

## Ring check

`make check-rings` reads only the GDS of every swept cell. It merges the tap layer, and every diffusion must lie in the hole of a tap polygon with exactly one hole. The ring's polarity comes from its implant and well, and the ring must reach met1 through licon, li1 and mcon, where a label of its polarity (VSS, VGND, VNB, VSUB or GND for p+, VDD, VPWR, VPB or VCC for an n-well ring) must sit. The fault guard_ring_gap cuts a 0.3 um gap into the right side of every ring, and the check then reports "open ring" for each cell.
