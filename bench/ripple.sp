pohsib supply ripple, 100 mV peak to peak from 10 kHz to 3 MHz, fast range, and at 1 MHz in the sleep range and with two outputs off

.include fixture.sp

* control pins sit at the rippled battery when high and at 0 V when low. With modes=1, RANGE
* is low from 14.1 to 24.1 us and OESNK0 and OESRC0 from 24.1 to 34.1 us, each step 0.1 us
* after the window before it
.param modes=0 tedge=10n tsleep=14.1u tpart=24.1u tfull=34.1u
Vrange_level range_level 0 pwl(0 1 {tsleep} 1 {tsleep+tedge} {1-modes} {tpart} {1-modes} {tpart+tedge} 1)
Voe_level oe_level 0 pwl(0 1 {tpart} 1 {tpart+tedge} {1-modes} {tfull} {1-modes} {tfull+tedge} 1)
Brange range_drv 0 v=v(vbat)*v(range_level)
Boesnk0 oesnk0_drv 0 v=v(vbat)*v(oe_level)
Boesrc0 oesrc0_drv 0 v=v(vbat)*v(oe_level)
Voesnk1 oesnk1_drv vbat 0
Voesnk2 oesnk2_drv vbat 0
Voesnk3 oesnk3_drv vbat 0
Voesrc1 oesrc1_drv vbat 0

* fripple from tripple, then fnext from tnext, where the first has run whole periods so that
* both sines cross zero rising
.param tripple=12u fripple=100k tnext=1 fnext=3meg
Vbat vbat ripple_first sin({vdd} 0.05 {fripple} {tripple})
Vbat_stop ripple_first ripple_next sin(0 -0.05 {fripple} {tnext})
Vbat_next ripple_next 0 sin(0 0.05 {fnext} {tnext})
Ven en_drv vbat pwl(0 {-vdd} 1u {-vdd} 1.01u 0)

.control
save i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1)

* 100 kHz, two periods after 22 us
tran 20n 42u
wrdata ripple.txt i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1)

* 10 kHz, two periods after 22 us
alterparam fripple=10k
reset
tran 50n 222u
wrdata ripple_10k.txt i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1)

* 1 MHz from the start, four periods in each mode from 10, 20 and 30 us, then 3 MHz from
* 34 us, twelve periods from 40 us
alterparam fripple=1meg
alterparam tripple=0
alterparam tnext=34u
alterparam modes=1
reset

* a save after a reset replaces the list, so the currents are named again
save v(range) v(oesnk0) v(oesrc0) i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1)
tran 2n 44u
wrdata ripple_modes.txt v(range) v(oesnk0) v(oesrc0) i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1)

* the run's own CPU time, for the time table of the README
rusage time
.endc
.end
