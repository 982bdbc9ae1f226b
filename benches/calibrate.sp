* Channel threshold current for the nominal threshold charge

.param ibias27=17.5n charge=1.602177e-19 q=570 ith=10n
* The default gmin of 1e-12 S across the junctions adds about 0.2 pA to the current
* through Mf at tt, 27 C, twice the detector's leakage.
.option gmin=1e-15 method=gear

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xdut in out dout en ibias ith vdd 0 rin_channel
Cdet in 0 20f
Ileak 0 in 100f
Iq 0 in PULSE(0 {q*charge/1n} 1u 0.1n 0.1n 0.9n 1)
Bib vdd ibias I={ibias27*(temper+273.15)/300.15*0.5*(1+tanh((v(vdd,ibias)-0.1)/0.025))}
Bith vdd ith I={ith*0.5*(1+tanh((v(vdd,ith)-0.1)/0.025))}
Cdout dout 0 5f
Rdout dout 0 1G

.control
set num_threads=1
let threshold_e = 570
let low = 0
let high = 40n
let steps = 12
let k = 0

* SEARCH
* The largest ITH at which the threshold charge still gives a DOUT edge, by halving the
* range 12 times. Each run starts from the operating point.
while k < steps
  let middle = (low + high) / 2
  alterparam ith = $&middle
  alterparam q = $&threshold_e
  reset
  tran 2n 3u
  meas tran top max v(dout) from=1u to=3u
  meas tran supply find v(vdd) at=1u
  if top > supply / 2
    let low = middle
  else
    let high = middle
  end
  let k = k + 1
end

* ONE STEP BELOW
* At the ITH found, a charge 5 e- under the threshold must give no edge.
let below_e = threshold_e - 5
alterparam ith = $&low
alterparam q = $&below_e
reset
tran 2n 3u
meas tran below max v(dout) from=1u to=3u

let ith_na = 1e9 * (low + high) / 2
let step_na = 1e9 * (high - low)
let range_na = 40
let below_v = below
echo "ith_na = $&ith_na"
echo "step_na = $&step_na"
echo "range_na = $&range_na"
echo "below_v = $&below_v"
.endc
.end
