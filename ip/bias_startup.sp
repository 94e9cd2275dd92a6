* bias_startup

.subckt bias_startup VDD VSS EN ENB PG NG S
* pull-up of the injector gate S, four 0.3/10 in series to hold it near 0.8 uA
* only the device at S is switched: with every gate on ENB the middle nodes floated in
* power-down, were kicked 0.7 V above VDD by each rise of ENB, and the next EN rise stopped
* the transient with timestep too small; gates on VSS keep them at VDD, and their charge
* lifts S within 20 ns of the EN rise
XMPU1 S1 VSS VDD VDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMPU2 S2 VSS S1 VDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMPU3 S3 VSS S2 VDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMPU4 S ENB S3 VDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* shut-off on NG, long against the reverse short-channel rise of VT and wide to hold S
* within 30 mV of VSS against the pull-up
XMOFF S NG VSS VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* power-down clamp of S
XMCL S ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* injector from PG into NG, 0.5/2
* its current takes the place of MN2's in R, so the mirror never carries more than the
* loop's own current and PG is not pulled below its running value (to VSS it gave 200 %
* on the sources); it raises NG at once, so XMOFF ends the injection, and once the loop
* runs its VGS is about -0.6 V
XMINJ PG S NG VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bias_startup
