# Routed cells. Each places swept primitives (origin in um) and joins their
# ports net by net with the strap router. The nets become the cell's ports in
# this order, and bias gives each net its place in the family deck that the
# cell names.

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

- cell: rin_routed_rpfet_filter
  bench: resistors
  vgs: 1.0
  place:
    - {name: R1, cell: rin_rpfet_w0p42_l20, x: 0, y: 0}
    - {name: R2, cell: rin_rpfet_w0p42_l20, x: 0, y: 8}
    - {name: C1, cell: rin_mim_w1p075_l1p075, x: 26, y: 4}
  nets:
    A: [R1.A]
    MID: [R1.B, R2.A, C1.TOP]
    B: [R2.B]
    G: [R1.G, R2.G]
    BULK: [R1.BULK, R2.BULK, C1.BOT]
  bias: {A: end, MID: node, B: low, G: gate, BULK: low}
