* Noise deck stand-in with a known response

.subckt rin_channel IN OUT DOUT EN IBIAS ITH VDD VSS
.param tau=120n
.func shape(x) {max(x, 0) / tau * exp(1 - max(x, 0) / tau)}
Rin IN VSS 1G
Cin IN VSS 100p
Rbias IBIAS VSS 10Meg
Rith ITH VSS 10Meg
Bsig signal VSS V = 0.9 + 1m * v(IN, VSS) + 0.02 * shape(time - 2u)
Rnoise signal OUT 1Meg
Cnoise OUT VSS 1f
.ends rin_channel
