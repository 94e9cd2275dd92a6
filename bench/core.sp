pohsib_core line sensitivity, drawn core driven by the enable inverter, 2.7 to 3.6 V

.include fixture_core.sp
.include sweep.sp

* start the sweep at the running point, never at the zero-current state
.nodeset v(xcore.pg)={vdd-1.25} v(xcore.ng)=0.65 v(xcore.xloop.x)=1.45
+ v(xcore.xarray.ngd)=1.15 v(xcore.s)=0
.end
