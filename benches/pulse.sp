* Channel pulse response, baseline return and leakage tolerance

.param ibias27=17.5n charge=1.602177e-19
* The default gmin of 1e-12 S across the junctions adds about 0.2 pA to the current
* through Mf at tt, 27 C, twice the detector's leakage.
.option gmin=1e-15 method=gear

* BIAS
* IBIAS follows its PTAT law. ITH is constant, at the value calibrated for the process
* corner. Each pin source loses compliance in the last 0.2 V below VDD, as the
* periphery's PMOS mirror does. DOUT drives 5 fF, the input of a counter stage.
Vdd vdd 0 {vdd}
Vddlow vddlow 0 {vdd}
Ven en 0 {vdd}

* CHANNEL AT 100 FA
Xlow in_low out_low dout_low en ibias_low ith_low vddlow 0 rin_channel
Cdet_low in_low 0 20f
Ileak_low 0 in_low 100f
Iq1_low 0 in_low PULSE(0 {1000*charge/1n} 2u 0.1n 0.1n 0.9n 1)
Iq4_low 0 in_low PULSE(0 {4000*charge/1n} 12u 0.1n 0.1n 0.9n 1)
Bib_low vddlow ibias_low I={ibias27*(temper+273.15)/300.15*0.5*(1+tanh((v(vddlow,ibias_low)-0.1)/0.025))}
Bith_low vddlow ith_low I={ith*0.5*(1+tanh((v(vddlow,ith_low)-0.1)/0.025))}
Cdout_low dout_low 0 5f
Rdout_low dout_low 0 1G

* CHANNEL AT 10 PA
Xhigh in_high out_high dout_high en ibias_high ith_high vdd 0 rin_channel
Cdet_high in_high 0 20f
Ileak_high 0 in_high 10p
Iq1_high 0 in_high PULSE(0 {1000*charge/1n} 2u 0.1n 0.1n 0.9n 1)
Bib_high vdd ibias_high I={ibias27*(temper+273.15)/300.15*0.5*(1+tanh((v(vdd,ibias_high)-0.1)/0.025))}
Bith_high vdd ith_high I={ith*0.5*(1+tanh((v(vdd,ith_high)-0.1)/0.025))}
Cdout_high dout_high 0 5f
Rdout_high dout_high 0 1G

.control
save i(Vddlow) @m.xlow.xmf.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xlow.xmpz.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xlow.xmclamp1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xlow.xmrfs.msky130_fd_pr__pfet_g5v0d10v5[id] v(out_high) @m.xlow.xmpreload.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xlow.xmshload.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xlow.xmoutfeed.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xlow.xmtoload.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xlow.xmtodivider.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xlow.xmtocopy.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xlow.xmtosink.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xlow.xmrfssink.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xlow.xmtofeedback.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xlow.xmtoreplica.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xlow.xmstand8.msky130_fd_pr__pfet_g5v0d10v5[id] v(in_low) v(xlow.preamp_out) v(xlow.shaper_in) v(out_low) v(xlow.out_replica) v(xlow.mrfs_gate) v(xlow.feedback_gate) v(xlow.preamp_copy) @m.xlow.xmin.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xlow.xmin.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xlow.xmpreload.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xlow.xmpreload.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xlow.xmf.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xlow.xmf.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xlow.xmpz.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xlow.xmpz.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xlow.xms.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xlow.xms.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xlow.xmshload.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xlow.xmshload.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xlow.xmoutfeed.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xlow.xmoutfeed.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xlow.xmrfssink.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xlow.xmrfssink.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xlow.xmtoload.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xlow.xmtoload.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xlow.xmtodivider.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xlow.xmtodivider.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xlow.xmtosink.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xlow.xmtosink.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xlow.xmtocopy.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xlow.xmtocopy.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xlow.xmtofeedback.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xlow.xmtofeedback.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xlow.xmtoreplica.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xlow.xmtoreplica.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xlow.xmstand8.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xlow.xmstand8.msky130_fd_pr__pfet_g5v0d10v5[vdsat] v(dout_low) @m.xlow.xmd1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xlow.xmd1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xlow.xmd2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xlow.xmd2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xlow.xmc.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xlow.xmc.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xlow.xmcp1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xlow.xmcp1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xlow.xmcp2.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xlow.xmcp2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
tran 1n 17u

