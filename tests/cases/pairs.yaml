- cell: rin_nfet_pair_id_w2_l0p5_f2
  device: nfet
  pattern: interdigitated
  w: 2
  l: 0.5
  fingers: 2
- cell: rin_nfet_pair_id_w1_l1_f8
  device: nfet
  pattern: interdigitated
  w: 1
  l: 1
  fingers: 8
- cell: rin_pfet_pair_id_w2_l0p5_f4
  device: pfet
  pattern: interdigitated
  w: 2
  l: 0.5
  fingers: 4
- cell: rin_nfet_pair_cc_w2_l0p5_f4
  device: nfet
  pattern: common_centroid
  w: 2
  l: 0.5
  fingers: 4
- cell: rin_nfet_pair_cc_w1_l1_f2
  device: nfet
  pattern: common_centroid
  w: 1
  l: 1
  fingers: 2
- cell: rin_pfet_pair_cc_w1_l1_f8
  device: pfet
  pattern: common_centroid
  w: 1
  l: 1
  fingers: 8
- cell: rin_pfet_pair_cc_w2_l0p5_f6
  device: pfet
  pattern: common_centroid
  w: 2
  l: 0.5
  fingers: 6
- cell: rin_nfet_pair_id_w0p42_l0p5_f6
  device: nfet
  pattern: interdigitated
  w: 0.42
  l: 0.5
  fingers: 6
