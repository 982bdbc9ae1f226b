# Cut columns of multi-finger devices

The scan decides when a source or drain column gets a second cut column, and checks that the generator stays clean and within device_current over sizes outside the sweep. It holds 107 thick-oxide devices in devices.yaml. Twelve-finger devices with dummies are scanned at l = 0.5, 0.6, 0.8, 0.995 and 1 um over widths from 0.42 to 3 um, and at l = 0.5 um up to 20 um. One to three fingers, with and without dummies, are scanned at l = 0.5 um and four widths from 0.42 to 0.965 um. Both device types are scanned.

We ran it on two commits, each in its own clean clone, with the case file copied over tests/cases/devices.yaml:

```sh
python3 -m rinprim.cells.sweep && make cells
signoff run signoff/primitives.toml --only drc,lvs,pex,spec
grep '^id_error_pct' build/signoff/primitives/spec/devices/ff/run.log | paste <(python3 -m rinprim list tests/cases/devices.yaml) -
```

The figures are printed in the order of the case file, once per corner (tt, ss and ff). Commit 0288efa has one cut column everywhere, with every count rounded down to an odd number, and a 0.23 um strap. Commit 8b56487 keeps two cuts, gives each gate its own cut column where there are two or more fingers and l is under 1 um, and widens the strap over such a column to 0.52 um.

| | 0288efa | 8b56487 |
| --- | --- | --- |
| drc, lvs, pex | 107 of 107 passed | 107 of 107 passed |
| device_current, figures over 2 % (of 321) | 47 | 2 |
| Cells over 2 % at ff | 32 | 1 |
| Worst figure | 3.93 % at ff, nfet, w = 0.965 um, l = 0.5 um, nf = 12 | 2.58 % at ff, nfet, w = 20 um, l = 0.5 um, nf = 12 |

We read four things from the scan:

- Every miss of the earlier drawing is at l = 0.5 um or 0.6 um, and every cell with l of 0.995 um or more stays under 1.4 %. With one cut column and the two-cut rule, l = 1 um gives 0.97 % at worst.
- The width alone does not order the error. At 0.965 um the earlier drawing had a single cut in each column and missed even with one finger (2.28 %), while the twelve-finger nfet at 1.5 um, with three cuts in each column, gave 2.25 %.
- Below 20 um, the worst cell of the new drawing is a width that holds one cut per cut column (0.42 to 0.625 um). It gives 1.64 %, a margin of 0.36 %.
- Wide fingers lose their current along the strap, which carries two fingers to the bus over the whole width. The twelve-finger nfet of 20 um at l = 0.5 um still misses with 2.58 % at ff and 2.15 % at tt, against 3.83 % before. Such a device should be drawn with more and narrower fingers (10 um gives 1.64 %).

device_current at each corner, in %:

