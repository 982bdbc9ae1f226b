* Channel equivalent noise charge

.param ibias27=17.5n charge=1.602177e-19 t0=2u
* The default gmin of 1e-12 S across the junctions adds about 0.2 pA to the current
* through Mf at tt, 27 C, twice the detector's leakage.
.option gmin=1e-15 method=gear

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xdut in out dout en ibias ith vdd 0 rin_channel
Cdet in 0 20f
Ileak 0 in 100f
Iq 0 in PULSE(0 {100*charge/1n} {t0} 0.1n 0.1n 0.9n 1) AC 1
Bib vdd ibias I={ibias27*(temper+273.15)/300.15*0.5*(1+tanh((v(vdd,ibias)-0.1)/0.025))}
Bith vdd ith I={ith*0.5*(1+tanh((v(vdd,ith)-0.1)/0.025))}
Cdout dout 0 5f
Rdout dout 0 1G

.control
noise v(out) Iq dec 20 1 1G
setplot noise2
let total = onoise_total
tran 1n 6u
meas tran base find v(out) at=1.99u
meas tran peak max v(out) from=2u to=5u
meas tran tpeak max_at v(out) from=2u to=5u
let perelectron = (peak - base) / 100
let enc = noise2.total / perelectron
let gain100 = perelectron * 1e6
let peaking100 = (tpeak - 2u) * 1e9
echo "enc_e = $&enc"
echo "gain100_uv_per_e = $&gain100"
echo "peaking100_ns = $&peaking100"
.endc
.end
