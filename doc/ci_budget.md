# CI budget

CI must end within 60 minutes on a two-core machine. We measure every part with the run held to two cores (`taskset -c 0,1`) on a clean clone with an empty HOME, and renew this table whenever a bench, a corner or the sweep changes.

## Runs

| Part | ngspice | DRC | LVS | Wall time |
| --- | --- | --- | --- | --- |
| `make deps` (packages already present) | 0 | 0 | 0 | 1.6 s |
| `make cells` (20 devices, 8 pairs and 13 mirrors, GDS, netlist, LEF from one Magic process) | 0 | 0 | 0 | 1.4 s |
| `make unit` (pytest, with the family decks on every schematic through `signoff sim`, the mirrors deck twice, four hand decks of the device table, the preamplifier gm deck, and three runs of the sizing script) | 9 | 0 | 0 | 24.4 s |
| `make check-sweep` | 0 | 0 | 0 | 0.2 s |
| `make check-rings` | 0 | 0 | 0 | 0.8 s |
| `make check-centroid` | 0 | 0 | 0 | 0.7 s |
| `make check-device-data` (one deck per process corner) | 3 | 0 | 0 | 2.6 s |
| `make check-sizing` | 0 | 0 | 0 | 4.3 s |
| `signoff run signoff/primitives.toml` | 9 | 82 | 41 | 29.7 s |
| Whole `.ci/run` | 21 | 82 | 41 | 62.7 s |

The signoff run holds DRC in Magic and in KLayout for each of the 41 cells, one LVS and one RC extraction per cell, the devices, pairs and mirrors decks at tt, ss and ff (one ngspice process each), and two planted faults. The faults guard_ring_gap and pair_off_centroid each rebuild the cells and run their check once on a clean copy and once on a faulty one.

The whole run is `/usr/bin/time env HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` at commit 06315e9, in a clean clone that sits beside the locked specification, so the lock check ran too. The parts were then timed one by one in the same clone, `make cells` as `make rebuild-cells` and `make deps` with its stamp removed. The Python packages were already installed. On a fresh machine pip adds lcapy, SciPy and SymPy, which took about 40 s on an earlier run. Against commit a3f1022 (61.8 s for the whole run, 24.8 s for the signoff run), the four new mirrors added four DRC pairs, four LVS and extraction runs, and a second run of the mirrors deck in the unit tests with a short output planted in a finger-form mirror. The split of the package into subpackages was not timed on its own. The signoff run took 4.9 s longer, which is more than four small cells explain. We did not measure the machine's other load, so the two tables compare only within themselves.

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

The sweep, the three family decks, both own checks and the sizing checks took about one minute in the run above. Each ngspice process spends about 6 s reading the kit's models, so a new family deck costs about 20 s of CPU for its three corners before any simulation. The two decks of the resistors and capacitors will add about that much each. The channel's decks at three corners and three temperatures, with 40 mismatch samples for the offset deck, will take most of the budget, and the sweep is capped with that in view.
