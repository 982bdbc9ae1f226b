# Matching of the preamplifier and shaper

These scripts resized the preamplifier and shaper for mismatch. Each size set in sets.py is a base schematic (the landed one of commit 85dc1b2, or the committed channel/channel.spice) and a list of edits: an instance's fields changed, mult raised alone to take a device out of the mismatch, or lines replaced, for example by a series stack of units. Every run goes through `signoff sim` on a copy of the schematic and a configuration written under build/study/matching/NAME, so nothing here drives ngspice itself.

```sh
python3 -m study.matching.variant committed                # 40 samples of the match deck and the pulse deck at nine points
python3 -m study.matching.variant n11_cpz4.6 --samples 0   # nine points only
python3 -m study.matching.sensitivity landed               # share of each device in the spread
```

| Script | Gives |
| --- | --- |
| variant.py | For each set, the gain sigma and least gain, the peaking sigma and range, the worst return and how many samples are over 2 %, and the spread of the 570 e- peak, from 40 samples at tt, 27 C. Then peaking, gain, return with its sign and VDD current at the nine points. Also `sensitivity_k` (the return against N - 1, N and N + 1 copies), `node_capacitance` (a node's capacitance from a 1 A AC probe, with nodes.sp) and `expand` (every m written as single fingers, for the cost of an extracted netlist) |
| sensitivity.py | A source in series with every gate, stepped by 5 mV one device a run on the nominal circuit. Each change is scaled by the device's sigma, A / sqrt(w l mult) with 8.2 mV um for the nfet and 12 mV um for the pfet, the kit's only mismatch term for these devices. The peaking time is read where the slope of OUT crosses zero, and the return with its sign |

A set that renames or reorders instances may draw its samples differently. The committed schematic and the set n11_cpz4.7 list the same devices in the same order and gave the same 40 samples.

## Results

The tables are in the schematic note (doc/channel.md, section "Matching"), each naming its run. The runs of commit 0c862b2 took about 50 minutes on eight cores with other work running.

- The root sum of the sensitivity shares came within 10 to 15 % of the sampled spreads (13.4 ns against 14.8 ns of peaking on the landed schematic, 5.22 ns against 5.06 ns on the committed one), so the table told which device to enlarge before a set was sampled.
- Forty samples give a sigma to about 11 %, so sets closer than that were not told apart.
- tests/test_matching_study.py holds the scripts' arithmetic by hand, in both orders where a worst is picked, and the return's slope against N against its formula.
