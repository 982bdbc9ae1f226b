* Match deck stand-in with a known response

.subckt rin_channel IN OUT DOUT EN IBIAS ITH VDD VSS
.param tau=120n
.func shape(x) {max(x, 0) / tau * exp(1 - max(x, 0) / tau)}
Rin IN VSS 1G
Cin IN VSS 100p
Rbias IBIAS VSS 10Meg
Rith ITH VSS 10Meg
Bout OUT VSS V = 0.9 + v(IN, VSS) + (1 + 10 * v(IN, VSS)) * (0.15 * shape(time - 0.2u) + 0.6 * shape(time - 10.2u) + 0.09 * shape(time - 15.2u)) + 0.003 * 0.5 * (1 + tanh((time - 11.2u) / 10n))
.ends rin_channel
