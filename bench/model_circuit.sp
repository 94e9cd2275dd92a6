pohsib whole circuit for the model, loaded outputs, supply swept

.include fixture.sp

.param range_level=1 vbat_level={vdd}
Vbat vbat 0 {vbat_level}

* EN steps up to the rail in the transient and follows it in a supply sweep
Ven en_drv vbat dc 0 pwl(0 {-vbat_level} 1u {-vbat_level} 1.01u 0)

* range as a fraction of the rail, output enables on the rail
Erange range_drv 0 vbat 0 {range_level}
Voesnk0 oesnk0_drv vbat 0
Voesnk1 oesnk1_drv vbat 0
Voesnk2 oesnk2_drv vbat 0
Voesnk3 oesnk3_drv vbat 0
Voesrc0 oesrc0_drv vbat 0
Voesrc1 oesrc1_drv vbat 0

* start every run at the running point, never at the zero-current state
.nodeset v(xdut.xcore.pg)={vbat_level-1.25} v(xdut.xcore.ng)=0.65 v(xdut.xcore.xloop.x)=1.45
+ v(xdut.xcore.xarray.ngd)=1.15 v(xdut.xcore.s)=0
