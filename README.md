# rinprim

rinprim draws SKY130 thick-oxide layout primitives (sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5) from YAML parameter sets, and holds the photon-counting pixel channel built from them. Every cell is written with gdstk, gets its SPICE netlist from the same drawing and its LEF from Magic, and is signed off after Magic RC extraction.

## Set-up

On a machine with the tools below, two commands do everything:

```sh
make        # installs the Python packages rinprim imports, then builds every swept cell
make test   # make, the unit tests, the own checks, signoff run of the primitives and the channel, and the pending list
```

`make test` ends by printing signoff/pending, the list of rows that are not met or not built yet.

## Tools

| Tool | Used for |
| --- | --- |
| `signoff` | The project's sign-off: DRC in Magic and KLayout, LVS, extraction, LEF, originality, the family decks and the planted faults. Only a last line of `SIGNOFF PASS` is signed off. |
| SKY130 kit (sky130A) under `$PDK_ROOT` | Layer map, rules, Magic technology and device models. `PDK_ROOT` defaults to /opt/pdk. |
| Magic | LEF of every cell (`lef write -hide`), one process for the whole build |
| ngspice, netgen | Run by `signoff` |
| Python 3.11 or later with the klayout module | Drawing (gdstk, PyYAML), the own layout checks (klayout.db), and the channel sizing (NumPy, SciPy, lcapy) |

.ci/run installs `make` and `patch` where they are missing and then runs `make test`.

## Layout of the project

| Path | Contents |
| --- | --- |
| rinprim/cells/ | The primitive library: layer map and rules (tech), parameter sets (params), cells, devices, matched pairs and mirrors (pairs), resistor transistors (resistors), MIM and MOM capacitors (capacitors), rings, the strap router (route), netlists, LEF, the build and the sweep |
| rinprim/channel/ | The channel's design tools: device characterisation (characterise), sizing (sizing, chain), the lcapy model (model) and the saturation check (saturation) |
| rinprim/checks/ | Own layout checks that read only the GDS |
| channel/ | The channel's schematic (channel.spice), its design values (design.yaml) and the device table measured from the kit (device_data/, generated) |
| tests/cases/ | The sweep, one YAML file per primitive family, and the project's other test inputs |
| tests/faults/ | Planted faults, each a patch that a sign-off run applies to a copy |
| benches/ | The family decks that signoff runs on the extracted cells, and the channel's decks |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| doc/ | Engineering notes, the design review table and the CI budget |
| study/ | Short simulations outside CI |

## Building cells

```sh
python3 -m rinprim build tests/cases/devices.yaml --out build
```

This writes build/gds/CELL.gds, build/spice/CELL.spice and build/lef/CELL.lef for every parameter set in the file. A parameter set names its cell and gives the values of its family, with lengths in um:

```yaml
- cell: rin_nfet_w1_l0p5_nf8_dummies
  device: nfet      # nfet or pfet
  w: 1              # width of one finger
  l: 0.5
  nf: 8             # default 1
  dummies: true     # default false
```

Pairs and mirrors are swept in tests/cases/pairs.yaml and tests/cases/mirrors.yaml:

```yaml
- cell: rin_nfet_pair_cc_w2_l0p5_f4
  device: nfet
  pattern: common_centroid   # or interdigitated
  w: 2
  l: 0.5
  fingers: 4                 # per device, even
- cell: rin_pfet_mirror_w1_l2_r1_2
  device: pfet
  w: 1
  l: 2
  ratios: [1, 2]             # one output per ratio, each ratio times the reference's fingers
- cell: rin_nfet_mirror_w2_l2_ref20_f8_2
  device: nfet
  w: 2
  l: 2
  reference: 20              # fingers of the diode-connected reference
  outputs: [8, 2]            # fingers of each output, instead of ratios
```

Resistor transistors, capacitors and routed cells are swept in tests/cases/resistors.yaml, tests/cases/capacitors.yaml and tests/cases/routed.yaml:

```yaml
- cell: rin_rpfet_w0p42_l60
  device: pfet
  w: 0.42
  l: 60                      # whole length, drawn as three 20 um units in series
  vgs: 1.2                   # gate bias of the resistors deck
- cell: rin_mim_w1p075_l1p075
  kind: mim
  w: 1.075                   # top plate, 1 um (capm.1) to 20 um (capm.6)
  l: 1.075
- cell: rin_mom_m1m2_f8_w0p14_s0p14_l5
  kind: mom
  layers: [met1, met2]       # adjacent metals, lowest first
  fingers: 8
  finger_w: 0.14
  finger_s: 0.14
  length: 5
```

