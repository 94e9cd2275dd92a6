pohsib supply ripple, 100 mV peak to peak at 10 kHz, 100 kHz and 1 MHz, fast range

.include fixture.sp
.include tracking.sp

.param tripple=12u fripple=100k
Vbat vbat 0 sin({vdd} 0.05 {fripple} {tripple})
Ven en_drv vbat pwl(0 {-vdd} 1u {-vdd} 1.01u 0)

.control
save i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1)

* 100 kHz, ten periods after 22 us
tran 20n 42u
wrdata ripple.txt i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1)

* 10 kHz, one period
alterparam fripple=10k
reset
tran 50n 122u
wrdata ripple_10k.txt i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1)

* 1 MHz, four periods
alterparam fripple=1meg
reset
tran 2n 26u
wrdata ripple_1m.txt i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1)
.endc
.end
