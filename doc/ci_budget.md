# CI budget

CI must end within 60 minutes on a two-core machine. We measure every part with the run held to two cores (`taskset -c 0,1`) on a clean clone with an empty HOME, and renew this table whenever a bench, a corner or the sweep changes.

## Runs

| Part | ngspice | DRC | LVS | Wall time |
| --- | --- | --- | --- | --- |
| `make deps` (packages already present) | 0 | 0 | 0 | 3.5 s |
| `make cells` (20 devices, 8 pairs and 9 mirrors, GDS, netlist, LEF from one Magic process) | 0 | 0 | 0 | 2.6 s |
| `make unit` (pytest, with the three family decks on every schematic through `signoff sim`, four hand decks of the device table, and two runs of the sizing script) | 7 | 0 | 0 | 40.0 s |
| `make check-sweep` | 0 | 0 | 0 | 0.3 s |
| `make check-rings` | 0 | 0 | 0 | 1.3 s |
| `make check-centroid` | 0 | 0 | 0 | 0.9 s |
| `make check-device-data` (one deck per process corner) | 3 | 0 | 0 | 5.2 s |
| `make check-sizing` | 0 | 0 | 0 | 9.8 s |
| `signoff run signoff/primitives.toml` | 9 | 74 | 37 | 55.3 s |
| Whole `.ci/run` | 19 | 74 | 37 | 122.8 s |

The signoff run holds DRC in Magic and in KLayout for each of the 37 cells, one LVS and one RC extraction per cell, the devices, pairs and mirrors decks at tt, ss and ff (one ngspice process each), and two planted faults. The faults guard_ring_gap and pair_off_centroid each rebuild the cells and run their check once on a clean copy and once on a faulty one.

The parts were timed one by one at commit 1b36f08, after the whole run, and the whole run is `time env HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on the same commit, in a clean clone that sits beside the locked specification, so the lock check ran too. The Python packages were already installed; on a fresh machine pip adds lcapy, SciPy and SymPy, which took about 40 s here. The sizing step added the device table, the sizing script and their tests, 25 s of unit tests and 15 s of checks. The signoff run judges the same items as at commit fb0e212, where it took 42.8 s. We did not find the cause of the difference and did not measure the machine's other load. The whole run took 66.9 s at commit fb0e212 and 44.4 s at commit d7cd652.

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

The sweep, the three family decks, both own checks and the sizing checks take about two minutes today. Each ngspice process spends about 6 s reading the kit's models, so a new family deck costs about 20 s of CPU for its three corners before any simulation. The two decks of the resistors and capacitors will add about that much each. The channel's decks at three corners and three temperatures, with 40 mismatch samples for the offset deck, will take most of the budget, and the sweep is capped with that in view.
