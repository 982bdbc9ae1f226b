- cell: rin_nfet_mirror_w2_l1_r1
  device: nfet
  w: 2
  l: 1
  ratios: [1]
- cell: rin_pfet_mirror_w2_l1_r2
  device: pfet
  w: 2
  l: 1
  ratios: [2]
- cell: rin_nfet_mirror_w1_l2_r4
  device: nfet
  w: 1
  l: 2
  ratios: [4]
- cell: rin_pfet_mirror_w1_l2_r1_2
  device: pfet
  w: 1
  l: 2
  ratios: [1, 2]
- cell: rin_nfet_mirror_w2_l0p5_r1_2
  device: nfet
  w: 2
  l: 0.5
  ratios: [1, 2]
- cell: rin_pfet_mirror_w2_l0p5_r4
  device: pfet
  w: 2
  l: 0.5
  ratios: [4]
- cell: rin_pfet_mirror_w2_l4_r1_2
  device: pfet
  w: 2
  l: 4
  ratios: [1, 2]
- cell: rin_nfet_mirror_w2_l0p5_r32
  device: nfet
  w: 2
  l: 0.5
  ratios: [32]
- cell: rin_pfet_mirror_w1_l1_ref4_r1_3
  device: pfet
  w: 1
  l: 1
  reference: 4
  ratios: [1, 3]
- cell: rin_nfet_mirror_w2_l2_ref20_f8_2
  device: nfet
  w: 2
  l: 2
  reference: 20
  outputs: [8, 2]
- cell: rin_pfet_mirror_w2_l1_ref10_f4
  device: pfet
  w: 2
  l: 1
  reference: 10
  outputs: [4]
- cell: rin_pfet_mirror_w3_l0p8_r1_1
  device: pfet
  w: 3
  l: 0.8
  ratios: [1, 1]
- cell: rin_nfet_mirror_w2p5_l1_r1_1_2
  device: nfet
  w: 2.5
  l: 1
  ratios: [1, 1, 2]
