* Photon-counting channel of rinprim, preamplifier and shaper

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
XCout OUT VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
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

.ends rin_channel
