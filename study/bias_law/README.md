# Bias law and branch currents

The scan runs the sizing script on changed copies of channel/design.yaml and prints one table row for each combination. Each argument names a key of the design by its dotted path and the values to try. The shaper and preamplifier loads follow their amplifier's current. The lcapy comparison is left out, because it does not enter any row.

```sh
python3 -m study.bias_law.scan ibias.ptat_share=0,0.25,0.5,0.75,1.0
python3 -m study.bias_law.scan devices.preamp_input.current=320e-9,380e-9,450e-9 devices.shaper_finger.current=70e-9,80e-9
python3 -m study.bias_law.scan branches.comparator_tail=100e-9,50e-9 ibias.current=50e-9,20e-9 branches.load_bias=50e-9,20e-9
```

Each row gives the range of the 1000 e- peaking time over the nine points, the least gain, the largest ENC and return, the largest supply current, the lowest MRfs gate above VSS, the threshold range, the least threshold floor, the 1000 e- peak at ss, 85 C less its threshold and a 55 mV rise of the baseline reference, and the largest calibrated ITH. doc/sizing.md quotes the scans that set the committed design, run on its device table.
