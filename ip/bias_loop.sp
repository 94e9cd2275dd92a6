* bias_loop

.subckt bias_loop VDD VSS EN ENB PG NG
* MP1, the fixed part of the mirror diode: six 1/10 output units, and bias_trim switches
* four more on with every TRIM pin low, so the untrimmed diode is ten units and PG sits at
* the outputs' own density
XMP1_0 PG PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1_1 PG PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1_2 PG PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1_3 PG PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1_4 PG PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1_5 PG PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* MP2, the same ten units, returning I1 into MN1
XMP2_0 X PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2_1 X PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2_2 X PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2_3 X PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2_4 X PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2_5 X PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2_6 X PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2_7 X PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2_8 X PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2_9 X PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* MN1, 20/1 near weak inversion: VGS about 0.65 V at 5 uA leaves MP2 headroom at ss_cold,
* and gm1 R is about 8, so the current loop gain stays near 0.1
XMN1 X NG VSS VSS sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* MN2 follower, 20/1 so that X stays more than 1 V below VDD at 2.7 V
XMN2 PG X NG VSS sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* R, eight equal rppd segments of 1/44 (about 91 kOhm) for VGS over I1 + Is, 0.64 V over 7.1 uA
XR0 NG R1 VSS rppd w=1u l=44u
XR1 R1 R2 VSS rppd w=1u l=44u
XR2 R2 R3 VSS rppd w=1u l=44u
XR3 R3 R4 VSS rppd w=1u l=44u
XR4 R4 R5 VSS rppd w=1u l=44u
XR5 R5 R6 VSS rppd w=1u l=44u
XR6 R6 R7 VSS rppd w=1u l=44u
XR7 R7 VSS VSS rppd w=1u l=44u

* dominant pole at X, 10x10 um MIM for about 70 degrees of phase margin
XCX X VSS cap_cmim w=10u l=10u

* power-down clamps, small since leakage in power-down is what counts
* the PG clamp is a weak 0.3/4, because a fast rise of PG pushed the channel charge of the
* source units into the pins, 130 % for 20 ns as EN fell
XCLPG PG EN VDD VDD sg13_hv_pmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XCLNG NG ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCLX X ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias_loop
