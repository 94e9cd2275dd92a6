pohsib core with its outputs held by ideal sources

.param range_level=1 held=1 vdrain=2.3 vload=1.0
Vbat vbat 0 3.3
Rbat vbat vdd 0.5
Vipin vdd vdd_ip 0

Xdut vdd_ip 0 en range oesnk0 oesnk1 oesnk2 oesnk3 oesrc0 oesrc1
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 snk0 snk1 snk2 snk3 src0 src1 pohsib

* EN steps up to the rail in the transient and follows it in a supply sweep
Ven en_drv vbat dc 0 pwl(0 -3.3 1u -3.3 1.01u 0)
Ren en_drv en 1k

* range as a fraction of the rail, output enables on the rail
Erange range_drv 0 vbat 0 {range_level}
Rrange range_drv range 1k
Roesnk0 vbat oesnk0 1k
Roesnk1 vbat oesnk1 1k
Roesnk2 vbat oesnk2 1k
Roesnk3 vbat oesnk3 1k
Roesrc0 vbat oesrc0 1k
Roesrc1 vbat oesrc1 1k

* trim pins at the default code
Rtrim0 0 trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 0 trim2 1k
Rtrim3 0 trim3 1k
Rtrim4 0 trim4 1k
Rtrim5 0 trim5 1k
Rtrim6 0 trim6 1k

* held: each drain vdrain from its own rail, so that only the core moves with the supply
* loaded: each pin vload from the other rail, as a diode load holds it
Esnk snk_rail 0 vbat 0 {1-held}
Vsnk_offset snk_rail dsnk {(1-held)*vload-held*vdrain}
Esrc src_rail 0 vbat 0 {held}
Vsrc_offset src_rail dsrc {held*vdrain-(1-held)*vload}

* ammeters
Vsnk0 dsnk snk0 0
Vsnk1 dsnk snk1 0
Vsnk2 dsnk snk2 0
Vsnk3 dsnk snk3 0
Vsrc0 src0 dsrc 0
Vsrc1 src1 dsrc 0

* start every run at the running point, never at the zero-current state
.nodeset v(xdut.xcore.pg)=2.05 v(xdut.xcore.ng)=0.65 v(xdut.xcore.xloop.x)=1.45
+ v(xdut.xcore.xarray.ngd)=1.15 v(xdut.xcore.s)=0
