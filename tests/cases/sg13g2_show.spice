** SG13G2 operating point table of the ota_ac bench's form
.subckt cell vdd vss
XM1 d1 g1 vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
XM3 d1 pg vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=1
XM8 vss vss d8 vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XR1 d1 d8 vss rppd w=0.5e-6 l=4e-6 m=1
vg1 g1 vss 0.5
vpg vdd pg 0.6
.ends
vdd vdd 0 {vdd}
xdut vdd 0 cell
.control
  op
  echo "operating point of every MOS device"
  show n : ids gm gds vds vdss
.endc
.end
