* stand-in for an extracted macro, flat, renumbered, MN2 in two fingers with one drawn the other way round

.subckt pohsib vdd vss en range snk0 src0
X0 enb en vss vss sg13_hv_nmos w=1u l=0.45u
X1 enb en vdd vdd sg13_hv_pmos w=2u l=0.4u
X2 xcore_pg xcore_pg vdd vdd sg13_hv_pmos w=1u l=10u
X3 xcore_xloop_x xcore_pg vdd vdd sg13_hv_pmos w=1u l=10u
X4 vdd xcore_pg xcore_xloop_x vdd sg13_hv_pmos w=1u l=10u
X5 xcore_xloop_x xcore_ng vss vss sg13_hv_nmos w=20u l=1u
X6 xcore_pg xcore_xloop_x xcore_ng vss sg13_hv_nmos w=10u l=1u
X7 xcore_ng xcore_xloop_x xcore_pg vss
+ sg13_hv_nmos w=10u l=1u
X8 xcore_xarray_ngd xcore_pg vdd vdd sg13_hv_pmos w=1u l=10u
X9 xcore_xloop_x enb vss vss sg13_hv_nmos w=1u l=0.45u
X10 xcore_ng xcore_xloop_r1 vss rppd w=1u l=43u
X11 xcore_xloop_x vss cap_cmim w=10u l=10u
C0 xcore_pg vdd 0.2f
C1 xcore_xloop_x vss 0.1f
.ends pohsib
