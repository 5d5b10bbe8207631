* two units of Cs behind wire resistance, with a plain capacitor for the kit MIM, for ngspice
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c0 c0 c1 {2e-15*w*l}
.ends

* The label node cs_top hangs from the first unit through Rw3, and the bottom plates see
* no noise, so each probe is easy to work out by hand.
.subckt kirnoise_integrator top1 top2 bottom
X1 cs_top__t1 cs_bot__b1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X2 cs_top__t2 cs_bot__b2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Rw1 top1 cs_top__t1 1k
Rw2 top2 cs_top__t2 3k
Rw3 cs_top__t1 cs_top 5k
Rw4 bottom cs_bot__b1 1k noisy=0
Rw5 bottom cs_bot__b2 1k noisy=0
Rw6 cs_bot__b1 cs_bot 1k noisy=0
.ends
