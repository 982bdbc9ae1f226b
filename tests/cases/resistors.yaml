# Resistor transistors. l is the whole gate length in um, drawn as one device up
# to 20 um and as equal series units beyond. vgs is the gate bias of the
# resistors deck, a magnitude for the pfet.

- cell: rin_rnfet_w0p42_l8
  device: nfet
  w: 0.42
  l: 8
  vgs: 1.0

- cell: rin_rnfet_w0p42_l20
  device: nfet
  w: 0.42
  l: 20
  vgs: 0.7

- cell: rin_rnfet_w1_l45
  device: nfet
  w: 1
  l: 45
  vgs: 1.2

- cell: rin_rpfet_w0p42_l2
  device: pfet
  w: 0.42
  l: 2
  vgs: 0.8

- cell: rin_rpfet_w0p42_l20
  device: pfet
  w: 0.42
  l: 20
  vgs: 1.0

- cell: rin_rpfet_w0p42_l60
  device: pfet
  w: 0.42
  l: 60
  vgs: 1.2
