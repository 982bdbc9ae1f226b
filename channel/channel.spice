* Photon-counting channel of rinprim, preamplifier, shaper and discriminator

.subckt rin_channel IN OUT DOUT EN IBIAS ITH VDD VSS

* BIAS REFERENCE
* Sixteen fingers, because this diode's offset moves every branch of the channel at once.
XMref IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 mult=16 m=16
XMtoload load_bias IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 mult=15 m=15
XMtodivider divider IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 mult=4 m=4

* LOAD BIAS
* Three stacks of three units carry the current of one unit with nine units of area, so
* the diode matches its 36 load units without drawing more current. The stacks share
* their middle nodes.
XMloadbias load_bias load_bias load_bias_low VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 mult=3 m=3
XMloadbias2 load_bias_low load_bias load_bias_high VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 mult=3 m=3
XMloadbias3 load_bias_high load_bias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 mult=3 m=3

* REPLICA DIVIDER
* One divider unit is an eighth of four reference fingers' current. The sink of the
* feedback divider is mirrored from replica_sink.
XMdivider divider divider VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 mult=8 m=8
XMtosink replica_sink divider VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 mult=1 m=1
XMsink replica_sink replica_sink VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 mult=1 m=1
XMtocopy preamp_copy divider VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 mult=4 m=4

* FEEDBACK DIVIDER
XMtofeedback feedback_divider replica_sink VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 mult=1 m=1
XMfeedback feedback_divider feedback_divider VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 mult=16 m=16
XMtoreplica feedback_gate feedback_divider VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 mult=1 m=1

* STANDING CURRENT INTO IN
* Eight units in series give an eighth of a divider unit, a few pA. At 85 C the
* junction of Mf on IN leaks almost the whole 100 fA of the detector, and without
* this current Mf would carry nothing and the preamplifier could latch high.
XMstand1 standing1 feedback_divider VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 mult=1 m=1
XMstand2 standing2 feedback_divider standing1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 mult=1 m=1
XMstand3 standing3 feedback_divider standing2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 mult=1 m=1
XMstand4 standing4 feedback_divider standing3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 mult=1 m=1
XMstand5 standing5 feedback_divider standing4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 mult=1 m=1
XMstand6 standing6 feedback_divider standing5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 mult=1 m=1
XMstand7 standing7 feedback_divider standing6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 mult=1 m=1
XMstand8 IN feedback_divider standing7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 mult=1 m=1

* PREAMPLIFIER
XMin preamp_out IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 mult=1 m=1
XMpreload preamp_out load_bias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 mult=16 m=16
XCf IN preamp_out sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07 m=1
XMf IN feedback_gate preamp_out VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.151 pd=1.56 as=0.151 ps=1.56 nf=1 mult=1 m=1

* CLAMP
* Two diodes in series, so that the clamp stays well under the Mf current with
* IN 0.16 to 0.23 V above the preamplifier output.
XMclamp1 IN IN clamp_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.151 pd=1.56 as=0.151 ps=1.56 nf=1 mult=1 m=1
XMclamp2 clamp_mid clamp_mid preamp_out VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.151 pd=1.56 as=0.151 ps=1.56 nf=1 mult=1 m=1

* MF GATE
* The copy of the input device at under a hundredth of its current sits about 0.2 V
* under IN, so that Mf and Mpz stay in saturation.
XMcopy preamp_copy preamp_copy VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 mult=1 m=1
XMreplica feedback_gate feedback_gate preamp_copy VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.151 pd=1.56 as=0.151 ps=1.56 nf=1 mult=1 m=1
XCgate feedback_gate VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1

* POLE-ZERO NETWORK
XCpz shaper_in preamp_out sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7 m=1
XMpz shaper_in feedback_gate preamp_out VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.151 pd=1.56 as=0.151 ps=1.56 nf=1 mult=11 m=11

* SHAPER
* MRfs is eight units drawn in one row, so that each drain is shared by two fingers and
* half of it is written on each. Its drain junctions lie across Cfs.
XMs OUT shaper_in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 nf=1 mult=8 m=8
XMshload OUT load_bias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 mult=16 m=16
XCfs shaper_in OUT sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
XMrfs shaper_in mrfs_gate OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.0755 pd=0.78 as=0.0755 ps=0.78 nf=1 mult=8 m=8

* MRFS GATE
* Two shaper fingers at the shaper's finger current copy the OUT baseline. The MRfs
* replica is 28 units of the MRfs geometry, so the eight MRfs units at its gate-source
* voltage carry two sevenths of the replica current. Its sink is four stacks of two
* reference fingers, the W/L of two fingers, so it carries IBIAS / 8 (2.19 nA at 27 C).
XMoutrep out_replica out_replica VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 nf=1 mult=2 m=2
XMoutfeed out_replica load_bias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 mult=4 m=4
XMrfsrep mrfs_gate mrfs_gate out_replica out_replica sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.151 pd=1.56 as=0.151 ps=1.56 nf=1 mult=28 m=28
XMrfssink mrfs_gate IBIAS rfs_sink_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 mult=4 m=4
XMrfssink2 rfs_sink_mid IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 mult=4 m=4
XCrfsgate mrfs_gate VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1

