pohsib supply current, powered down and running in the fast range

.include fixture.sp
.include controls.sp

.param tstep=6u
Vbat vbat 0 {vdd}
Ven en_drv 0 pwl(0 0 {tstep} 0 {tstep+10n} {vdd})

.control
save i(vipin) i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1)
tran 20n 26u
wrdata supply.txt i(vipin) i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1)
.endc
.end
