* Channel threshold in one mismatch sample

.param ibias27=17.5n charge=1.602177e-19 q=570
* The default gmin of 1e-12 S across the junctions adds about 0.2 pA to the current
* through Mf at tt, 27 C, twice the detector's leakage.
.option gmin=1e-15 method=gear

* CHANNEL AT 100 FA
* ITH is held at the value calibrated on the nominal channel for the process corner, so
* that the sample's own offsets show in its threshold.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xdut in out dout en ibias ith vdd 0 rin_channel
Cdet in 0 20f
Ileak 0 in 100f
Iq 0 in PULSE(0 {q*charge/1n} 1u 0.1n 0.1n 0.9n 1)
Bib vdd ibias I={ibias27*(temper+273.15)/300.15*0.5*(1+tanh((v(vdd,ibias)-0.1)/0.025))}
Bith vdd ith_source I={ith*0.5*(1+tanh((v(vdd,ith_source)-0.1)/0.025))}
Vith ith_source ith 0
Cdout dout 0 5f
Rdout dout 0 1G

.control
set num_threads=1
let supply = 0
let ith_na = 0
let low = 0
let high = 512
let k = 0
let middle = 0
let charge_e = 0
let threshold = 0

* SETTLED POINT
op
let supply = v(vdd)
let ith_na = i(Vith) * 1e9

* STAIRCASE
* Charges 5 e- apart from 0 to 2560 e-, searched by halving for the smallest charge that
* gives a DOUT edge. Each run is one pulse from the settled operating point.
while k < 9
  let middle = floor((low + high) / 2)
  let charge_e = 5 * middle
  alterparam q = $&charge_e
  reset
  tran 2n 3u
  meas tran top max v(dout) from=1u to=3u
  if top > supply / 2
    let high = middle
  else
    let low = middle
  end
  let k = k + 1
end
let threshold = 5 * high
echo "threshold_e = $&threshold"
echo "ith_na = $&ith_na"
.endc
.end
