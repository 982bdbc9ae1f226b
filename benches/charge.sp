* Channel peak against charge

.param ibias27=17.5n charge=1.602177e-19
* The default gmin of 1e-12 S across the junctions adds about 0.2 pA to the current
* through Mf at tt, 27 C, twice the detector's leakage.
.option gmin=1e-15 method=gear

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* ONE CHANNEL A CHARGE
X250 in250 out250 dout250 en ibias250 ith250 vdd 0 rin_channel
Cdet250 in250 0 20f
Ileak250 0 in250 100f
Iq250 0 in250 PULSE(0 {250*charge/1n} 2u 0.1n 0.1n 0.9n 1)
Bib250 vdd ibias250 I={ibias27*(temper+273.15)/300.15*0.5*(1+tanh((v(vdd,ibias250)-0.1)/0.025))}
Bith250 vdd ith250 I={ith*0.5*(1+tanh((v(vdd,ith250)-0.1)/0.025))}
Cdout250 dout250 0 5f
Rdout250 dout250 0 1G

X500 in500 out500 dout500 en ibias500 ith500 vdd 0 rin_channel
Cdet500 in500 0 20f
Ileak500 0 in500 100f
Iq500 0 in500 PULSE(0 {500*charge/1n} 2u 0.1n 0.1n 0.9n 1)
Bib500 vdd ibias500 I={ibias27*(temper+273.15)/300.15*0.5*(1+tanh((v(vdd,ibias500)-0.1)/0.025))}
Bith500 vdd ith500 I={ith*0.5*(1+tanh((v(vdd,ith500)-0.1)/0.025))}
Cdout500 dout500 0 5f
Rdout500 dout500 0 1G

X1000 in1000 out1000 dout1000 en ibias1000 ith1000 vdd 0 rin_channel
Cdet1000 in1000 0 20f
Ileak1000 0 in1000 100f
Iq1000 0 in1000 PULSE(0 {1000*charge/1n} 2u 0.1n 0.1n 0.9n 1)
Bib1000 vdd ibias1000 I={ibias27*(temper+273.15)/300.15*0.5*(1+tanh((v(vdd,ibias1000)-0.1)/0.025))}
Bith1000 vdd ith1000 I={ith*0.5*(1+tanh((v(vdd,ith1000)-0.1)/0.025))}
Cdout1000 dout1000 0 5f
Rdout1000 dout1000 0 1G

X2000 in2000 out2000 dout2000 en ibias2000 ith2000 vdd 0 rin_channel
Cdet2000 in2000 0 20f
Ileak2000 0 in2000 100f
Iq2000 0 in2000 PULSE(0 {2000*charge/1n} 2u 0.1n 0.1n 0.9n 1)
Bib2000 vdd ibias2000 I={ibias27*(temper+273.15)/300.15*0.5*(1+tanh((v(vdd,ibias2000)-0.1)/0.025))}
Bith2000 vdd ith2000 I={ith*0.5*(1+tanh((v(vdd,ith2000)-0.1)/0.025))}
Cdout2000 dout2000 0 5f
Rdout2000 dout2000 0 1G

X4000 in4000 out4000 dout4000 en ibias4000 ith4000 vdd 0 rin_channel
Cdet4000 in4000 0 20f
Ileak4000 0 in4000 100f
Iq4000 0 in4000 PULSE(0 {4000*charge/1n} 2u 0.1n 0.1n 0.9n 1)
Bib4000 vdd ibias4000 I={ibias27*(temper+273.15)/300.15*0.5*(1+tanh((v(vdd,ibias4000)-0.1)/0.025))}
Bith4000 vdd ith4000 I={ith*0.5*(1+tanh((v(vdd,ith4000)-0.1)/0.025))}
Cdout4000 dout4000 0 5f
Rdout4000 dout4000 0 1G

.control
save v(out250) v(out500) v(out1000) v(out2000) v(out4000)
tran 1n 5u
meas tran base250 find v(out250) at=1.99u
meas tran top250 max v(out250) from=2u to=5u
let peak250 = (top250 - base250) * 1e3
echo "peak_250_mv = $&peak250"
meas tran base500 find v(out500) at=1.99u
meas tran top500 max v(out500) from=2u to=5u
let peak500 = (top500 - base500) * 1e3
echo "peak_500_mv = $&peak500"
meas tran base1000 find v(out1000) at=1.99u
meas tran top1000 max v(out1000) from=2u to=5u
let peak1000 = (top1000 - base1000) * 1e3
echo "peak_1000_mv = $&peak1000"
meas tran base2000 find v(out2000) at=1.99u
meas tran top2000 max v(out2000) from=2u to=5u
let peak2000 = (top2000 - base2000) * 1e3
echo "peak_2000_mv = $&peak2000"
meas tran base4000 find v(out4000) at=1.99u
meas tran top4000 max v(out4000) from=2u to=5u
let peak4000 = (top4000 - base4000) * 1e3
echo "peak_4000_mv = $&peak4000"
.endc
.end
