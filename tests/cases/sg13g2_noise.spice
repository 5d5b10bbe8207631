** SG13G2 noise parts across two inner nodes, in the two phases of the dr bench
.subckt cell vdd vss gate
XM1 cs_top gate vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
XM3 cs_top pg vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=1
vpg vdd pg 0.6
XR1 cs_top cs_bot vss rppd w=0.5e-6 l=4e-6 m=1
rload cs_bot vss 10k
XC1 cs_top cs_bot cap_cmim w=10e-6 l=10e-6 m=1
.ends
vdd vdd 0 {vdd}
vsig gate 0 dc 0.5 ac 1
xdut vdd 0 gate cell
.control
  foreach phase 1 2
    if $phase = 2
      alter vsig dc = 0.45
    end
    op
    noise v(xdut.cs_top, xdut.cs_bot) vsig dec 10 10 100meg 1
    let variance = onoise_total^2
    print all > noise_phase$phase
  end
.endc
.end
