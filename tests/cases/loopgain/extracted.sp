* stand-in for an extracted core, flat, renumbered, MN2 in two fingers with one drawn the other way round

.subckt bias_enable vdd vss en enb
xmn enb en vss vss sg13_hv_nmos w=1u l=0.45u
.ends bias_enable

.subckt pohsib_core vdd vss en enb range snk0 src0
X0 pg pg vdd vdd sg13_hv_pmos w=1u l=10u
X1 xloop_x pg vdd vdd sg13_hv_pmos w=1u l=10u
X2 vdd pg xloop_x vdd sg13_hv_pmos w=1u l=10u
X3 xloop_x ng vss vss sg13_hv_nmos w=20u l=1u
X4 pg xloop_x ng vss sg13_hv_nmos w=10u l=1u
X5 ng xloop_x pg vss
+ sg13_hv_nmos w=10u l=1u
X6 xarray_ngd pg vdd vdd sg13_hv_pmos w=1u l=10u
X7 ng xloop_r1 vss rppd w=1u l=43u
X8 xloop_x vss cap_cmim w=10u l=10u
C0 pg vdd 0.2f
C1 xloop_x vss 0.1f
.ends pohsib_core