A routed set places swept cells and joins their ports with the strap router, and doc/primitives.md shows one. A route that cannot be made legally stops the build with a message that names the two ports and the blocking shape, and nothing is written.

A mirror given as ratios may name its reference's fingers. Without one it takes the smallest reference that draws the ratios in one symmetric row, and doc/primitives.md gives the rule. A set of fingers that no symmetric row holds is refused with a message that names one that does.

A missing or unknown key, a length off the 5 nm grid or below its rule, and YAML that cannot be read stop the build with one message that names the file, the cell, the key and the rule. Every file is checked before anything is drawn. The views are placed only when every cell of the build has all three, so a cell that fails to draw or to get its LEF leaves every earlier output as it was. The Magic run that writes the LEFs times out after 60 s plus 10 s per cell.

After a change to tests/cases, `make sweep` rewrites signoff/primitives.cells.toml and the five family decks (benches/devices.sp, pairs.sp, mirrors.sp, resistors.sp and capacitors.sp), and a unit test and `make check-sweep` fail while they are stale.

## Own checks

| Target | Check |
| --- | --- |
| `make check-rings` | Every diffusion of every swept cell lies inside a closed tap ring, each ring has one hole, and each ring is tied through its contacts to met1 that carries a supply label of its polarity (an n-well ring may carry a resistor's BULK port). The MIM and MOM capacitors have no diffusion and no ring, so they are left out |
| `make check-centroid` | The devices of every swept pair and mirror, found from the GDS alone, have area-weighted gate centroids within 5 nm of each other in x and in y. Pairs and mirrors are found from their shared nets, or named with `python3 -m rinprim.checks.centroid --match DA,DB CELL.gds` |

## Channel sizing

channel/design.yaml holds the channel's starting design: device sizes and currents, the MIM plates, the CR constant, the temperature law of IBIAS, the branch currents and the nominal threshold in electrons. Two commands turn it into the figures that the schematic starts from:

```sh
python3 -m rinprim.channel.characterise    # device table at tt, ss, ff and -20, 27, 85 C into channel/device_data (make device-data)
python3 -m rinprim.channel.sizing          # every row of signoff/channel.limits.toml estimated at its worst corner point
```

The characterisation runs one ngspice deck per process corner in build/characterise and rewrites the committed tables. The sizing script prints one table of rows, estimates, worst points, limits and margins, then the law of IBIAS, and the figures at each point with its supply, ITH and threshold. `python3 -m rinprim.channel.sizing --doc doc/sizing.md` rewrites the generated block of the sizing note, and doc/sizing.md explains the design and the method. `make test` runs both checks below, so a changed design.yaml must come with a new table and note.

| Target | Check |
| --- | --- |
| `make check-device-data` | A fresh characterisation equals the committed tables within 1e-6 |
| `make check-sizing` | The generated block of doc/sizing.md matches the script's output for the committed design, numbers within 0.2 % or one unit of their last digit |

## Channel schematic

channel/channel.spice holds rin_channel, the preamplifier and shaper with their bias tree, and doc/channel.md describes it with its figures at every corner and temperature. signoff/channel.toml runs its decks on the schematic until the channel's layout exists:

| Deck | Prints |
| --- | --- |
| benches/pulse.sp | Peaking time, gain and baseline return of 1000 e- and 4000 e- pulses, the baseline shift and gain change at 10 pA leakage, operating points, and the saturation margin of every signal-path device |
| benches/noise.sp | ENC from .noise, and the gain and peaking time of 100 e- |
| benches/match.sp | Peaking time, gain and baseline return of one channel at 100 fA, with the OUT peak of a pulse of the nominal threshold charge, in each of 40 mismatch samples at tt, 27 C |
| benches/charge.sp | The OUT peak at 250 to 4000 e-, run only with `signoff sim` |

While designing, one deck runs at one corner with `signoff sim signoff/channel.toml pulse --schematic --corner ss`, and the match deck's nominal circuit with `signoff sim signoff/channel.toml match --schematic --corner tt --samples 0`. study/matching holds the size sets tried for matching and the scripts that run them. After the sign-off run, `make check-saturation` reads the pulse deck's runs and fails unless every signal-path device has at least 50 mV of drain-source voltage over its saturation voltage at every point.
