# CI budget

CI must end within 60 minutes on a two-core machine. We measure every part with the run held to two cores (`taskset -c 0,1`) on a clean clone with an empty HOME, and renew this table whenever a bench, a corner or the sweep changes.

## Runs

| Part | ngspice | DRC | LVS | Wall time |
| --- | --- | --- | --- | --- |
| `make deps` (packages already present) | 0 | 0 | 0 | 2.2 s |
| `make cells` (14 devices, GDS, netlist, LEF from Magic) | 0 | 0 | 0 | 7.5 s |
| `make unit` (pytest, with the devices deck on two schematics) | 1 | 0 | 0 | 11.2 s |
| `make check-sweep` | 0 | 0 | 0 | 0.4 s |
| `make check-rings` | 0 | 0 | 0 | 0.9 s |
| `signoff run signoff/primitives.toml` | 3 | 28 | 14 | 27.1 s |
| Whole `.ci/run` | 4 | 28 | 14 | 47.9 s |

The signoff run holds DRC in Magic and in KLayout for each of the 14 cells, one LVS and one RC extraction per cell, the devices deck at tt, ss and ff (one ngspice process each), and the guard_ring_gap fault, which rebuilds the cells and runs the ring check once on a clean copy and once on a faulty one.

The parts were timed one by one at commit 0ab6200, and the whole run is `time env HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on the same commit.

## Headroom

The sweep and the family decks take well under a minute today. Each ngspice process spends about 6 s reading the kit's models, so a new family deck costs about 20 s of CPU for its three corners before any simulation. The channel's decks at three corners and three temperatures, with 40 mismatch samples for the offset deck, will take most of the budget, and the sweep is capped with that in view.
