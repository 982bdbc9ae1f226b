# One multi-finger instance against its own fingers

The kit computes the corner shift of a thick-oxide device's threshold from the instance's w, which for a multi-finger instance is the total width. Magic extracts a drawn multi-finger device as one device per finger, each with the finger's width. An instance with nf = 8 and its eight extracted fingers therefore carry different currents at ss and ff, although they are the same device.

The deck compares sky130_fd_pr__nfet_g5v0d10v5 with w = 8 um, l = 0.5 um and nf = 8 against eight fingers of w = 1 um, at Vgs = 1.0 V and Vds = 1.65 V, 27 C.

| Section of sky130.lib.spice | One instance (uA) | Eight fingers (uA) | Excess of the instance |
| --- | --- | --- | --- |
| tt | 70.31 | 70.31 | 0.0 % |
| ss | 40.91 | 37.34 | +9.6 % |
| ff | 110.48 | 117.02 | -5.6 % |

Run from this folder, once per section:

```sh
cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit
sed "2s/ tt\$/ ss/" nf_form.sp > /tmp/nf_ss.sp && ngspice -b /tmp/nf_ss.sp
```

The .spiceinit matters because it sets ngbehavior=hsa, under which w is the total width of all fingers. Without it ngspice reads the same instance as a different device.

We draw the consequences in two places:

- The devices deck writes its kit reference as nf single fingers (m = nf), so that devices.id_error_pct measures the layout and not this model effect.
- A schematic that writes a multi-finger kit device as one instance with nf will disagree with its own extraction by this much at ss and ff. The channel netlist must write such devices in the finger form, w per finger with m, to keep its schematic and extracted simulations comparable. The cell netlists of the library are written that way.
