# Mismatch of a finger-form device

The cell netlists write a multi-finger device as one kit instance of one finger with m copies. In the kit's mismatch corners an instance draws its own random threshold, scaled by 1/sqrt(w l mult), and the m copies of ngspice share that one draw. Without mult the copies therefore carry the mismatch of a single finger, while the extracted layout has m fingers that each draw their own.

The deck compares four ways of writing an nfet_g5v0d10v5 of eight fingers, w = 0.42 um and l = 0.5 um, at Vgs = 1.0 V and Vds = 1.65 V in the tt_mm section, over 100 samples with seed 5.

| Instance | Drain current sigma over mean |
| --- | --- |
| w = 0.42, m = 8 | 11.5 % |
| w = 0.42, mult = 8, m = 8 | 4.14 % |
| w = 3.36, nf = 8 | 3.82 % |
| Eight separate instances of w = 0.42 (as extracted) | 4.04 % |

We write mult equal to m in the cell netlists and in the devices deck, which is also how the kit's own xschem symbols write a transistor. The channel netlist must do the same.

Run from this folder:

```sh
cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit
ngspice -b finger_mismatch.sp
```
