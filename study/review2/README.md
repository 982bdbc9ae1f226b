# Discriminator cases of the second review

The second review of the plan raised three cases against the discriminator. We ran the shortest ngspice deck that decides each one, on the kit's continuous models at tt, 27 C and 3.3 V with ngspice 45. Every follower is a sky130_fd_pr__pfet_g5v0d10v5 with w = 1 um and l = 4 um, its gate at 0.7 V (an OUT baseline inside the plan's range), its drain at VSS and its n-well at VDD unless stated. The case 1 deck takes its mismatch samples with seed 5.

Each deck runs from this folder in a few seconds:

```
cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit
ngspice -b c1_threshold_mismatch.sp
ngspice -b c2_baseline_train.sp
ngspice -b c3_threshold_current.sp
```

## Results

| Case | Run | Figure | Holds |
| --- | --- | --- | --- |
| C1. Precharge leaves the threshold wrong after enable | `ngspice -b c1_threshold_mismatch.sp`. Operating point of a 20 nA and a 40 nA follower, then 40 mismatch samples of the pair | Threshold 33.8 mV. One follower's gate-source voltage has a sigma of 5.6 mV, so three such devices give 9.7 mV and the follower pair 7.2 mV | In part. The claimed 15 to 20 mV is 1.6 to 2.1 sigma of three devices, but the threshold is 33.8 mV, not 25 mV |
| C2. Sustained counting raises the baseline reference | `ngspice -b c2_baseline_train.sp`. Follower at 40 nA on 10 fF, 5 us of a 1 MHz train of 170 mV pulses, fifth period measured | The output peak is 95 % (triangle) and 98 % (CR-RC2 shape) of the 137.7 mV static response. The mean output over the period sits 54.9 mV (triangle) and 32.8 mV (CR-RC2 shape) above its baseline | Yes. The 70 mV figure is the triangle's mean at the input |
| C3. The budgeted ITH gives only about 150 e- | `ngspice -b c3_threshold_current.sp`. DC sweeps of the signal follower's gate and of the reference follower's current | At ITH = 20 nA, OUT must rise 41.6 mV (245 e- at 170 uV/e-) to trip. ITH = 66 nA gives 97 mV (570 e-), for 92 nA more supply current | Yes, with 245 e- in place of 150 e- |

## Notes

- At 20 and 40 nA the followers are in moderate inversion (gm/Id of 17.9 /V at 20 nA, from the case 1 deck), so the gate-source difference is 33.8 mV rather than n Ut ln 2.
- With its n-well at VDD a follower has a gain of 0.81 (137.7 mV out for 170 mV in, case 2 deck). The threshold at OUT is therefore the gate-source difference divided by 0.81, which is why 33.8 mV becomes 41.6 mV. Read as a plain gate-source difference (199 e- at 20 nA), 97 mV would need ITH = 92 nA and 144 nA more supply current. With the n-well tied to the source the trip point is 43.2 mV at 20 nA and ITH = 64 nA, so the choice of well connection hardly moves the answer.
- The kit's mismatch coefficient for this device is 12 mV um, marked as estimated in the model file. The sigma of 40 samples is itself uncertain by about 11 %.
- In case 1 the precharge error acts on the reference, so its share of the threshold falls as ITH rises. With ITH = 66 nA a two-sigma error of the three devices (19 mV at the followers, 24 mV at OUT) is a quarter of the 97 mV threshold.
- In case 2 the follower tracks both pulse shapes within its gain, so Md1 does not clip at 40 nA. The reference rise of 32.8 to 54.9 mV at the followers equals or exceeds the 33.8 mV threshold at 1 MHz. A CR-RC2 pulse with its peak at 130 ns holds less area than the triangle, hence the lower figure. Raising ITH as in case 3 puts 86 nA in Md1, which then follows the pulse even more closely.
- The extra supply current counts both the ITH input branch and its copy in Md1 with 1:1 mirrors, 2 x (66 - 20) nA.
