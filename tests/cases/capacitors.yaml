# MIM and MOM capacitors. A MIM gives its top plate w by l in um. A MOM gives
# its adjacent metals, lowest first, the finger count, width, spacing and
# length in um.

- cell: rin_mim_w1_l1
  kind: mim
  w: 1
  l: 1

- cell: rin_mim_w1p075_l1p075
  kind: mim
  w: 1.075
  l: 1.075

- cell: rin_mim_w4p7_l4p7
  kind: mim
  w: 4.7
  l: 4.7

- cell: rin_mim_w10_l2
  kind: mim
  w: 10
  l: 2

- cell: rin_mim_w20_l20
  kind: mim
  w: 20
  l: 20

- cell: rin_mom_m1_f4_w0p14_s0p14_l2
  kind: mom
  layers: [met1]
  fingers: 4
  finger_w: 0.14
  finger_s: 0.14
  length: 2

- cell: rin_mom_m1m2_f8_w0p14_s0p14_l5
  kind: mom
  layers: [met1, met2]
  fingers: 8
  finger_w: 0.14
  finger_s: 0.14
  length: 5

- cell: rin_mom_m2m3_f10_w0p3_s0p3_l10
  kind: mom
  layers: [met2, met3]
  fingers: 10
  finger_w: 0.3
  finger_s: 0.3
  length: 10

- cell: rin_mom_m1m3_f6_w0p3_s0p3_l4
  kind: mom
  layers: [met1, met2, met3]
  fingers: 6
  finger_w: 0.3
  finger_s: 0.3
  length: 4

- cell: rin_mom_m1m2_f21_w0p2_s0p2_l20
  kind: mom
  layers: [met1, met2]
  fingers: 21
  finger_w: 0.2
  finger_s: 0.2
  length: 20
