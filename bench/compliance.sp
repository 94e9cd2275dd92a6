pohsib output compliance, each pin moved from its load by a series source, both ranges

.include fixture.sp
.include controls.sp

* each pin is moved by the source between it and its load (Vpsnk0 and so on), which keeps the
* load on its rail; a source between the load and VSS would take the load's source below its
* body on VSS, and the ammeter would then read that junction's forward current as well
Vbat vbat 0 {vdd}
Ven en_drv 0 dc {vdd} pwl(0 0 1u 0 1.01u {vdd})

* start each sweep at the running point, never at the zero-current state
.nodeset v(xdut.xcore.pg)={vdd-1.25} v(xdut.xcore.ng)=0.65 v(xdut.xcore.xloop.x)=1.45
+ v(xdut.xcore.xarray.ngd)=1.15 v(xdut.xcore.s)=0

.control
save v(vdd) v(snk0) v(snk1) v(snk2) v(snk3) v(src0) v(src1) i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1)

* fast range: running point from a transient, to check each sweep against, then one sweep an
* output that takes its pin a little past both rails; the load's own drop is about 1 V
tran 20n 16u
wrdata compliance_fast_tran.txt i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1)
let top = vecmax(v(vdd))
set top = "$&top"
foreach output snk0 snk1 snk2 snk3
  dc vp{$output} -$top 1.5 0.025
  wrdata compliance_fast_{$output}.txt v({$output}) v(vdd) i(v{$output})
end
foreach output src0 src1
  dc vp{$output} -1.5 $top 0.025
  wrdata compliance_fast_{$output}.txt v({$output}) v(vdd) i(v{$output})
end

* sleep range, the same
alter vrange dc = 0
tran 20n 16u
wrdata compliance_sleep_tran.txt i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1)
foreach output snk0 snk1 snk2 snk3
  dc vp{$output} -$top 1.5 0.025
  wrdata compliance_sleep_{$output}.txt v({$output}) v(vdd) i(v{$output})
end
foreach output src0 src1
  dc vp{$output} -1.5 $top 0.025
  wrdata compliance_sleep_{$output}.txt v({$output}) v(vdd) i(v{$output})
end
.endc
.end
