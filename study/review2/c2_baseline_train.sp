* reference follower on a 1 MHz pulse train, tt 27 C 3.3 V
.include tt_models.spice
.temp 27

Vdd vdd 0 3.3

* TRIANGLE INPUT
Vtriangle in_triangle 0 PULSE(0.7 0.87 0 130n 670n 1p 1u)
Itriangle vdd out_triangle 40n
Xtriangle 0 in_triangle out_triangle vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1
Ctriangle out_triangle 0 10f

* CR-RC2 INPUT
* Peak of 170 mV at 130 ns into each 1 us period, 1.6 uV left at the next period.
Bshaped in_shaped 0 V = 0.7 + 0.17*pow((time - 1u*floor(time/1u))/130n, 2)*exp(2 - 2*(time - 1u*floor(time/1u))/130n)
Ishaped vdd out_shaped 40n
Xshaped 0 in_shaped out_shaped vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1
Cshaped out_shaped 0 10f

.control
set num_threads=1

* STATIC RESPONSE TO 170 MV
dc Vtriangle 0.7 0.87 0.17
let static_mv = 1000*(v(out_triangle)[1] - v(out_triangle)[0])
echo "static_step_mv = $&static_mv"

* FIFTH PERIOD OF THE TRAIN
tran 1n 5u 0 1n
foreach shape triangle shaped
  meas tran base find v(out_$shape) at=0
  meas tran input_mean avg v(in_$shape) from=4u to=5u
  meas tran output_mean avg v(out_$shape) from=4u to=5u
  meas tran output_peak max v(out_$shape) from=4u to=5u
  let input_mean_mv = 1000*(input_mean - 0.7)
  let output_mean_mv = 1000*(output_mean - base)
  let output_peak_mv = 1000*(output_peak - base)
  let follow_pct = 100*output_peak_mv/dc1.static_mv
  echo "{$shape}.input_mean_mv = $&input_mean_mv"
  echo "{$shape}.output_mean_mv = $&output_mean_mv"
  echo "{$shape}.output_peak_mv = $&output_peak_mv"
  echo "{$shape}.peak_of_static_pct = $&follow_pct"
end
.endc
.end
