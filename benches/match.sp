* Channel pulse figures for the mismatch samples

.param ibias27=17.5n charge=1.602177e-19 threshold=570
* The default gmin of 1e-12 S across the junctions adds about 0.2 pA to the current
* through Mf at tt, 27 C, twice the detector's leakage.
.option gmin=1e-15 method=gear

* CHANNEL AT 100 FA
* The 4000 e- pulse follows the 1000 e- pulse by 10 us, as in the pulse deck, because
* the preamplifier's state after the first pulse moves the return of the second by about
* a tenth. The pulse of the nominal threshold charge comes last.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xdut in out dout en ibias ith vdd 0 rin_channel
Cdet in 0 20f
Ileak 0 in 100f
Iq1 0 in PULSE(0 {1000*charge/1n} 0.2u 0.1n 0.1n 0.9n 1)
Iq4 0 in PULSE(0 {4000*charge/1n} 10.2u 0.1n 0.1n 0.9n 1)
Iqth 0 in PULSE(0 {threshold*charge/1n} 15.2u 0.1n 0.1n 0.9n 1)
Bib vdd ibias I={ibias27*(temper+273.15)/300.15*0.5*(1+tanh((v(vdd,ibias)-0.1)/0.025))}
Bith vdd ith I={ith*0.5*(1+tanh((v(vdd,ith)-0.1)/0.025))}
Cdout dout 0 5f
Rdout dout 0 1G

.control
save v(out)
tran 1n 16u

* FIGURES
meas tran base1 find v(out) at=0.19u
meas tran peak1 max v(out) from=0.2u to=2.2u
meas tran time1 max_at v(out) from=0.2u to=2.2u
meas tran base4 find v(out) at=10.19u
meas tran peak4 max v(out) from=10.2u to=12.2u
meas tran above4 max v(out) from=11.7u to=15.2u
meas tran below4 min v(out) from=11.7u to=15.2u
meas tran baseth find v(out) at=15.19u
meas tran peakth max v(out) from=15.2u to=16u
let peaking = (time1 - 0.2u) * 1e9
let gain = (peak1 - base1) * 1e6 / 1000
let over = abs(above4 - base4)
let under = abs(below4 - base4)
let return = 100 * (over + under + abs(over - under)) / 2 / (peak4 - base4)  $ larger excursion over the 4000 e- height
let thpeak = (peakth - baseth) * 1e3
echo "peaking_ns = $&peaking"
echo "gain_uv_per_e = $&gain"
echo "return_pct = $&return"
echo "threshold_peak_mv = $&thpeak"
.endc
.end
