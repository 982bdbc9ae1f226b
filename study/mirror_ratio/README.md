# Mirror ratio over size and ratio

The scan finds where the mirror generator holds mirror_ratio (1 % at tt, ss and ff) outside the sweep. It holds 132 mirrors in mirrors.yaml: both device types, l = 0.5, 1 and 4 um, fingers of 0.42, 2, 5 and 10 um, and ratios of 1, 4, 8, 16 and 32 with the default two-finger reference, and twelve more at l = 0.5 um with an eight-finger reference. We ran it on commit 5bb20f6 in a copy of the project, with the case file copied over tests/cases/mirrors.yaml:

```sh
python3 -m rinprim.cells.sweep && make cells
signoff run signoff/primitives.toml --only drc,lvs,pex,spec
for corner in tt ss ff; do
  grep '^ratio_error_pct' build/signoff/primitives/spec/mirrors/$corner/run.log | awk '{print $3}' > $corner.txt
done
python3 -m rinprim list tests/cases/mirrors.yaml | paste - tt.txt ss.txt ff.txt
```

Every cell passed drc in Magic and KLayout, lvs and pex. Six cells, eleven figures, missed mirror_ratio, all of them nfet mirrors with 330 um or more of finger width in one row and l under 4 um:

| Cell | Finger width in the row (um) | tt (%) | ss (%) | ff (%) |
| --- | --- | --- | --- | --- |
| st_nfet_mirror_w5_l0p5_r32 | 330 | 1.33 | 0.99 | 1.64 |
| st_nfet_mirror_w10_l0p5_r32 | 660 | 2.59 | 1.94 | 3.22 |
| st_nfet_mirror_w10_l1_r32 | 660 | 0.98 | 0.81 | 1.15 |
| st_nfet_mirror_w2_l0p5_r32_ref8 | 528 | 0.75 | 0.44 | 1.15 |
| st_nfet_mirror_w10_l0p5_r16_ref8 | 1360 | 0.70 | 0.41 | 1.09 |
| st_nfet_mirror_w10_l0p5_r32_ref8 | 2640 | 2.68 | 1.72 | 3.95 |

We read three things from the scan:

- The error grows with the current that the row carries. At the deck's bias an nfet of l = 0.5 um carries about 19 uA per um of width at ff and the pfet about 4 uA (one 1 um device of each in ngspice with the kit's ff models), so the 330 um nfet mirror carries over 6 mA along its source and output buses. Every pfet mirror passes (0.54 % at worst, 2640 um at l = 0.5 um). Every nfet mirror of 300 um or less passes (0.65 % at worst, w = 2 um and ratio 32 at l = 0.5 um), and two larger ones pass too (w = 10 um and ratio 16 at 0.89 %, and the eight-finger reference below).
- A longer gate lowers the current and the error with it. At l = 4 um every mirror of the scan passes, the worst at 0.75 %.
- With a reference of several units spread along the row, a mirror of eight times the fingers can hold the limit (w = 10 um, ratio 8 with an eight-finger reference, 720 um, 0.16 %), because the reference then sees the same source drop as its outputs.

These six cells are the scan's listed misses. Mirrors of that size carry milliamperes at the deck's bias, which none of the channel's bias mirrors does, and such a mirror should be split into several rows or drawn at a longer gate.

mirrors.ratio_error_pct of every cell, in %:

