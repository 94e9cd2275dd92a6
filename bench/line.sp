pohsib line sensitivity, fast range, supply swept from 2.7 to 3.6 V

.include fixture.sp
.include sweep.sp

* start the sweep at the running point, never at the zero-current state
.nodeset v(xdut.xcore.pg)={vdd-1.25} v(xdut.xcore.ng)=0.65 v(xdut.xcore.xloop.x)=1.45
+ v(xdut.xcore.xarray.ngd)=1.15 v(xdut.xcore.s)=0
.end
