* Capacitance of the slow bias nodes

.param ibias27=17.5n
.option gmin=1e-15

* One node a run carries a 1 A AC probe, selected by node. The admittance of the node is
* then 1 / V, whose imaginary part over omega is its capacitance at that frequency.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xdut in out dout en ibias ith vdd 0 rin_channel
Cdet in 0 20f
Ileak 0 in 100f
Bib vdd ibias I={ibias27*(temper+273.15)/300.15*0.5*(1+tanh((v(vdd,ibias)-0.1)/0.025))}
Rith ith 0 1G
Rdout dout 0 1G

.control
ac lin 1 1Meg 1Meg
let admittance = 1 / v(xdut.probed)
let femto = imag(admittance) / (2 * pi * frequency) * 1e15
let real_ns = real(admittance) * 1e9
echo "c_1mhz_ff = $&femto"
echo "g_1mhz_ns = $&real_ns"
.endc
.end
