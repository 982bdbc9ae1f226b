# CI budget

CI must end within 60 minutes on a two-core machine. We measure every part with the run held to two cores (`taskset -c 0,1`) on a clean clone with an empty HOME, and renew this table whenever a bench, a corner or the sweep changes.

## Runs

| Part | ngspice | DRC | LVS | Wall time |
| --- | --- | --- | --- | --- |
| `make unit` (pytest, as below, and the train, offset and calibration decks on their stand-in, three offset samples of the channel and the ITH wrapper's failures) | about 50 | 0 | 0 | 275.0 s |
| `make check-ith` (the calibration deck at tt, ss and ff, 13 transients each) | 3 | 0 | 0 | 32.8 s |
| `signoff run signoff/primitives.toml` (five family decks at tt, ss and ff) | 15 | 118 | 59 | about 50 s |
| `signoff run signoff/channel.toml`, spec (pulse, noise and train decks at nine points, 40 match and 40 offset samples) | 107 | 0 | 0 | 590 s |
| `signoff run signoff/channel.toml`, faults (three, each the pulse deck at nine points) | 27 | 0 | 0 | 394 s |
| `make check-saturation`, `make check-discriminator` | 0 | 0 | 0 | under 1 s |
| Whole `.ci/run` | about 190 | 118 | 59 | 1373 s |

The discriminator's commit raised the whole run from 330.5 s to 1373 s. The 40 offset samples take 211 s on two cores on their own (`signoff sim signoff/channel.toml offset --schematic`, nine transients a sample) and the train deck 94 s at the nine points (nine staircase transients, a 9 us and a 21 us train a point). Every channel deck now simulates the discriminator too, so the pulse deck under the three faults took 394 s against about 99 s before.

The whole run is `/usr/bin/time env HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` at commit dab277d in a clean clone in /tmp, where the lock check does not apply. The spec and faults rows are the times that signoff printed in that run. `make check-ith`, the offset samples and the train deck were timed alone in the working tree at the same commit, held to two other cores. The ngspice counts of the channel's run are added up from its decks, points and samples, and the unit tests' count is an estimate from the tests, not logged. The rows of the earlier table that are not repeated here (`make cells`, the own layout checks, the device table and the sizing check, about 13 s in all) were not timed again.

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

The whole run takes about 23 minutes of the 60. The offset samples and the faults are the largest parts. After extraction every channel deck lists each finger, and one run of the match deck took five times as long on an expanded netlist (section "Match deck after extraction"), so the extracted channel with its 40 match and 40 offset samples and three faults would take CI past 45 minutes on two cores at the present cost. The layout step must therefore take the levers of the architecture's "Decks on extracted netlists" first (the KLU solver, a reduced extraction and fewer finger instances) and measure them, and the offset staircase can start nearer each sample's threshold. The power deck and the precharge_open fault of the next step will add about a minute on the schematic.
