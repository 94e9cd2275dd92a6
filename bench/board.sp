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

* sink loads, PMOS diodes near 1.0 V at 5 uA, each with its ammeter and a source between
* the pin and the load, which stays at 0 V but in the compliance bench
Vsnk0 vdd lsnk0 0
Vsnk1 vdd lsnk1 0
Vsnk2 vdd lsnk2 0
Vsnk3 vdd lsnk3 0
Vpsnk0 snk0 psnk0 0
Vpsnk1 snk1 psnk1 0
Vpsnk2 snk2 psnk2 0
Vpsnk3 snk3 psnk3 0
XLSNK0 psnk0 psnk0 lsnk0 lsnk0 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLSNK1 psnk1 psnk1 lsnk1 lsnk1 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLSNK2 psnk2 psnk2 lsnk2 lsnk2 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLSNK3 psnk3 psnk3 lsnk3 lsnk3 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* source loads, NMOS diodes near 1.0 V at 5 uA, the same way
Vsrc0 lsrc0 0 0
Vsrc1 lsrc1 0 0
Vpsrc0 src0 psrc0 0
Vpsrc1 src1 psrc1 0
XLSRC0 psrc0 psrc0 lsrc0 0 sg13_hv_nmos w=2.5u l=4u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XLSRC1 psrc1 psrc1 lsrc1 0 sg13_hv_nmos w=2.5u l=4u as=0.85p ad=0.85p ps=5.68u pd=5.68u
