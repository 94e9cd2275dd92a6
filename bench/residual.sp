pohsib start-up residual, injector current while running in the fast range

.include fixture.sp
.include controls.sp

* a device current, so this bench runs on the schematic alone (signoff sim --schematic)
.param tstep=6u
Vbat vbat 0 {vdd}
Ven en_drv 0 pwl(0 0 {tstep} 0 {tstep+10n} {vdd})

.control
save @n.xdut.xcore.xstartup.xminj.nsg13_hv_nmos[ids]
tran 20n 26u
wrdata residual.txt @n.xdut.xcore.xstartup.xminj.nsg13_hv_nmos[ids]
.endc
.end
