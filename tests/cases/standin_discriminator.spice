* Discriminator deck stand-in with a known response

.subckt rin_channel IN OUT DOUT EN IBIAS ITH VDD VSS
Rin IN VSS 1G
Cin IN VSS 5f
Rbias IBIAS VSS 10Meg
Rith ITH VSS 1Meg
Rdd VDD VSS 3.3Meg
Bout OUT VSS V = 0.9 + v(IN, VSS)

* HIGH-PASS OF IN
* DOUT sees IN less a 200 ns lowpass of it, so that each pulse of a train gives its own edge
* although IN keeps rising through the 1 GOhm.
Bcopy copy VSS V = v(IN, VSS)
Rslow copy slow 200k
Cslow slow VSS 1p

* DISCRIMINATOR
Bdout DOUT VSS V = v(VDD, VSS) * 0.5 * (1 + tanh((v(IN, slow) - 0.4 * v(ITH, VSS)) / 5u))

* BASELINE
Bclip clip_out VSS V = 0.9 + v(IN, VSS)
Rbaseline clip_out baseline 1Meg
Cbaseline baseline VSS 1p
.ends rin_channel
