* supply sweep from 2.7 to 3.6 V after a transient running point, fast range
* the including deck gives the fixture and the node set, since their instance paths differ
.include tracking.sp

Vbat vbat 0 {vdd}

* EN steps up to the rail in the transient and stays on it in the sweep
Ven en_drv vbat dc 0 pwl(0 {-vdd} 1u {-vdd} 1.01u 0)

.control
save i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1)

* running point from a transient, to check the sweep against
tran 20n 16u
wrdata line_tran.txt i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1)

dc vbat 2.7 3.6 0.05
wrdata line_dc.txt i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1)
.endc