* PULSE FIGURES
meas tran base1 find v(out_low) at=1.99u
meas tran peak1 max v(out_low) from=2u to=4u
meas tran time1 max_at v(out_low) from=2u to=4u
meas tran base4 find v(out_low) at=11.99u
meas tran peak4 max v(out_low) from=12u to=14u
meas tran above4 max v(out_low) from=13.5u to=17u
meas tran below4 min v(out_low) from=13.5u to=17u
let peaking = (time1 - 2u) * 1e9
let gain = (peak1 - base1) * 1e6 / 1000
let over = abs(above4 - base4)
let under = abs(below4 - base4)
let return = 100 * (over + under + abs(over - under)) / 2 / (peak4 - base4)  $ larger excursion over the 4000 e- height
echo "peaking_ns = $&peaking"
echo "gain_uv_per_e = $&gain"
echo "return_pct = $&return"

* DOUT
* A sign error in the threshold leaves every figure above as it is, so DOUT is printed
* before the first pulse and during the 1000 e- pulse.
meas tran doutzero max v(dout_low) from=0.5u to=1.99u
meas tran doutpulse max v(dout_low) from=2u to=5u
echo "dout_zero_v = $&doutzero"
echo "dout_1000_v = $&doutpulse"

* LEAKAGE
meas tran leakybase find v(out_high) at=1.99u
meas tran leakypeak max v(out_high) from=2u to=4u
let shift = (leakybase - base1) * 1e3
let leakygain = 100 * ((leakypeak - leakybase) / (peak1 - base1) - 1)
echo "leak_shift_mv = $&shift"
echo "leak_gain_pct = $&leakygain"

* OPERATING POINT
let level = v(in_low)[0]
echo "op_in_v = $&level"
let level = v(xlow.preamp_out)[0]
echo "op_preamp_out_v = $&level"
let level = v(xlow.shaper_in)[0]
echo "op_shaper_in_v = $&level"
let level = v(out_low)[0]
echo "op_out_v = $&level"
let level = v(xlow.out_replica)[0]
echo "op_out_replica_v = $&level"
let level = v(xlow.mrfs_gate)[0]
echo "op_mrfs_gate_v = $&level"
let level = v(xlow.feedback_gate)[0]
echo "op_feedback_gate_v = $&level"
let level = v(xlow.preamp_copy)[0]
echo "op_preamp_copy_v = $&level"
let level = abs(@m.xlow.xmpreload.msky130_fd_pr__pfet_g5v0d10v5[id][0]) * 1e+09
echo "op_preamp_na = $&level"
let level = abs(@m.xlow.xmshload.msky130_fd_pr__pfet_g5v0d10v5[id][0]) * 1e+09
echo "op_shaper_na = $&level"
let level = abs(@m.xlow.xmoutfeed.msky130_fd_pr__pfet_g5v0d10v5[id][0]) * 1e+09
echo "op_out_replica_na = $&level"
let level = abs(@m.xlow.xmtoload.msky130_fd_pr__nfet_g5v0d10v5[id][0]) * 1e+09
echo "op_load_bias_na = $&level"
let level = abs(@m.xlow.xmtodivider.msky130_fd_pr__nfet_g5v0d10v5[id][0]) * 1e+09
echo "op_divider_na = $&level"
let level = abs(@m.xlow.xmtocopy.msky130_fd_pr__pfet_g5v0d10v5[id][0]) * 1e+09
echo "op_preamp_copy_na = $&level"
let level = abs(@m.xlow.xmtosink.msky130_fd_pr__pfet_g5v0d10v5[id][0]) * 1e+09
echo "op_replica_sink_na = $&level"
let level = abs(@m.xlow.xmrfssink.msky130_fd_pr__nfet_g5v0d10v5[id][0]) * 1e+09
echo "op_mrfs_replica_na = $&level"
let level = abs(@m.xlow.xmtofeedback.msky130_fd_pr__nfet_g5v0d10v5[id][0]) * 1e+09
echo "op_feedback_divider_na = $&level"
let level = abs(@m.xlow.xmtoreplica.msky130_fd_pr__pfet_g5v0d10v5[id][0]) * 1e+12
echo "op_mf_replica_pa = $&level"
let level = abs(@m.xlow.xmstand8.msky130_fd_pr__pfet_g5v0d10v5[id][0]) * 1e+12
echo "op_standing_pa = $&level"
let level = abs(@m.xlow.xmf.msky130_fd_pr__nfet_g5v0d10v5[id][0]) * 1e12
echo "op_mf_pa = $&level"
let level = abs(@m.xlow.xmpz.msky130_fd_pr__nfet_g5v0d10v5[id][0]) * 1e12
echo "op_mpz_pa = $&level"
let level = abs(@m.xlow.xmclamp1.msky130_fd_pr__nfet_g5v0d10v5[id][0]) * 1e12
echo "op_clamp_pa = $&level"
let level = abs(@m.xlow.xmrfs.msky130_fd_pr__pfet_g5v0d10v5[id][0]) * 1e12
echo "op_mrfs_pa = $&level"
let level = abs(i(Vddlow)[0]) * 1e9
echo "op_vdd_na = $&level"