* DISCRIMINATOR BIAS
* Stacks of two l = 20 units put these mirrors in moderate inversion, where a threshold
* offset moves their current about a third as much as in weak inversion.
XMtodisc disc_p IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 mult=8 m=8
XMdiscbias disc_p disc_p disc_p_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=1 m=1
XMdiscbias2 disc_p_mid disc_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=1 m=1
XMtodiscsink disc_n disc_p todiscsink_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=1 m=1
XMtodiscsink2 todiscsink_mid disc_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=1 m=1
XMdiscsink disc_n disc_n disc_n_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=2 m=2
XMdiscsink2 disc_n_mid disc_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=2 m=2

* SWITCHING BIAS
* Short diodes bias the comparator tail and the DOUT inverter, because a long device in
* triode on a switching node couples its whole channel to its gate line.
XMtofastn fast_n disc_p tofastn_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=2 m=2
XMtofastn2 tofastn_mid disc_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=2 m=2
XMfastn fast_n fast_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 mult=4 m=4
XMtofastp fast_p disc_n tofastp_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=2 m=2
XMtofastp2 tofastp_mid disc_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=2 m=2
XMfastp fast_p fast_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 mult=2 m=2
* The DOUT inverter kicks both lines at each count, and the tail shares fast_n, so each
* line is held by a plate.
XCfastn fast_n VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
XCfastp fast_p VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1

* THRESHOLD CURRENT
* Md1 carries four times the ITH pin current, so the calibrated ITH stays small.
XMith ITH ITH ith_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=4 m=4
XMith2 ith_mid ITH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=4 m=4
XMithcopy ith_p ITH ithcopy_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=4 m=4
XMithcopy2 ithcopy_mid ITH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=4 m=4
XMithp ith_p ith_p ithp_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=1 m=1
XMithp2 ithp_mid ith_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=1 m=1
XMithref reference ith_p ithref_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=4 m=4
XMithref2 ithref_mid ith_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=4 m=4

* SIGNAL FOLLOWER
* Md1 and Md2 sit each in an n-well on its own source, which takes the body effect out of
* the follower gain and bootstraps the gate's capacitance on OUT.
XMd2src signal disc_p d2src_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=4 m=4
XMd2src2 d2src_mid disc_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=4 m=4
XMd2 VSS OUT signal signal sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 mult=1 m=1

* CLIPPING FOLLOWER
* Mc carries a quarter of Md2's current onto a 5 um plate, so it slews on a rising OUT
* and follows a falling one. Mc2, a copy of Mc at the same current, brings its output
* back down to the level of OUT. Mc is kept small, because it does not bootstrap its gate
* while it slews.
XMcsrc clip disc_p csrc_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=1 m=1
XMcsrc2 csrc_mid disc_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=1 m=1
XCclip clip VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
XMc VSS OUT clip VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 mult=1 m=1
XMc2 clip_out clip_out clip VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 mult=1 m=1
XMcsink clip_out disc_n csink_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=1 m=1
XMcsink2 csink_mid disc_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=1 m=1

* BASELINE FILTER
* Two MRfs units in series at the MRfs gate, about 0.6 GOhm, with their n-well on the
* driven side, so that the filter node leaks only to clip_out.
XMrb baseline_mid mrfs_gate clip_out clip_out sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 mult=1 m=1
XMrb2 baseline mrfs_gate baseline_mid clip_out sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 mult=1 m=1
XCb baseline VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1

* REFERENCE FOLLOWER
XMd1src reference disc_p d1src_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=4 m=4
XMd1src2 d1src_mid disc_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 mult=4 m=4
XMd1 VSS baseline reference reference sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 mult=1 m=1

* COMPARATOR
* The cross-coupled loads are 1.25 times the diodes, which gives about 8 mV of hysteresis.
XMtail tail fast_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2 nf=1 mult=6 m=6
XMcp1 cmp_ref reference tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 mult=1 m=1
XMcp2 cmp_sig signal tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 mult=1 m=1
XMload1 cmp_ref cmp_ref VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 mult=1 m=1
XMload2 cmp_sig cmp_sig VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 mult=1 m=1
XMcross1 cmp_ref cmp_sig VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.525 l=4 nf=1 mult=1 m=1
XMcross2 cmp_sig cmp_ref VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.525 l=4 nf=1 mult=1 m=1

* OUTPUT STAGE
* Half copies of the two load diodes pull hit_b down and up, so hit_b draws no current
* at rest and each edge is limited to the comparator's own current.
XMout hit_d cmp_sig VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 mult=1 m=1
XMhitd hit_d hit_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 mult=1 m=1
XMpull hit_b hit_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 mult=4 m=4
XMup hit_b cmp_ref VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 mult=1 m=1

* DOUT INVERTER
* Starved to about 35 nA a side, because hit_b crosses the middle of the supply slowly.
XMdoutlimp dout_p fast_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 mult=16 m=16
XMdoutp DOUT hit_b dout_p VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 mult=1 m=1
XMdoutn DOUT hit_b dout_n VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 mult=1 m=1
XMdoutlimn dout_n fast_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 mult=16 m=16

.ends rin_channel