| Cell | tt | ss | ff |
| --- | --- | --- | --- |
| st_nfet_mirror_w0p42_l0p5_r1 | 0.013 | 0.007 | 0.020 |
| st_nfet_mirror_w0p42_l0p5_r4 | 0.091 | 0.063 | 0.119 |
| st_nfet_mirror_w0p42_l0p5_r8 | 0.037 | 0.026 | 0.048 |
| st_nfet_mirror_w0p42_l0p5_r16 | 0.012 | 0.007 | 0.017 |
| st_nfet_mirror_w0p42_l0p5_r32 | 0.116 | 0.079 | 0.158 |
| st_nfet_mirror_w2_l0p5_r1 | 0.005 | 0.002 | 0.008 |
| st_nfet_mirror_w2_l0p5_r4 | 0.059 | 0.042 | 0.074 |
| st_nfet_mirror_w2_l0p5_r8 | 0.005 | 0.003 | 0.008 |
| st_nfet_mirror_w2_l0p5_r16 | 0.123 | 0.086 | 0.160 |
| st_nfet_mirror_w2_l0p5_r32 | 0.505 | 0.354 | 0.653 |
| st_nfet_mirror_w5_l0p5_r1 | 0.001 | 0.002 | 0.002 |
| st_nfet_mirror_w5_l0p5_r4 | 0.045 | 0.035 | 0.054 |
| st_nfet_mirror_w5_l0p5_r8 | 0.068 | 0.050 | 0.086 |
| st_nfet_mirror_w5_l0p5_r16 | 0.351 | 0.262 | 0.437 |
| st_nfet_mirror_w5_l0p5_r32 | 1.327 | 0.992 | 1.644 |
| st_nfet_mirror_w10_l0p5_r1 | 0.011 | 0.010 | 0.010 |
| st_nfet_mirror_w10_l0p5_r4 | 0.019 | 0.015 | 0.020 |
| st_nfet_mirror_w10_l0p5_r8 | 0.171 | 0.126 | 0.215 |
| st_nfet_mirror_w10_l0p5_r16 | 0.712 | 0.530 | 0.888 |
| st_nfet_mirror_w10_l0p5_r32 | 2.593 | 1.942 | 3.216 |
| st_nfet_mirror_w0p42_l1_r1 | 0.002 | 0.001 | 0.004 |
| st_nfet_mirror_w0p42_l1_r4 | 0.076 | 0.054 | 0.101 |
| st_nfet_mirror_w0p42_l1_r8 | 0.035 | 0.025 | 0.047 |
| st_nfet_mirror_w0p42_l1_r16 | 0.007 | 0.005 | 0.010 |
| st_nfet_mirror_w0p42_l1_r32 | 0.034 | 0.024 | 0.047 |
| st_nfet_mirror_w2_l1_r1 | 0.000 | 0.001 | 0.000 |
| st_nfet_mirror_w2_l1_r4 | 0.059 | 0.047 | 0.072 |
| st_nfet_mirror_w2_l1_r8 | 0.017 | 0.014 | 0.021 |
| st_nfet_mirror_w2_l1_r16 | 0.035 | 0.028 | 0.043 |
| st_nfet_mirror_w2_l1_r32 | 0.182 | 0.143 | 0.222 |
| st_nfet_mirror_w5_l1_r1 | 0.005 | 0.004 | 0.005 |
| st_nfet_mirror_w5_l1_r4 | 0.054 | 0.044 | 0.063 |
| st_nfet_mirror_w5_l1_r8 | 0.003 | 0.003 | 0.004 |
| st_nfet_mirror_w5_l1_r16 | 0.109 | 0.089 | 0.128 |
| st_nfet_mirror_w5_l1_r32 | 0.451 | 0.370 | 0.533 |
| st_nfet_mirror_w10_l1_r1 | 0.010 | 0.008 | 0.011 |
| st_nfet_mirror_w10_l1_r4 | 0.051 | 0.042 | 0.060 |
| st_nfet_mirror_w10_l1_r8 | 0.040 | 0.033 | 0.047 |
| st_nfet_mirror_w10_l1_r16 | 0.253 | 0.208 | 0.298 |
| st_nfet_mirror_w10_l1_r32 | 0.984 | 0.812 | 1.155 |
| st_nfet_mirror_w0p42_l4_r1 | 0.001 | 0.001 | 0.000 |
| st_nfet_mirror_w0p42_l4_r4 | 0.014 | 0.010 | 0.019 |
| st_nfet_mirror_w0p42_l4_r8 | 0.006 | 0.004 | 0.007 |
| st_nfet_mirror_w0p42_l4_r16 | 0.003 | 0.002 | 0.004 |
| st_nfet_mirror_w0p42_l4_r32 | 0.024 | 0.018 | 0.031 |
| st_nfet_mirror_w2_l4_r1 | 0.001 | 0.001 | 0.002 |
| st_nfet_mirror_w2_l4_r4 | 0.012 | 0.010 | 0.013 |
| st_nfet_mirror_w2_l4_r8 | 0.001 | 0.001 | 0.001 |
| st_nfet_mirror_w2_l4_r16 | 0.028 | 0.024 | 0.032 |
| st_nfet_mirror_w2_l4_r32 | 0.122 | 0.105 | 0.140 |
| st_nfet_mirror_w5_l4_r1 | 0.004 | 0.004 | 0.005 |
| st_nfet_mirror_w5_l4_r4 | 0.010 | 0.009 | 0.011 |
| st_nfet_mirror_w5_l4_r8 | 0.014 | 0.012 | 0.015 |
| st_nfet_mirror_w5_l4_r16 | 0.080 | 0.071 | 0.090 |
| st_nfet_mirror_w5_l4_r32 | 0.331 | 0.291 | 0.370 |
| st_nfet_mirror_w10_l4_r1 | 0.009 | 0.008 | 0.009 |
| st_nfet_mirror_w10_l4_r4 | 0.005 | 0.005 | 0.006 |
| st_nfet_mirror_w10_l4_r8 | 0.035 | 0.031 | 0.039 |
| st_nfet_mirror_w10_l4_r16 | 0.168 | 0.150 | 0.187 |
| st_nfet_mirror_w10_l4_r32 | 0.677 | 0.604 | 0.751 |
| st_nfet_mirror_w2_l0p5_r8_ref8 | 0.012 | 0.002 | 0.030 |
| st_nfet_mirror_w2_l0p5_r16_ref8 | 0.160 | 0.089 | 0.259 |
| st_nfet_mirror_w2_l0p5_r32_ref8 | 0.746 | 0.441 | 1.150 |
| st_nfet_mirror_w10_l0p5_r8_ref8 | 0.076 | 0.025 | 0.159 |
| st_nfet_mirror_w10_l0p5_r16_ref8 | 0.697 | 0.411 | 1.087 |
| st_nfet_mirror_w10_l0p5_r32_ref8 | 2.680 | 1.720 | 3.951 |
| st_pfet_mirror_w0p42_l0p5_r1 | 0.005 | 0.003 | 0.009 |
| st_pfet_mirror_w0p42_l0p5_r4 | 0.074 | 0.036 | 0.118 |
| st_pfet_mirror_w0p42_l0p5_r8 | 0.035 | 0.017 | 0.056 |
| st_pfet_mirror_w0p42_l0p5_r16 | 0.011 | 0.005 | 0.017 |
| st_pfet_mirror_w0p42_l0p5_r32 | 0.019 | 0.009 | 0.032 |
| st_pfet_mirror_w2_l0p5_r1 | 0.003 | 0.002 | 0.006 |
| st_pfet_mirror_w2_l0p5_r4 | 0.037 | 0.020 | 0.058 |
| st_pfet_mirror_w2_l0p5_r8 | 0.013 | 0.007 | 0.020 |
| st_pfet_mirror_w2_l0p5_r16 | 0.013 | 0.007 | 0.021 |
| st_pfet_mirror_w2_l0p5_r32 | 0.079 | 0.042 | 0.125 |
| st_pfet_mirror_w5_l0p5_r1 | 0.001 | 0.001 | 0.003 |
| st_pfet_mirror_w5_l0p5_r4 | 0.026 | 0.013 | 0.045 |
| st_pfet_mirror_w5_l0p5_r8 | 0.002 | 0.001 | 0.003 |
| st_pfet_mirror_w5_l0p5_r16 | 0.038 | 0.019 | 0.067 |
| st_pfet_mirror_w5_l0p5_r32 | 0.164 | 0.079 | 0.284 |
| st_pfet_mirror_w10_l0p5_r1 | 0.001 | 0.000 | 0.000 |
| st_pfet_mirror_w10_l0p5_r4 | 0.018 | 0.009 | 0.032 |
| st_pfet_mirror_w10_l0p5_r8 | 0.011 | 0.005 | 0.020 |
| st_pfet_mirror_w10_l0p5_r16 | 0.074 | 0.035 | 0.135 |
| st_pfet_mirror_w10_l0p5_r32 | 0.291 | 0.136 | 0.524 |
| st_pfet_mirror_w0p42_l1_r1 | 0.002 | 0.004 | 0.003 |
| st_pfet_mirror_w0p42_l1_r4 | 0.043 | 0.023 | 0.071 |
| st_pfet_mirror_w0p42_l1_r8 | 0.021 | 0.011 | 0.035 |
| st_pfet_mirror_w0p42_l1_r16 | 0.009 | 0.005 | 0.014 |
| st_pfet_mirror_w0p42_l1_r32 | 0.002 | 0.001 | 0.004 |
| st_pfet_mirror_w2_l1_r1 | 0.001 | 0.002 | 0.001 |
| st_pfet_mirror_w2_l1_r4 | 0.018 | 0.009 | 0.033 |
| st_pfet_mirror_w2_l1_r8 | 0.008 | 0.004 | 0.014 |
| st_pfet_mirror_w2_l1_r16 | 0.000 | 0.000 | 0.000 |
| st_pfet_mirror_w2_l1_r32 | 0.015 | 0.007 | 0.027 |
| st_pfet_mirror_w5_l1_r1 | 0.000 | 0.001 | 0.000 |
| st_pfet_mirror_w5_l1_r4 | 0.010 | 0.005 | 0.021 |
| st_pfet_mirror_w5_l1_r8 | 0.003 | 0.002 | 0.007 |
| st_pfet_mirror_w5_l1_r16 | 0.005 | 0.002 | 0.009 |
| st_pfet_mirror_w5_l1_r32 | 0.026 | 0.012 | 0.052 |
| st_pfet_mirror_w10_l1_r1 | 0.000 | 0.001 | 0.001 |
| st_pfet_mirror_w10_l1_r4 | 0.007 | 0.003 | 0.015 |
| st_pfet_mirror_w10_l1_r8 | 0.001 | 0.000 | 0.002 |
| st_pfet_mirror_w10_l1_r16 | 0.010 | 0.004 | 0.020 |
| st_pfet_mirror_w10_l1_r32 | 0.042 | 0.019 | 0.088 |
| st_pfet_mirror_w0p42_l4_r1 | 0.009 | 0.016 | 0.005 |
| st_pfet_mirror_w0p42_l4_r4 | 0.007 | 0.004 | 0.011 |
| st_pfet_mirror_w0p42_l4_r8 | 0.003 | 0.002 | 0.005 |
| st_pfet_mirror_w0p42_l4_r16 | 0.001 | 0.000 | 0.001 |
| st_pfet_mirror_w0p42_l4_r32 | 0.003 | 0.002 | 0.005 |
| st_pfet_mirror_w2_l4_r1 | 0.005 | 0.011 | 0.003 |
| st_pfet_mirror_w2_l4_r4 | 0.003 | 0.001 | 0.005 |
| st_pfet_mirror_w2_l4_r8 | 0.001 | 0.000 | 0.002 |
| st_pfet_mirror_w2_l4_r16 | 0.001 | 0.001 | 0.002 |
| st_pfet_mirror_w2_l4_r32 | 0.008 | 0.004 | 0.014 |
| st_pfet_mirror_w5_l4_r1 | 0.004 | 0.008 | 0.001 |
| st_pfet_mirror_w5_l4_r4 | 0.001 | 0.001 | 0.003 |
| st_pfet_mirror_w5_l4_r8 | 0.000 | 0.000 | 0.000 |
| st_pfet_mirror_w5_l4_r16 | 0.003 | 0.001 | 0.005 |
| st_pfet_mirror_w5_l4_r32 | 0.012 | 0.006 | 0.024 |
| st_pfet_mirror_w10_l4_r1 | 0.002 | 0.005 | 0.000 |
| st_pfet_mirror_w10_l4_r4 | 0.001 | 0.000 | 0.002 |
| st_pfet_mirror_w10_l4_r8 | 0.001 | 0.000 | 0.001 |
| st_pfet_mirror_w10_l4_r16 | 0.005 | 0.002 | 0.010 |
| st_pfet_mirror_w10_l4_r32 | 0.022 | 0.010 | 0.043 |
| st_pfet_mirror_w2_l0p5_r8_ref8 | 0.004 | 0.003 | 0.004 |
| st_pfet_mirror_w2_l0p5_r16_ref8 | 0.016 | 0.006 | 0.034 |
| st_pfet_mirror_w2_l0p5_r32_ref8 | 0.094 | 0.042 | 0.181 |
| st_pfet_mirror_w10_l0p5_r8_ref8 | 0.004 | 0.003 | 0.001 |
| st_pfet_mirror_w10_l0p5_r16_ref8 | 0.045 | 0.017 | 0.109 |
| st_pfet_mirror_w10_l0p5_r32_ref8 | 0.252 | 0.107 | 0.539 |
