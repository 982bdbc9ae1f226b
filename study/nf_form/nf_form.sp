* One multi-finger instance against its fingers, thick-oxide nfet
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

Vg g 0 1.0
Vd d 0 1.65

* ONE INSTANCE, W TOTAL, NF = 8
Vone d one 0
Xone one g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=8

* EIGHT FINGERS OF W = 1
Vfingers d fingers 0
Xfingers fingers g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 m=8

.control
set num_threads=1
op
let excess = 100 * (i(Vone) / i(Vfingers) - 1)
echo "one_ua = $&i(Vone)"
echo "fingers_ua = $&i(Vfingers)"
echo "excess_pct = $&excess"
.endc
.end
