# CI budget

CI must end within 60 minutes on a two-core machine. We measure every part with the run held to two cores (`taskset -c 0,1`) on a clean clone with an empty HOME, and renew this table whenever a bench, a corner or the sweep changes.

## Runs

| Part | ngspice | DRC | LVS | Wall time |
| --- | --- | --- | --- | --- |
| `make deps` (packages already present) | 0 | 0 | 0 | 2.6 s |
| `make cells` (20 devices, GDS, netlist, LEF from one Magic process) | 0 | 0 | 0 | 1.9 s |
| `make unit` (pytest, with the devices deck on every schematic through `signoff sim`) | 1 | 0 | 0 | 10.1 s |
| `make check-sweep` | 0 | 0 | 0 | 0.4 s |
| `make check-rings` | 0 | 0 | 0 | 1.0 s |
| `signoff run signoff/primitives.toml` | 3 | 40 | 20 | 29.8 s |
| Whole `.ci/run` | 4 | 40 | 20 | 44.4 s |

The signoff run holds DRC in Magic and in KLayout for each of the 20 cells, one LVS and one RC extraction per cell, the devices deck at tt, ss and ff (one ngspice process each), and the guard_ring_gap fault, which rebuilds the cells and runs the ring check once on a clean copy and once on a faulty one.

The parts were timed one by one at commit d7cd652, and the whole run is `time env HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on the same commit, in a clean clone that sits beside the locked specification, so the lock check ran too. Commit 8b56487 only widened some straps, and its whole run took 46.6 s under the same conditions.

## Cell build

Most of the time of `make cells` was Magic starting once for every LEF. A build now writes all its LEFs in one Magic process. On the 20 GDS files of commit d7cd652, the one-process LEFs are byte for byte those that the one-cell writer of commit 0288efa gives. Each figure is the median of three runs of `make cells` after `make deps`, held to two cores on a clean clone with an empty HOME.

| Commit | Cells | Wall time |
| --- | --- | --- |
| 0288efa, one Magic process per cell | 14 (its own sweep) | 11.7 s |
| 0288efa, one Magic process per cell | 20 (this sweep) | 15.1 s |
| d7cd652, one Magic process per build | 20 | 1.5 s |

The earlier version of this note gave 7.5 s for the 14 cells of 0288efa. We timed both commits again here, so that the figures of this table are taken under the same conditions.

## Headroom

The sweep and the family decks take under a minute today. Each ngspice process spends about 6 s reading the kit's models, so a new family deck costs about 20 s of CPU for its three corners before any simulation. The channel's decks at three corners and three temperatures, with 40 mismatch samples for the offset deck, will take most of the budget, and the sweep is capped with that in view.
