* bias_startup

.subckt bias_startup VDD VSS EN ENB PG NG
* pull-up of the injector gate S, four 0.3/10 in series to hold it near 0.8 uA
XMPU1 S1 ENB VDD VDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMPU2 S2 ENB S1 VDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMPU3 S3 ENB S2 VDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMPU4 S ENB S3 VDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* shut-off on NG, long against the reverse short-channel rise of VT and wide to hold S
* within 30 mV of VSS against the pull-up
XMOFF S NG VSS VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* power-down clamp of S
XMCL S ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* injector, one 0.5/10 device at VGS = 0 once S is low
* it is long so that it sinks a few uA and never pulls PG below NG, which would leave MN2
* without drain voltage and the loop stuck at ss_cold
* one device replaces a 1/1 over 0.5/10 stack, whose middle node floated near -0.3 V after S fell
XMINJ PG S VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bias_startup
