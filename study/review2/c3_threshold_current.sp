* threshold current for 97 mV at the shaper output, tt 27 C 3.3 V
.include tt_models.spice
.temp 27

Vdd vdd 0 3.3
Vbaseline g1 0 0.7
Vsignal g2 0 0.7

* FOLLOWERS, N-WELL AT VDD
Isignal vdd s2 20n
Xsignal 0 g2 s2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1
Ireference vdd s1 40n
Xreference 0 g1 s1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1

* FOLLOWERS, N-WELL AT SOURCE
Isignal_tied vdd t2 20n
Xsignal_tied 0 g2 t2 t2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1
Ireference_tied vdd t1 40n
Xreference_tied 0 g1 t1 t1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1

.control
set num_threads=1
let gain_uv = 170

* THRESHOLD AT ITH = 20 NA
op
let same_gate_mv = 1000*(v(s1) - v(s2))
let same_gate_e = 1000*same_gate_mv/gain_uv
echo "same_gate_mv = $&same_gate_mv"
echo "same_gate_e = $&same_gate_e"

* TRIP POINT AT OUT
* The signal follower gains less than 1, so OUT must rise by more than the gate-source difference to trip.
dc Vsignal 0.7 0.9 0.1m
let trip = v(s2) - v(s1)
let trip_tied = v(t2) - v(t1)
meas dc trip_gate find v-sweep when trip=0
meas dc trip_tied_gate find v-sweep when trip_tied=0
let out_mv = 1000*(trip_gate - 0.7)
let out_e = 1000*out_mv/gain_uv
let out_tied_mv = 1000*(trip_tied_gate - 0.7)
echo "trip_out_mv = $&out_mv"
echo "trip_out_e = $&out_e"
echo "trip_out_tied_mv = $&out_tied_mv"

* ITH FOR A 97 MV GATE-SOURCE DIFFERENCE
dc Ireference 20n 1u 0.1n
let difference = v(s1) - v(s2)
meas dc same_gate_reference find i-sweep when difference=0.097
let ith_same_gate_na = 1e9*same_gate_reference - 20
let extra_same_gate_na = 2*(ith_same_gate_na - 20)
echo "ith_same_gate_na = $&ith_same_gate_na"
echo "extra_supply_same_gate_na = $&extra_same_gate_na"

* ITH FOR A 97 MV RISE AT OUT
alter Vsignal dc = 0.797
dc Ireference 20n 1u 0.1n
let trip = v(s2) - v(s1)
meas dc trip_reference find i-sweep when trip=0
let ith_na = 1e9*trip_reference - 20
let extra_na = 2*(ith_na - 20)
echo "ith_na = $&ith_na"
echo "extra_supply_na = $&extra_na"
dc Ireference_tied 20n 1u 0.1n
let trip_tied = v(t2) - v(t1)
meas dc trip_tied_reference find i-sweep when trip_tied=0
let ith_tied_na = 1e9*trip_tied_reference - 20
echo "ith_tied_na = $&ith_tied_na"
.endc
.end
