* follower threshold and gate-source mismatch, tt 27 C 3.3 V
.include tt_models.spice
.options seed=5
.temp 27

.subckt follower_pair g s20 s40 vdd
I20 vdd s20 20n
X20 0 g s20 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1
I40 vdd s40 40n
X40 0 g s40 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1
.ends

Vdd vdd 0 3.3
Vg g 0 0.7

* MISMATCH SAMPLES
* Each instance draws its own mismatch when the netlist is parsed, so one operating point gives all 40 samples.
X1 g a1 b1 vdd follower_pair
X2 g a2 b2 vdd follower_pair
X3 g a3 b3 vdd follower_pair
X4 g a4 b4 vdd follower_pair
X5 g a5 b5 vdd follower_pair
X6 g a6 b6 vdd follower_pair
X7 g a7 b7 vdd follower_pair
X8 g a8 b8 vdd follower_pair
X9 g a9 b9 vdd follower_pair
X10 g a10 b10 vdd follower_pair
X11 g a11 b11 vdd follower_pair
X12 g a12 b12 vdd follower_pair
X13 g a13 b13 vdd follower_pair
X14 g a14 b14 vdd follower_pair
X15 g a15 b15 vdd follower_pair
X16 g a16 b16 vdd follower_pair
X17 g a17 b17 vdd follower_pair
X18 g a18 b18 vdd follower_pair
X19 g a19 b19 vdd follower_pair
X20 g a20 b20 vdd follower_pair
X21 g a21 b21 vdd follower_pair
X22 g a22 b22 vdd follower_pair
X23 g a23 b23 vdd follower_pair
X24 g a24 b24 vdd follower_pair
X25 g a25 b25 vdd follower_pair
X26 g a26 b26 vdd follower_pair
X27 g a27 b27 vdd follower_pair
X28 g a28 b28 vdd follower_pair
X29 g a29 b29 vdd follower_pair
X30 g a30 b30 vdd follower_pair
X31 g a31 b31 vdd follower_pair
X32 g a32 b32 vdd follower_pair
X33 g a33 b33 vdd follower_pair
X34 g a34 b34 vdd follower_pair
X35 g a35 b35 vdd follower_pair
X36 g a36 b36 vdd follower_pair
X37 g a37 b37 vdd follower_pair
X38 g a38 b38 vdd follower_pair
X39 g a39 b39 vdd follower_pair
X40 g a40 b40 vdd follower_pair

.control
set num_threads=1

* NOMINAL
op
let vgs20 = v(a1) - v(g)
let threshold_mv = 1000*(v(b1) - v(a1))
let gm_over_id = @m.x1.x20.msky130_fd_pr__pfet_g5v0d10v5[gm]/20n
echo "vgs20_v = $&vgs20"
echo "threshold_mv = $&threshold_mv"
echo "gm_over_id_20na = $&gm_over_id"

* MONTE CARLO
* The reset parses the netlist again, which is what applies the new switch value.
alterparam MC_MM_SWITCH=1
reset
op
let vgs = vector(40)
let difference = vector(40)
let k = 1
while k <= 40
  let vgs[k-1] = v(a$&k) - v(g)
  let difference[k-1] = v(b$&k) - v(a$&k)
  let k = k + 1
end
let sigma_vgs_mv = 1000*stddev(vgs)
let sigma_threshold_mv = 1000*stddev(difference)
let sigma_three_mv = sqrt(3)*sigma_vgs_mv
echo "samples = 40"
echo "sigma_vgs_mv = $&sigma_vgs_mv"
echo "sigma_threshold_mv = $&sigma_threshold_mv"
echo "sigma_three_devices_mv = $&sigma_three_mv"
.endc
.end
