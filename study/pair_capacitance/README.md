# Drain capacitance of the swept pairs

The pairs deck holds the two halves' currents at DC, where capacitance plays no part. A comparator's input pair must also match its drain capacitance, or it trips late on one side. We read the wiring capacitance that Magic extracts on DA and DB for every swept pair, on two commits, each in a worktree of its own:

```sh
make cells
signoff extract signoff/primitives.toml $(python3 -m rinprim list tests/cases/pairs.yaml)
for cell in $(python3 -m rinprim list tests/cases/pairs.yaml); do
  awk -v cell=$cell '$1 ~ /^Cw/ {for (i = 2; i <= 3; i++) {n = $i; sub(/__.*/, "", n); c[n] += $4}}
    END {printf "%s DA %.2f DB %.2f\n", cell, c["DA"] * 1e15, c["DB"] * 1e15}' build/extracted/$cell.spice
done
```

Each figure is the sum of every extracted wiring capacitor (Cw) that has a piece of the net on either side, in fF, so it holds the coupling to every other net and to the substrate. The junctions of the drain columns are not in it. They sit in the ad and pd of the extracted devices, and we count them here as drain columns, each 0.64 um wide under l = 1 um and 0.29 um wide from 1 um up. Commit a1ca928 gave both bus sets of a common-centroid pair the same order (GA, GB, DA, DB from each row), and commit d2308b7 gives the second row's set that order with A and B exchanged.

| Pair | Drain columns DA, DB | a1ca928 DA, DB (fF) | d2308b7 DA, DB (fF) |
| --- | --- | --- | --- |
| rin_nfet_pair_id_w2_l0p5_f2 | 4, 1 | 3.00, 1.24 | 3.00, 1.24 |
| rin_nfet_pair_id_w1_l1_f8 | 7, 4 | 8.40, 5.96 | 8.40, 5.96 |
| rin_pfet_pair_id_w2_l0p5_f4 | 5, 2 | 5.34, 3.33 | 5.34, 3.33 |
| rin_nfet_pair_id_w0p42_l0p5_f6 | 6, 3 | 6.00, 4.25 | 6.00, 4.25 |
| rin_nfet_pair_cc_w2_l0p5_f4 | 5, 5 | 6.03, 5.49 | 5.62, 5.62 |
| rin_nfet_pair_cc_w1_l1_f2 | 4, 4 | 3.43, 3.17 | 3.23, 3.44 |
| rin_pfet_pair_cc_w1_l1_f8 | 7, 7 | 9.01, 7.25 | 8.59, 8.59 |
| rin_pfet_pair_cc_w2_l0p5_f6 | 6, 6 | 8.33, 7.34 | 8.08, 8.51 |

The drain columns count the outer column beyond each end dummy, because the dummy ties it to the drain column next to it. In rin_nfet_pair_id_w2_l0p5_f2, DA holds four columns of 0.64 um by 2 um (1.28 um2 each) and DB one.

We read three things from the table:

- A single ABBA row always gives DA three columns more than DB, one drain column and the two outer columns, and more wiring besides. The interdigitated pair matches its currents but not its drain capacitance.
- The common-centroid pairs have equal drain columns, but with both bus sets in one order the DB buses of the two rows lie side by side, while the DA buses each lie beside other nets. DA then carried up to 1.76 fF more.
- With the second set exchanged, a pair of four or eight fingers per device is balanced exactly. Its rows read the same both ways (ABBA over BAAB), so a half turn of the cell with A and B exchanged gives the same cell, joiners and buses included. With two or six fingers per device a row does not read the same both ways (AB, ABBAAB), the half turn does not hold, and 0.21 fF and 0.43 fF remain.