* SATURATION
* Drain-source voltage over saturation voltage, least over the operating point and both pulses
let sat = abs(@m.xlow.xmin.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xlow.xmin.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin = vecmin(sat) * 1e3
echo "sat_in_mv = $&margin"
let sat = abs(@m.xlow.xmpreload.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xlow.xmpreload.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin = vecmin(sat) * 1e3
echo "sat_preload_mv = $&margin"
let sat = abs(@m.xlow.xmf.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xlow.xmf.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin = vecmin(sat) * 1e3
echo "sat_f_mv = $&margin"
let sat = abs(@m.xlow.xmpz.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xlow.xmpz.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin = vecmin(sat) * 1e3
echo "sat_pz_mv = $&margin"
let sat = abs(@m.xlow.xms.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xlow.xms.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin = vecmin(sat) * 1e3
echo "sat_shaper_mv = $&margin"
let sat = abs(@m.xlow.xmshload.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xlow.xmshload.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin = vecmin(sat) * 1e3
echo "sat_shload_mv = $&margin"
let sat = abs(@m.xlow.xmoutfeed.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xlow.xmoutfeed.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin = vecmin(sat) * 1e3
echo "sat_outfeed_mv = $&margin"
let sat = abs(@m.xlow.xmrfssink.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xlow.xmrfssink.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin = vecmin(sat) * 1e3
echo "sat_rfssink_mv = $&margin"
let sat = abs(@m.xlow.xmtoload.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xlow.xmtoload.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin = vecmin(sat) * 1e3
echo "sat_toload_mv = $&margin"
let sat = abs(@m.xlow.xmtodivider.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xlow.xmtodivider.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin = vecmin(sat) * 1e3
echo "sat_todivider_mv = $&margin"
let sat = abs(@m.xlow.xmtosink.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xlow.xmtosink.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin = vecmin(sat) * 1e3
echo "sat_tosink_mv = $&margin"
let sat = abs(@m.xlow.xmtocopy.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xlow.xmtocopy.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin = vecmin(sat) * 1e3
echo "sat_tocopy_mv = $&margin"
let sat = abs(@m.xlow.xmtofeedback.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xlow.xmtofeedback.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin = vecmin(sat) * 1e3
echo "sat_tofeedback_mv = $&margin"
let sat = abs(@m.xlow.xmtoreplica.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xlow.xmtoreplica.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin = vecmin(sat) * 1e3
echo "sat_toreplica_mv = $&margin"
let sat = abs(@m.xlow.xmstand8.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xlow.xmstand8.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin = vecmin(sat) * 1e3
echo "sat_stand_mv = $&margin"
* Followers and comparator pair at the operating point only, because the pair switches
* each side off in turn and the clipping follower is cut off while it slews.
let sat = abs(@m.xlow.xmd1.msky130_fd_pr__pfet_g5v0d10v5[vds][0]) - abs(@m.xlow.xmd1.msky130_fd_pr__pfet_g5v0d10v5[vdsat][0])
let margin = sat * 1e3
echo "sat_d1_mv = $&margin"
let sat = abs(@m.xlow.xmd2.msky130_fd_pr__pfet_g5v0d10v5[vds][0]) - abs(@m.xlow.xmd2.msky130_fd_pr__pfet_g5v0d10v5[vdsat][0])
let margin = sat * 1e3
echo "sat_d2_mv = $&margin"
let sat = abs(@m.xlow.xmc.msky130_fd_pr__pfet_g5v0d10v5[vds][0]) - abs(@m.xlow.xmc.msky130_fd_pr__pfet_g5v0d10v5[vdsat][0])
let margin = sat * 1e3
echo "sat_c_mv = $&margin"
let sat = abs(@m.xlow.xmcp1.msky130_fd_pr__nfet_g5v0d10v5[vds][0]) - abs(@m.xlow.xmcp1.msky130_fd_pr__nfet_g5v0d10v5[vdsat][0])
let margin = sat * 1e3
echo "sat_cp1_mv = $&margin"
let sat = abs(@m.xlow.xmcp2.msky130_fd_pr__nfet_g5v0d10v5[vds][0]) - abs(@m.xlow.xmcp2.msky130_fd_pr__nfet_g5v0d10v5[vdsat][0])
let margin = sat * 1e3
echo "sat_cp2_mv = $&margin"
.endc
.end
