pohsib supply ramp from 0 V in 10 us with EN high

.include fixture.sp

.param tramp=10u range_level=1
Vbat vbat 0 pwl(0 0 {tramp} {vdd})

* every control pin follows the ramped supply
Ven en_drv vbat 0
Vrange range_drv 0 pwl(0 0 {tramp} {range_level*vdd})
Voesnk0 oesnk0_drv vbat 0
Voesnk1 oesnk1_drv vbat 0
Voesnk2 oesnk2_drv vbat 0
Voesnk3 oesnk3_drv vbat 0
Voesrc0 oesrc0_drv vbat 0
Voesrc1 oesrc1_drv vbat 0

.control
save v(vbat) i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1)

tran 20n 31u
wrdata ramp_fast.txt v(vbat) i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1)

alterparam range_level=0
reset
tran 200n 211u 0 50n
wrdata ramp_sleep.txt v(vbat) i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1)
.endc
.end
