# CI budget

CI must end within 60 minutes on a two-core machine. We measure every part with the run held to two cores (`taskset -c 0,1`) on a clean clone with an empty HOME, and renew this table whenever a bench, a corner or the sweep changes.

## Runs

| Part | ngspice | DRC | LVS | Wall time |
| --- | --- | --- | --- | --- |
| `make cells` (20 devices, 8 pairs, 13 mirrors, 6 resistors, 10 capacitors and 2 routed cells, GDS, netlist, LEF from one Magic process) | 0 | 0 | 0 | 2.2 s |
| `make unit` (pytest, with the family decks on every schematic through `signoff sim`, the hand decks of the device table, the preamplifier gm deck, the sizing script, the channel's noise deck at tt, the pulse, noise and match decks on their stand-ins, the match deck against the pulse deck at tt, and the return's slope against N at tt) | 35 | 0 | 0 | 85.0 s |
| `make check-sweep` | 0 | 0 | 0 | 0.2 s |
| `make check-rings` | 0 | 0 | 0 | 0.8 s |
| `make check-centroid` | 0 | 0 | 0 | 0.6 s |
| `make check-device-data` (one deck per process corner) | 3 | 0 | 0 | 3.6 s |
| `make check-sizing` | 0 | 0 | 0 | 5.9 s |
| `signoff run signoff/primitives.toml` (five family decks at tt, ss and ff) | 15 | 118 | 59 | 35.6 s |
| `signoff run signoff/channel.toml` (pulse and noise decks at nine points, 40 match samples, three faults) | 85 | 0 | 0 | 172.2 s |
| `make check-saturation` | 0 | 0 | 0 | 0.2 s |
| Whole `.ci/run` | 140 | 118 | 59 | 330.5 s |

The channel's run simulates the schematic, because the channel has no layout yet: 18 processes for the pulse and noise decks at tt, ss and ff, each at -20, 27 and 85 C, 40 for the match deck's mismatch samples at tt, 27 C, and 27 for its three faults, each of which runs the pulse deck at nine points on a patched copy. The 40 match samples take 48.6 s on their own (`signoff sim signoff/channel.toml match --schematic --corner tt`), and the faults about 99 s.

The primitive library's rows, and the whole run, were renewed for the resistors, capacitors and routed cells. The whole run is `/usr/bin/time env HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` at commit 4f011e9 in a clean clone in /tmp, where the lock check does not apply, and `make cells` (as `make rebuild-cells`) and the primitives run were timed alone at the same commit, held to two other cores. The ngspice counts of those two rows and of the whole run were added up from the decks (five decks at three corners, and two more unit tests on the family decks), not logged. The other rows are from the earlier measurement at commit bd75b82. That measurement ran `/usr/bin/time env HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` at commit bd75b82, in a clean clone that sits beside the locked specification, so the lock check ran too. The parts were then timed one by one in the same clone, held to the same two cores, `make cells` as `make rebuild-cells`. The Python packages were already installed, so `make deps` was not timed again. The ngspice processes were counted in a second clean clone of the same commit, with a wrapper on PATH that logged each call. Against commit 691e8b6 (211.2 s), the match samples and their unit tests added about 100 s.

The characterisation decks load only the kit's continuous transistor and capacitor models, about 0.2 s a process, where the combined library with its legacy models takes about 12 s.

## Match deck after extraction

An extracted netlist lists every finger, so the match deck's cost was measured on a copy of the committed schematic with every m written as single fingers, 191 transistors in all (`expand` in study/matching/variant.py), at commit bd75b82:

| Netlist | One run, CPU | 40 samples on two cores |
| --- | --- | --- |
| Committed, fingers written with m | 2.7 s | 48.6 s |
| Every finger an instance | 13.3 s | 249.5 s wall, 494.6 s CPU |

The expanded netlist gives the same nominal figures to the last digit. Because each finger draws its own mismatch, its 40 samples differ from those of the m form: gain at least 119.1 uV/e-, peaking 130.1 to 156.1 ns, return at most 7.36 %, and a 570 e- peak spread of 6.2 %. RC extraction will add parasitic nodes on top of the fingers.

## Cell build

Most of the time of `make cells` was Magic starting once for every LEF. A build now writes all its LEFs in one Magic process. On the 20 GDS files of commit d7cd652, the one-process LEFs are byte for byte those that the one-cell writer of commit 0288efa gives. Each figure is the median of three runs of `make cells` after `make deps`, held to two cores on a clean clone with an empty HOME.

| Commit | Cells | Wall time |
| --- | --- | --- |
| 0288efa, one Magic process per cell | 14 (its own sweep) | 11.7 s |
| 0288efa, one Magic process per cell | 20 (this sweep) | 15.1 s |
| d7cd652, one Magic process per build | 20 | 1.5 s |

The earlier version of this note gave 7.5 s for the 14 cells of 0288efa. We timed both commits again here, so that the figures of this table are taken under the same conditions.

## Headroom

The whole run takes under six minutes of the 60. Each channel deck costs a few seconds of CPU at each point, and a fault on a row of that deck costs as much again. After extraction the 40 match samples will take about four minutes on two cores before any RC parasitics. The discriminator, power, train and offset decks of the next steps will add four decks at nine points, the precharge_open fault and 40 samples of the offset deck, which we expect to take a few more minutes. The resistors and capacitors decks of the primitive library will add about 20 s of CPU each. The sweep is capped with that in view.
