* Mismatch of eight fingers written three ways against eight separate fingers
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm

* BIAS
Vg g 0 1.0
Vm dm 0 1.65
Vmult dmult 0 1.65
Vnf dnf 0 1.65
Vsep dsep 0 1.65

* DEVICES
Xm dm g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 m=8
Xmult dmult g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 mult=8 m=8
Xnf dnf g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3.36 l=0.5 nf=8
Xsep1 dsep g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xsep2 dsep g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xsep3 dsep g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xsep4 dsep g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xsep5 dsep g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xsep6 dsep g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xsep7 dsep g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xsep8 dsep g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5

.control
set num_threads=1
setseed 5
let samples = 100
let im = vector(samples)
let imult = vector(samples)
let inf = vector(samples)
let isep = vector(samples)
let n = 0
while n < samples
  reset
  op
  let im[n] = -i(Vm)
  let imult[n] = -i(Vmult)
  let inf[n] = -i(Vnf)
  let isep[n] = -i(Vsep)
  let n = n + 1
end
let sigma_m = 100 * sqrt(mean((im - mean(im))^2)) / mean(im)
let sigma_mult = 100 * sqrt(mean((imult - mean(imult))^2)) / mean(imult)
let sigma_nf = 100 * sqrt(mean((inf - mean(inf))^2)) / mean(inf)
let sigma_sep = 100 * sqrt(mean((isep - mean(isep))^2)) / mean(isep)
echo "sigma_pct m = $&sigma_m"
echo "sigma_pct mult = $&sigma_mult"
echo "sigma_pct nf = $&sigma_nf"
echo "sigma_pct separate = $&sigma_sep"
.endc
.end
