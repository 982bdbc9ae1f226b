# CI budget

CI must end within 60 minutes on a two-core machine. We measure every part with the run held to two cores (`taskset -c 0,1`) on a clean clone with an empty HOME, and renew this table whenever a bench, a corner or the sweep changes.

## Runs

| Part | ngspice | DRC | LVS | Wall time |
| --- | --- | --- | --- | --- |
| `make deps` (packages already present) | 0 | 0 | 0 | 2.7 s |
| `make cells` (20 devices, 8 pairs and 13 mirrors, GDS, netlist, LEF from one Magic process) | 0 | 0 | 0 | 2.0 s |
| `make unit` (pytest, with the family decks on every schematic through `signoff sim`, the mirrors deck twice, four hand decks of the device table, the preamplifier gm deck, three runs of the sizing script, the channel's noise deck at tt, and the pulse and noise decks on their stand-ins) | 21 | 0 | 0 | 38.0 s |
| `make check-sweep` | 0 | 0 | 0 | 0.3 s |
| `make check-rings` | 0 | 0 | 0 | 1.0 s |
| `make check-centroid` | 0 | 0 | 0 | 0.7 s |
| `make check-device-data` (one deck per process corner) | 3 | 0 | 0 | 2.9 s |
| `make check-sizing` | 0 | 0 | 0 | 7.1 s |
| `signoff run signoff/primitives.toml` | 9 | 82 | 41 | 30.1 s |
| `signoff run signoff/channel.toml` (pulse and noise decks at nine points, three faults) | 48 | 0 | 0 | 116.0 s |
| `make check-saturation` | 0 | 0 | 0 | 0.3 s |
| Whole `.ci/run` | 81 | 82 | 41 | 211.2 s |

The primitives run holds DRC in Magic and in KLayout for each of the 41 cells, one LVS and one RC extraction per cell, the devices, pairs and mirrors decks at tt, ss and ff (one ngspice process each), and two planted faults. The faults guard_ring_gap and pair_off_centroid each rebuild the cells and run their check once on a clean copy and once on a faulty one. The channel's run simulates the schematic, because the channel has no layout yet: 18 processes for the pulse and noise decks at tt, ss and ff, each at -20, 27 and 85 C, and 30 for its three faults, each of which runs the pulse deck on a patched copy. The faults take about 95 of its 116 s.

The whole run is `/usr/bin/time env HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` at commit 691e8b6, in a clean clone that sits beside the locked specification, so the lock check ran too. The parts were then timed one by one in the same clone, `make cells` as `make rebuild-cells` and `make deps` with its stamp removed. The Python packages were already installed. On a fresh machine pip adds lcapy, SciPy and SymPy, which took about 40 s on an earlier run. Against commit 06315e9 (62.7 s), the channel's sign-off run added 116 s and its unit tests 14 s. We did not measure the machine's other load, so the two tables compare only within themselves.

The characterisation decks load only the kit's continuous transistor and capacitor models, about 0.2 s a process, where the combined library with its legacy models takes about 12 s.

## Cell build

Most of the time of `make cells` was Magic starting once for every LEF. A build now writes all its LEFs in one Magic process. On the 20 GDS files of commit d7cd652, the one-process LEFs are byte for byte those that the one-cell writer of commit 0288efa gives. Each figure is the median of three runs of `make cells` after `make deps`, held to two cores on a clean clone with an empty HOME.

| Commit | Cells | Wall time |
| --- | --- | --- |
| 0288efa, one Magic process per cell | 14 (its own sweep) | 11.7 s |
| 0288efa, one Magic process per cell | 20 (this sweep) | 15.1 s |
| d7cd652, one Magic process per build | 20 | 1.5 s |

The earlier version of this note gave 7.5 s for the 14 cells of 0288efa. We timed both commits again here, so that the figures of this table are taken under the same conditions.

## Headroom

The whole run takes about three and a half minutes of the 60. Each ngspice process spends about 6 s reading the kit's models, so a deck costs about 20 s of CPU for each corner's three temperatures before any simulation, and a fault on a row of that deck costs as much again. The discriminator, power, train and offset decks of the next steps will add four decks at nine points, the precharge_open fault and 40 mismatch samples of the offset deck, which we expect to take a few more minutes. The resistors and capacitors decks of the primitive library will add about 20 s of CPU each. The sweep is capped with that in view.
