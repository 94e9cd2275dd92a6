pohsib enable step with the supply held, then EN pulses

.include fixture.sp
.include controls.sp

* one step, or five on-times of 2 us every 4 us
.param tstep=2u ton=1 period=2
Vbat vbat 0 {vdd}
Ven en_drv 0 pulse(0 {vdd} {tstep} 10n 10n {ton} {period})

.control
save v(en) i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1)

* fast range, window four times its limit
tran 20n 23u
wrdata enable_fast.txt v(en) i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1)

* sleep range
alterparam range_level=0
reset
tran 200n 203u
wrdata enable_sleep.txt v(en) i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1)

* fast range, duty-cycled
alterparam range_level=1
alterparam ton=1.99u
alterparam period=4u
reset
tran 20n 22u
wrdata enable_duty.txt v(en) i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1)
.endc
.end
