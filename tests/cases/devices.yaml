# Thick-oxide device sweep. w is the width of one finger in um.

- cell: rin_nfet_w0p42_l0p5_nf1
  device: nfet
  w: 0.42
  l: 0.5

- cell: rin_nfet_w2_l0p5_nf1
  device: nfet
  w: 2
  l: 0.5

- cell: rin_nfet_w10_l0p5_nf1
  device: nfet
  w: 10
  l: 0.5

- cell: rin_nfet_w1_l0p5_nf8_dummies
  device: nfet
  w: 1
  l: 0.5
  nf: 8
  dummies: true

- cell: rin_nfet_w2_l1_nf4_dummies
  device: nfet
  w: 2
  l: 1
  nf: 4
  dummies: true

- cell: rin_nfet_w4_l2_nf5
  device: nfet
  w: 4
  l: 2
  nf: 5

- cell: rin_nfet_w5_l4_nf2
  device: nfet
  w: 5
  l: 4
  nf: 2

- cell: rin_nfet_w0p42_l4_nf3_dummies
  device: nfet
  w: 0.42
  l: 4
  nf: 3
  dummies: true

- cell: rin_pfet_w0p42_l0p5_nf1
  device: pfet
  w: 0.42
  l: 0.5

- cell: rin_pfet_w2_l0p5_nf2_dummies
  device: pfet
  w: 2
  l: 0.5
  nf: 2
  dummies: true

- cell: rin_pfet_w4_l0p5_nf6
  device: pfet
  w: 4
  l: 0.5
  nf: 6

- cell: rin_pfet_w10_l1_nf1
  device: pfet
  w: 10
  l: 1

- cell: rin_pfet_w2_l2_nf3_dummies
  device: pfet
  w: 2
  l: 2
  nf: 3
  dummies: true

- cell: rin_pfet_w1_l4_nf8_dummies
  device: pfet
  w: 1
  l: 4
  nf: 8
  dummies: true

- cell: rin_nfet_w0p42_l0p5_nf12_dummies
  device: nfet
  w: 0.42
  l: 0.5
  nf: 12
  dummies: true

- cell: rin_nfet_w0p42_l0p5_nf5
  device: nfet
  w: 0.42
  l: 0.5
  nf: 5

- cell: rin_nfet_w0p5_l0p5_nf4_dummies
  device: nfet
  w: 0.5
  l: 0.5
  nf: 4
  dummies: true

- cell: rin_nfet_w5_l0p5_nf12_dummies
  device: nfet
  w: 5
  l: 0.5
  nf: 12
  dummies: true

- cell: rin_nfet_w0p8_l1_nf12_dummies
  device: nfet
  w: 0.8
  l: 1
  nf: 12
  dummies: true

- cell: rin_pfet_w0p8_l0p5_nf6_dummies
  device: pfet
  w: 0.8
  l: 0.5
  nf: 6
  dummies: true
