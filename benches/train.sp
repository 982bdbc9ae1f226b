* Channel 1 MHz pulse train and threshold staircase

.param ibias27=17.5n charge=1.602177e-19 q=1000 period=1 baseline_start=0
* The default gmin of 1e-12 S across the junctions adds about 0.2 pA to the current
* through Mf at tt, 27 C, twice the detector's leakage.
.option gmin=1e-15 method=gear

* CHANNEL AT 100 FA
* ITH is held at the value calibrated for the process corner, IBIAS follows its PTAT
* law, and both pin sources feed from the VDD source, so that its current counts them.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xdut in out dout en ibias ith vdd 0 rin_channel
Cdet in 0 20f
Ileak 0 in 100f
Iq 0 in PULSE(0 {q*charge/1n} 1u 0.1n 0.1n 0.9n {period})
Bib vdd ibias I={ibias27*(temper+273.15)/300.15*0.5*(1+tanh((v(vdd,ibias)-0.1)/0.025))}
Bith vdd ith I={ith*0.5*(1+tanh((v(vdd,ith)-0.1)/0.025))}
Cdout dout 0 5f
Rdout dout 0 1G

* The baseline filter starts each transient at baseline_start, which the control block
* sets to the quiet level, then to its level under the train.
.ic v(xdut.baseline)={baseline_start}

.control
set num_threads=1
let quiet = 0
let supply = 0
let sustained = 0
let low = 0
let high = 512
let k = 0
let middle = 0
let charge_e = 0
let start = 0
let stop = 0
let threshold = 0
let missed = 0

* QUIET LEVEL
op
let quiet = v(xdut.baseline)
let supply = v(vdd)
alterparam baseline_start = $&quiet

* THRESHOLD
* Staircase of charges 5 e- apart from 0 to 2560 e-, searched by halving for the smallest
* charge that gives a DOUT edge. Each run is one pulse from the quiet operating point.
alterparam period = 1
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

* SUSTAINED LEVEL
* Eight pulses of 1000 e- at 1 MHz with the filter at its quiet level. The filter's input
* settles within a few periods, and its mean over the last period is the level that the
* filter holds under a long train. The filter resistor is taken as linear, because that
* input moves by less than a thermal voltage.
alterparam q = 1000
alterparam period = 1u
reset
tran 2n 9u
meas tran sustained_level avg v(xdut.clip_out) from=8u to=9u
let sustained = sustained_level
alterparam baseline_start = $&sustained

* TRAIN
* Twenty pulses of 1000 e- at 1 MHz from the sustained level. A pulse is missed when DOUT
* stays under half the supply in its period.
reset
tran 2n 21u
let k = 0
while k < 20
  let start = 1u + k * 1u
  let stop = start + 0.99u
  meas tran top max v(dout) from=$&start to=$&stop
  if top < supply / 2
    let missed = missed + 1
  end
  let k = k + 1
end
meas tran current avg i(Vdd) from=1u to=21u

let supply_ua = -current * 1e6
let shift_mv = (sustained - quiet) * 1e3
echo "threshold_e = $&threshold"
echo "missed = $&missed"
echo "supply_ua = $&supply_ua"
echo "reference_shift_mv = $&shift_mv"
.endc
.end