| Cell | ff at 0288efa | tt | ss | ff |
| --- | --- | --- | --- | --- |
| st_nfet_w0p42_l0p5_nf12_dummies | 2.22 | 1.04 | 0.74 | 1.36 |
| st_nfet_w0p6_l0p5_nf12_dummies | 2.75 | 1.26 | 0.87 | 1.64 |
| st_nfet_w0p65_l0p5_nf12_dummies | 2.90 | 0.75 | 0.52 | 0.97 |
| st_nfet_w0p965_l0p5_nf12_dummies | 3.93 | 0.98 | 0.68 | 1.27 |
| st_nfet_w1p5_l0p5_nf12_dummies | 2.25 | 1.06 | 0.76 | 1.34 |
| st_nfet_w3_l0p5_nf12_dummies | 2.08 | 1.04 | 0.77 | 1.28 |
| st_nfet_w0p42_l0p995_nf12_dummies | 0.77 | 0.35 | 0.25 | 0.47 |
| st_nfet_w0p6_l0p995_nf12_dummies | 0.98 | 0.45 | 0.33 | 0.58 |
| st_nfet_w0p65_l0p995_nf12_dummies | 1.03 | 0.27 | 0.20 | 0.35 |
| st_nfet_w0p965_l0p995_nf12_dummies | 1.38 | 0.35 | 0.26 | 0.44 |
| st_nfet_w1p5_l0p995_nf12_dummies | 0.78 | 0.38 | 0.29 | 0.47 |
| st_nfet_w3_l0p995_nf12_dummies | 0.73 | 0.38 | 0.31 | 0.46 |
| st_nfet_w0p42_l1_nf12_dummies | 0.76 | 0.57 | 0.40 | 0.76 |
| st_nfet_w0p6_l1_nf12_dummies | 0.97 | 0.75 | 0.54 | 0.97 |
| st_nfet_w0p65_l1_nf12_dummies | 1.03 | 0.44 | 0.32 | 0.57 |
| st_nfet_w0p965_l1_nf12_dummies | 1.37 | 0.59 | 0.44 | 0.74 |
| st_nfet_w1p5_l1_nf12_dummies | 0.78 | 0.63 | 0.49 | 0.78 |
| st_nfet_w3_l1_nf12_dummies | 0.73 | 0.61 | 0.49 | 0.73 |
| st_nfet_w0p42_l0p5_nf1 | 1.33 | 1.02 | 0.72 | 1.33 |
| st_nfet_w0p42_l0p5_nf1_dummies | 1.32 | 1.02 | 0.72 | 1.32 |
| st_nfet_w0p42_l0p5_nf2 | 1.36 | 0.73 | 0.52 | 0.95 |
| st_nfet_w0p42_l0p5_nf2_dummies | 1.20 | 0.68 | 0.48 | 0.89 |
| st_nfet_w0p42_l0p5_nf3 | 2.05 | 0.97 | 0.69 | 1.26 |
| st_nfet_w0p42_l0p5_nf3_dummies | 2.04 | 0.96 | 0.68 | 1.25 |
| st_nfet_w0p6_l0p5_nf1 | 1.62 | 1.24 | 0.86 | 1.62 |
| st_nfet_w0p6_l0p5_nf1_dummies | 1.60 | 1.23 | 0.86 | 1.60 |
| st_nfet_w0p6_l0p5_nf2 | 1.66 | 0.84 | 0.58 | 1.10 |
| st_nfet_w0p6_l0p5_nf2_dummies | 1.45 | 0.77 | 0.53 | 1.01 |
| st_nfet_w0p6_l0p5_nf3 | 2.53 | 1.16 | 0.81 | 1.52 |
| st_nfet_w0p6_l0p5_nf3_dummies | 2.53 | 1.16 | 0.80 | 1.51 |
| st_nfet_w0p65_l0p5_nf1 | 1.70 | 0.78 | 0.54 | 1.02 |
| st_nfet_w0p65_l0p5_nf1_dummies | 1.68 | 0.73 | 0.51 | 0.95 |
| st_nfet_w0p65_l0p5_nf2 | 1.74 | 0.41 | 0.28 | 0.53 |
| st_nfet_w0p65_l0p5_nf2_dummies | 1.52 | 0.52 | 0.36 | 0.68 |
| st_nfet_w0p65_l0p5_nf3 | 2.66 | 0.64 | 0.44 | 0.84 |
| st_nfet_w0p65_l0p5_nf3_dummies | 2.66 | 0.69 | 0.47 | 0.90 |
| st_nfet_w0p965_l0p5_nf1 | 2.28 | 1.11 | 0.77 | 1.43 |
| st_nfet_w0p965_l0p5_nf1_dummies | 2.26 | 0.97 | 0.67 | 1.25 |
| st_nfet_w0p965_l0p5_nf2 | 2.33 | 0.58 | 0.40 | 0.75 |
| st_nfet_w0p965_l0p5_nf2_dummies | 2.03 | 0.64 | 0.44 | 0.82 |
| st_nfet_w0p965_l0p5_nf3 | 3.61 | 0.87 | 0.60 | 1.12 |
| st_nfet_w0p965_l0p5_nf3_dummies | 3.60 | 0.89 | 0.62 | 1.15 |
| st_pfet_w0p42_l0p5_nf12_dummies | 1.89 | 0.66 | 0.33 | 1.05 |
| st_pfet_w0p6_l0p5_nf12_dummies | 2.36 | 0.86 | 0.47 | 1.30 |
| st_pfet_w0p65_l0p5_nf12_dummies | 2.49 | 0.49 | 0.27 | 0.74 |
| st_pfet_w0p965_l0p5_nf12_dummies | 3.22 | 0.64 | 0.38 | 0.93 |
| st_pfet_w1p5_l0p5_nf12_dummies | 1.52 | 0.56 | 0.32 | 0.83 |
| st_pfet_w3_l0p5_nf12_dummies | 1.12 | 0.40 | 0.22 | 0.62 |
| st_pfet_w0p42_l0p995_nf12_dummies | 0.48 | 0.17 | 0.09 | 0.27 |
| st_pfet_w0p6_l0p995_nf12_dummies | 0.61 | 0.20 | 0.11 | 0.33 |
| st_pfet_w0p65_l0p995_nf12_dummies | 0.65 | 0.12 | 0.06 | 0.19 |
| st_pfet_w0p965_l0p995_nf12_dummies | 0.85 | 0.15 | 0.08 | 0.24 |
| st_pfet_w1p5_l0p995_nf12_dummies | 0.36 | 0.11 | 0.05 | 0.19 |
| st_pfet_w3_l0p995_nf12_dummies | 0.23 | 0.07 | 0.03 | 0.13 |
| st_pfet_w0p42_l1_nf12_dummies | 0.48 | 0.30 | 0.16 | 0.48 |
| st_pfet_w0p6_l1_nf12_dummies | 0.61 | 0.37 | 0.19 | 0.61 |
| st_pfet_w0p65_l1_nf12_dummies | 0.65 | 0.20 | 0.11 | 0.34 |
| st_pfet_w0p965_l1_nf12_dummies | 0.85 | 0.27 | 0.14 | 0.44 |
| st_pfet_w1p5_l1_nf12_dummies | 0.35 | 0.20 | 0.10 | 0.35 |
| st_pfet_w3_l1_nf12_dummies | 0.23 | 0.12 | 0.06 | 0.23 |
| st_pfet_w0p42_l0p5_nf1 | 1.11 | 0.69 | 0.34 | 1.11 |
| st_pfet_w0p42_l0p5_nf1_dummies | 1.10 | 0.69 | 0.34 | 1.10 |
| st_pfet_w0p42_l0p5_nf2 | 1.12 | 0.43 | 0.21 | 0.69 |
| st_pfet_w0p42_l0p5_nf2_dummies | 0.92 | 0.39 | 0.19 | 0.62 |
| st_pfet_w0p42_l0p5_nf3 | 1.75 | 0.62 | 0.31 | 0.98 |
| st_pfet_w0p42_l0p5_nf3_dummies | 1.75 | 0.62 | 0.30 | 0.98 |
| st_pfet_w0p6_l0p5_nf1 | 1.37 | 0.90 | 0.49 | 1.37 |
| st_pfet_w0p6_l0p5_nf1_dummies | 1.36 | 0.90 | 0.49 | 1.36 |
| st_pfet_w0p6_l0p5_nf2 | 1.39 | 0.54 | 0.29 | 0.82 |
| st_pfet_w0p6_l0p5_nf2_dummies | 1.14 | 0.47 | 0.26 | 0.72 |
| st_pfet_w0p6_l0p5_nf3 | 2.18 | 0.80 | 0.43 | 1.20 |
| st_pfet_w0p6_l0p5_nf3_dummies | 2.18 | 0.79 | 0.43 | 1.20 |
| st_pfet_w0p65_l0p5_nf1 | 1.44 | 0.53 | 0.29 | 0.80 |
| st_pfet_w0p65_l0p5_nf1_dummies | 1.43 | 0.51 | 0.28 | 0.77 |
| st_pfet_w0p65_l0p5_nf2 | 1.46 | 0.27 | 0.15 | 0.41 |
| st_pfet_w0p65_l0p5_nf2_dummies | 1.20 | 0.30 | 0.17 | 0.46 |
| st_pfet_w0p65_l0p5_nf3 | 2.30 | 0.44 | 0.24 | 0.66 |
| st_pfet_w0p65_l0p5_nf3_dummies | 2.30 | 0.46 | 0.25 | 0.69 |
| st_pfet_w0p965_l0p5_nf1 | 1.85 | 0.73 | 0.43 | 1.06 |
| st_pfet_w0p965_l0p5_nf1_dummies | 1.83 | 0.67 | 0.39 | 0.97 |
| st_pfet_w0p965_l0p5_nf2 | 1.90 | 0.38 | 0.22 | 0.55 |
| st_pfet_w0p965_l0p5_nf2_dummies | 1.55 | 0.37 | 0.22 | 0.55 |
| st_pfet_w0p965_l0p5_nf3 | 2.98 | 0.58 | 0.34 | 0.84 |
| st_pfet_w0p965_l0p5_nf3_dummies | 2.98 | 0.59 | 0.35 | 0.86 |
| st_nfet_w0p42_l0p6_nf12_dummies | 1.61 | 0.74 | 0.51 | 0.98 |
| st_nfet_w0p6_l0p6_nf12_dummies | 1.94 | 0.88 | 0.61 | 1.16 |
| st_nfet_w0p965_l0p6_nf12_dummies | 2.95 | 0.71 | 0.49 | 0.95 |
| st_nfet_w3_l0p6_nf12_dummies | 1.49 | 0.73 | 0.54 | 0.92 |
| st_nfet_w0p42_l0p8_nf12_dummies | 1.03 | 0.47 | 0.33 | 0.62 |
| st_nfet_w0p6_l0p8_nf12_dummies | 1.28 | 0.58 | 0.41 | 0.76 |
| st_nfet_w0p965_l0p8_nf12_dummies | 1.80 | 0.45 | 0.33 | 0.58 |
| st_nfet_w3_l0p8_nf12_dummies | 0.97 | 0.49 | 0.38 | 0.60 |
| st_nfet_w5_l0p5_nf12_dummies | 2.13 | 1.13 | 0.88 | 1.36 |
| st_nfet_w10_l0p5_nf12_dummies | 2.45 | 1.36 | 1.05 | 1.64 |
| st_pfet_w0p42_l0p6_nf12_dummies | 1.18 | 0.42 | 0.22 | 0.66 |
| st_pfet_w0p6_l0p6_nf12_dummies | 1.49 | 0.52 | 0.28 | 0.81 |
| st_pfet_w0p965_l0p6_nf12_dummies | 2.14 | 0.39 | 0.20 | 0.62 |
| st_pfet_w3_l0p6_nf12_dummies | 0.77 | 0.25 | 0.12 | 0.43 |
| st_pfet_w0p42_l0p8_nf12_dummies | 0.71 | 0.24 | 0.13 | 0.39 |
| st_pfet_w0p6_l0p8_nf12_dummies | 0.92 | 0.31 | 0.16 | 0.50 |
| st_pfet_w0p965_l0p8_nf12_dummies | 1.25 | 0.22 | 0.11 | 0.36 |
| st_pfet_w3_l0p8_nf12_dummies | 0.35 | 0.10 | 0.05 | 0.20 |
| st_pfet_w5_l0p5_nf12_dummies | 1.06 | 0.36 | 0.18 | 0.60 |
| st_pfet_w10_l0p5_nf12_dummies | 0.98 | 0.33 | 0.16 | 0.58 |
| st_nfet_w20_l0p5_nf12_dummies | 3.83 | 2.15 | 1.66 | 2.58 |
| st_nfet_w20_l0p5_nf1 | 1.75 | 1.46 | 1.13 | 1.75 |
| st_pfet_w20_l0p5_nf12_dummies | 1.22 | 0.42 | 0.20 | 0.74 |
