* bias_trim

.subckt bias_trim VDD VSS EN PG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
* segments in parallel with MP1, switched at their drains; weights in 1/10 units

* TRIM6, four units, on while its pin is low, so that the default diode is ten units
XMT6_0 T6 PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT6_1 T6 PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT6_2 T6 PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT6_3 T6 PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TRIM5 and TRIM4, two units and one
XMT5_0 T5 PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT5_1 T5 PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT4_0 T4 PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TRIM3 to TRIM0, one, two, four and eight 0.47/10 in series
* a narrow device carries more than its width says (0.5 um gives 1.10 of half a unit), so
* 0.47 um makes about 0.52 unit and the four add up to 0.97; the least step is then 0.73 %
* at code -64 and code 63 reaches 0.760 of the default, the two ends of a window about 3 %
* wide, and the carry into TRIM4 stays a fraction of a least step
XMT3_a T3 PG VDD VDD sg13_hv_pmos w=0.47u l=10u as=0.16p ad=0.16p ps=1.62u pd=1.62u
XMT2_a T2 PG MT2_1 VDD sg13_hv_pmos w=0.47u l=10u as=0.16p ad=0.16p ps=1.62u pd=1.62u
XMT2_b MT2_1 PG VDD VDD sg13_hv_pmos w=0.47u l=10u as=0.16p ad=0.16p ps=1.62u pd=1.62u
XMT1_a T1 PG MT1_1 VDD sg13_hv_pmos w=0.47u l=10u as=0.16p ad=0.16p ps=1.62u pd=1.62u
XMT1_b MT1_1 PG MT1_2 VDD sg13_hv_pmos w=0.47u l=10u as=0.16p ad=0.16p ps=1.62u pd=1.62u
XMT1_c MT1_2 PG MT1_3 VDD sg13_hv_pmos w=0.47u l=10u as=0.16p ad=0.16p ps=1.62u pd=1.62u
XMT1_d MT1_3 PG VDD VDD sg13_hv_pmos w=0.47u l=10u as=0.16p ad=0.16p ps=1.62u pd=1.62u
XMT0_a T0 PG MT0_1 VDD sg13_hv_pmos w=0.47u l=10u as=0.16p ad=0.16p ps=1.62u pd=1.62u
XMT0_b MT0_1 PG MT0_2 VDD sg13_hv_pmos w=0.47u l=10u as=0.16p ad=0.16p ps=1.62u pd=1.62u
XMT0_c MT0_2 PG MT0_3 VDD sg13_hv_pmos w=0.47u l=10u as=0.16p ad=0.16p ps=1.62u pd=1.62u
XMT0_d MT0_3 PG MT0_4 VDD sg13_hv_pmos w=0.47u l=10u as=0.16p ad=0.16p ps=1.62u pd=1.62u
XMT0_e MT0_4 PG MT0_5 VDD sg13_hv_pmos w=0.47u l=10u as=0.16p ad=0.16p ps=1.62u pd=1.62u
XMT0_f MT0_5 PG MT0_6 VDD sg13_hv_pmos w=0.47u l=10u as=0.16p ad=0.16p ps=1.62u pd=1.62u
XMT0_g MT0_6 PG MT0_7 VDD sg13_hv_pmos w=0.47u l=10u as=0.16p ad=0.16p ps=1.62u pd=1.62u
XMT0_h MT0_7 PG VDD VDD sg13_hv_pmos w=0.47u l=10u as=0.16p ad=0.16p ps=1.62u pd=1.62u

* drain switches, PMOS because PG sits only 1.1 to 1.4 V below VDD; 1/1 for pA of leakage
XST6 PG TRIM6 T6 VDD sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XST5 PG TB5 T5 VDD sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XST4 PG TB4 T4 VDD sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XST3 PG TB3 T3 VDD sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XST2 PG TB2 T2 VDD sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XST1 PG TB1 T1 VDD sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XST0 PG TB0 T0 VDD sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-down pull-ups of every segment node, 0.3/1 since they only hold a node
* with PG clamped to VDD every segment is off, and a floating node either stopped the
* power-down point or sat anywhere from 0.4 to 3.3 V and stopped the start-up after it
XPU_T6 T6 EN VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPU_T5 T5 EN VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPU_T4 T4 EN VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPU_T3 T3 EN VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPU_T2 T2 EN VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPU_T1 T1 EN VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPU_T0 T0 EN VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPU_MT2_1 MT2_1 EN VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPU_MT1_1 MT1_1 EN VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPU_MT1_2 MT1_2 EN VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPU_MT1_3 MT1_3 EN VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPU_MT0_1 MT0_1 EN VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPU_MT0_2 MT0_2 EN VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPU_MT0_3 MT0_3 EN VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPU_MT0_4 MT0_4 EN VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPU_MT0_5 MT0_5 EN VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPU_MT0_6 MT0_6 EN VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPU_MT0_7 MT0_7 EN VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* complements of TRIM0 to TRIM5, minimum size for a static gate
XIT5_N TB5 TRIM5 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIT5_P TB5 TRIM5 VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIT4_N TB4 TRIM4 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIT4_P TB4 TRIM4 VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIT3_N TB3 TRIM3 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIT3_P TB3 TRIM3 VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIT2_N TB2 TRIM2 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIT2_P TB2 TRIM2 VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIT1_N TB1 TRIM1 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIT1_P TB1 TRIM1 VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIT0_N TB0 TRIM0 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIT0_P TB0 TRIM0 VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias_trim
