* pin drivers and loads around the device under test

* control pins through 1 kOhm
Ren en_drv en 1k
Rrange range_drv range 1k
Roesnk0 oesnk0_drv oesnk0 1k
Roesnk1 oesnk1_drv oesnk1 1k
Roesnk2 oesnk2_drv oesnk2 1k
Roesnk3 oesnk3_drv oesnk3 1k
Roesrc0 oesrc0_drv oesrc0 1k
Roesrc1 oesrc1_drv oesrc1 1k

* trim pins through 1 kOhm from levels that follow the battery; every bench runs at the
* default code, every pin low, except the trim bench, which sets the levels
.param trim0_level=0 trim1_level=0 trim2_level=0 trim3_level=0 trim4_level=0 trim5_level=0 trim6_level=0
Etrim0 trim0_drv 0 vbat 0 {trim0_level}
Etrim1 trim1_drv 0 vbat 0 {trim1_level}
Etrim2 trim2_drv 0 vbat 0 {trim2_level}
Etrim3 trim3_drv 0 vbat 0 {trim3_level}
Etrim4 trim4_drv 0 vbat 0 {trim4_level}
Etrim5 trim5_drv 0 vbat 0 {trim5_level}
Etrim6 trim6_drv 0 vbat 0 {trim6_level}
Rtrim0 trim0_drv trim0 1k
Rtrim1 trim1_drv trim1 1k
Rtrim2 trim2_drv trim2 1k
Rtrim3 trim3_drv trim3 1k
Rtrim4 trim4_drv trim4 1k
Rtrim5 trim5_drv trim5 1k
Rtrim6 trim6_drv trim6 1k

* sink loads, PMOS diodes near 1.0 V at 5 uA, each with its ammeter
Vsnk0 vdd lsnk0 0
Vsnk1 vdd lsnk1 0
Vsnk2 vdd lsnk2 0
Vsnk3 vdd lsnk3 0
XLSNK0 snk0 snk0 lsnk0 lsnk0 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLSNK1 snk1 snk1 lsnk1 lsnk1 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLSNK2 snk2 snk2 lsnk2 lsnk2 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLSNK3 snk3 snk3 lsnk3 lsnk3 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* source loads, NMOS diodes near 1.0 V at 5 uA
Vsrc0 lsrc0 0 0
Vsrc1 lsrc1 0 0
XLSRC0 src0 src0 lsrc0 0 sg13_hv_nmos w=2.5u l=4u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XLSRC1 src1 src1 lsrc1 0 sg13_hv_nmos w=2.5u l=4u as=0.85p ad=0.85p ps=5.68u pd=5.68u
