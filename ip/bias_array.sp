* bias_array

.subckt bias_array VDD VSS EN ENB PG NG S RANGE OESNK0 OESNK1 OESNK2 OESNK3 OESRC0 OESRC1
+ SNK0 SNK1 SNK2 SNK3 SRC0 SRC1
* every unit carries 0.5 uA
* a PMOS unit is one 1/10 device, 0.8 % sigma at 0.5 uA
* an NMOS unit is three 1/9 devices in series, since the models stop at L = 10 um,
* 0.8 % sigma with the drain-end device weighted most

* MP3, ten PMOS units feeding the sink reference through XMC
XMP3_0 NC PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3_1 NC PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3_2 NC PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3_3 NC PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3_4 NC PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3_5 NC PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3_6 NC PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3_7 NC PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3_8 NC PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3_9 NC PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* MP3 cascode, which holds MP3's drain at a fixed depth below VDD so that MP3 no longer
* adds its channel-length slope to the sinks. At 10/1 its VSG is near 1.1 V, which leaves
* MP3 0.56 V of VSD or more (ss_cold) and XMC itself 0.85 V or more at 2.7 V.
XMC NGD VB NC VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* VB about 1.8 V below VDD, from a 0.3/30 diode at 0.2 uA built as three 0.3/10 in series
XMB1 VB1 VB VDD VDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMB2 VB2 VB VB1 VDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMB3 VB VB VB2 VDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* the diode current is taken from NG, because a sink on NGD would let VB reach the rail
* before NGD is up, and XMC would then hold NGD down for good
* 2/4 is long for a current that hardly moves with the supply, so that VB follows VDD
XMBN VB NG VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* power-down: VB rests at VDD, so the diode and XMC carry nothing and no node of the branch
* is left between an open switch and a conducting stack, which left the power-down point
* of some decks unsolved; NC is clamped to VSS, because left floating at -40 C it slowed
* some mismatch samples tenfold
XMBP VB EN VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCC NC ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VB held at VSS while the injector runs (S high), so that XMC conducts as soon as PG falls,
* because a diode left to set VB alone shut XMC off until NG had come up, and the sources
* reached 229 % after an enable step in the sleep range
XMBK VB S VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* MND, ten NMOS units as the diode of line NGD
XMND_0a NGD NGD MND_0_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_0b MND_0_1 NGD MND_0_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_0c MND_0_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_1a NGD NGD MND_1_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_1b MND_1_1 NGD MND_1_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_1c MND_1_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_2a NGD NGD MND_2_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_2b MND_2_1 NGD MND_2_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_2c MND_2_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_3a NGD NGD MND_3_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_3b MND_3_1 NGD MND_3_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_3c MND_3_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_4a NGD NGD MND_4_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_4b MND_4_1 NGD MND_4_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_4c MND_4_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_5a NGD NGD MND_5_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_5b MND_5_1 NGD MND_5_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_5c MND_5_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_6a NGD NGD MND_6_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_6b MND_6_1 NGD MND_6_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_6c MND_6_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_7a NGD NGD MND_7_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_7b MND_7_1 NGD MND_7_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_7c MND_7_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_8a NGD NGD MND_8_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_8b MND_8_1 NGD MND_8_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_8c MND_8_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_9a NGD NGD MND_9_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_9b MND_9_1 NGD MND_9_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND_9c MND_9_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sink 0, unit 0 alone in the sleep group, units 1 to 9 in the fast group
XMS0_0a DS0 NGD MS0_0_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_0b MS0_0_1 NGD MS0_0_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_0c MS0_0_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_1a DF0 NGD MS0_1_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_1b MS0_1_1 NGD MS0_1_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_1c MS0_1_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_2a DF0 NGD MS0_2_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_2b MS0_2_1 NGD MS0_2_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_2c MS0_2_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_3a DF0 NGD MS0_3_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_3b MS0_3_1 NGD MS0_3_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_3c MS0_3_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_4a DF0 NGD MS0_4_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_4b MS0_4_1 NGD MS0_4_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_4c MS0_4_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_5a DF0 NGD MS0_5_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_5b MS0_5_1 NGD MS0_5_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_5c MS0_5_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_6a DF0 NGD MS0_6_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_6b MS0_6_1 NGD MS0_6_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_6c MS0_6_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_7a DF0 NGD MS0_7_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_7b MS0_7_1 NGD MS0_7_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_7c MS0_7_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_8a DF0 NGD MS0_8_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_8b MS0_8_1 NGD MS0_8_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_8c MS0_8_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_9a DF0 NGD MS0_9_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_9b MS0_9_1 NGD MS0_9_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0_9c MS0_9_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sink 0 drain switches, 1/0.45 for 0.5 uA and 2/0.45 for 4.5 uA, a few tens of mV each
XSWS0 SNK0 OESNKD0 DS0 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSWR0 DR0 RANGED DF0 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSWF0 SNK0 OESNKD0 DR0 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sink 0 switch driver; its pull-up is starved to about 5 uA by a 1/1 on PG, so that the bus
* follows a gate ramp of some tens of ns and NGD is never moved faster than it can settle
* the pull-down is a 0.3/4, because a faster fall coupled 0.17 V into the next driver's gate,
* and a sink switch with only about 1 V of gate drive lost 40 % of its current
* every starved device has a minimum-size bypass on EN or ENB, because PG and NGD are clamped
* in power-down, and a driver left floating there switched at the next EN rise and put its
* capacitor's charge into the line (sinks at 500 % in the sleep range)
XINS0_N OESNKB0 OESNK0 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINS0_P OESNKB0 OESNK0 VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDRS0_N OESNKD0 OESNKB0 VSS VSS sg13_hv_nmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XDRS0_P OESNKD0 OESNKB0 DRS0_1 VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDRS0_B DRS0_1 PG VDD VDD sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDRS0_E DRS0_1 EN VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sink 0 charge cancellation: the NAND of the fast group's two switch gates drives 55 fF into
* NGD, about the gate-channel charge that the ten units take from NGD as their bus falls to VSS;
* its pull-up is starved to about 1.5 uA by a 0.3/1 on PG, so it rises as slowly as the units
* discharge the bus
XCNS0_B CNS0_2 PG VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XCNS0_E CNS0_2 EN VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCNS0_PR CNS0 RANGED CNS0_2 VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCNS0_PO CNS0 OESNKD0 CNS0_2 VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCNS0_NO CNS0 OESNKD0 CNS0_1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCNS0_NR CNS0_1 RANGED VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCCS0 NGD CNS0 cap_cmim w=6u l=6u

* sink 1, unit 0 alone in the sleep group, units 1 to 9 in the fast group
XMS1_0a DS1 NGD MS1_0_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_0b MS1_0_1 NGD MS1_0_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_0c MS1_0_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_1a DF1 NGD MS1_1_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_1b MS1_1_1 NGD MS1_1_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_1c MS1_1_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_2a DF1 NGD MS1_2_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_2b MS1_2_1 NGD MS1_2_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_2c MS1_2_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_3a DF1 NGD MS1_3_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_3b MS1_3_1 NGD MS1_3_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_3c MS1_3_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_4a DF1 NGD MS1_4_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_4b MS1_4_1 NGD MS1_4_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_4c MS1_4_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_5a DF1 NGD MS1_5_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_5b MS1_5_1 NGD MS1_5_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_5c MS1_5_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_6a DF1 NGD MS1_6_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_6b MS1_6_1 NGD MS1_6_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_6c MS1_6_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_7a DF1 NGD MS1_7_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_7b MS1_7_1 NGD MS1_7_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_7c MS1_7_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_8a DF1 NGD MS1_8_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_8b MS1_8_1 NGD MS1_8_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_8c MS1_8_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_9a DF1 NGD MS1_9_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_9b MS1_9_1 NGD MS1_9_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_9c MS1_9_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sink 1 drain switches, 1/0.45 for 0.5 uA and 2/0.45 for 4.5 uA, a few tens of mV each
XSWS1 SNK1 OESNKD1 DS1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSWR1 DR1 RANGED DF1 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSWF1 SNK1 OESNKD1 DR1 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sink 1 switch driver, sized as sink 0's
XINS1_N OESNKB1 OESNK1 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINS1_P OESNKB1 OESNK1 VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDRS1_N OESNKD1 OESNKB1 VSS VSS sg13_hv_nmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XDRS1_P OESNKD1 OESNKB1 DRS1_1 VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDRS1_B DRS1_1 PG VDD VDD sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDRS1_E DRS1_1 EN VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sink 1 charge cancellation, sized as sink 0's
XCNS1_B CNS1_2 PG VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XCNS1_E CNS1_2 EN VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCNS1_PR CNS1 RANGED CNS1_2 VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCNS1_PO CNS1 OESNKD1 CNS1_2 VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCNS1_NO CNS1 OESNKD1 CNS1_1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCNS1_NR CNS1_1 RANGED VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCCS1 NGD CNS1 cap_cmim w=6u l=6u

* sink 2, unit 0 alone in the sleep group, units 1 to 9 in the fast group
XMS2_0a DS2 NGD MS2_0_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_0b MS2_0_1 NGD MS2_0_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_0c MS2_0_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_1a DF2 NGD MS2_1_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_1b MS2_1_1 NGD MS2_1_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_1c MS2_1_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_2a DF2 NGD MS2_2_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_2b MS2_2_1 NGD MS2_2_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_2c MS2_2_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_3a DF2 NGD MS2_3_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_3b MS2_3_1 NGD MS2_3_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_3c MS2_3_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_4a DF2 NGD MS2_4_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_4b MS2_4_1 NGD MS2_4_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_4c MS2_4_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_5a DF2 NGD MS2_5_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_5b MS2_5_1 NGD MS2_5_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_5c MS2_5_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_6a DF2 NGD MS2_6_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_6b MS2_6_1 NGD MS2_6_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_6c MS2_6_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_7a DF2 NGD MS2_7_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_7b MS2_7_1 NGD MS2_7_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_7c MS2_7_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_8a DF2 NGD MS2_8_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_8b MS2_8_1 NGD MS2_8_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_8c MS2_8_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_9a DF2 NGD MS2_9_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_9b MS2_9_1 NGD MS2_9_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2_9c MS2_9_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sink 2 drain switches, 1/0.45 for 0.5 uA and 2/0.45 for 4.5 uA, a few tens of mV each
XSWS2 SNK2 OESNKD2 DS2 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSWR2 DR2 RANGED DF2 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSWF2 SNK2 OESNKD2 DR2 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sink 2 switch driver, sized as sink 0's
XINS2_N OESNKB2 OESNK2 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINS2_P OESNKB2 OESNK2 VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDRS2_N OESNKD2 OESNKB2 VSS VSS sg13_hv_nmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XDRS2_P OESNKD2 OESNKB2 DRS2_1 VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDRS2_B DRS2_1 PG VDD VDD sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDRS2_E DRS2_1 EN VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sink 2 charge cancellation, sized as sink 0's
XCNS2_B CNS2_2 PG VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XCNS2_E CNS2_2 EN VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCNS2_PR CNS2 RANGED CNS2_2 VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCNS2_PO CNS2 OESNKD2 CNS2_2 VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCNS2_NO CNS2 OESNKD2 CNS2_1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCNS2_NR CNS2_1 RANGED VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCCS2 NGD CNS2 cap_cmim w=6u l=6u

* sink 3, unit 0 alone in the sleep group, units 1 to 9 in the fast group
XMS3_0a DS3 NGD MS3_0_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_0b MS3_0_1 NGD MS3_0_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_0c MS3_0_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_1a DF3 NGD MS3_1_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_1b MS3_1_1 NGD MS3_1_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_1c MS3_1_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_2a DF3 NGD MS3_2_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_2b MS3_2_1 NGD MS3_2_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_2c MS3_2_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_3a DF3 NGD MS3_3_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_3b MS3_3_1 NGD MS3_3_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_3c MS3_3_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_4a DF3 NGD MS3_4_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_4b MS3_4_1 NGD MS3_4_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_4c MS3_4_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_5a DF3 NGD MS3_5_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_5b MS3_5_1 NGD MS3_5_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_5c MS3_5_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_6a DF3 NGD MS3_6_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_6b MS3_6_1 NGD MS3_6_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_6c MS3_6_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_7a DF3 NGD MS3_7_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_7b MS3_7_1 NGD MS3_7_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_7c MS3_7_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_8a DF3 NGD MS3_8_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_8b MS3_8_1 NGD MS3_8_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_8c MS3_8_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_9a DF3 NGD MS3_9_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_9b MS3_9_1 NGD MS3_9_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3_9c MS3_9_2 NGD VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sink 3 drain switches, 1/0.45 for 0.5 uA and 2/0.45 for 4.5 uA, a few tens of mV each
XSWS3 SNK3 OESNKD3 DS3 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSWR3 DR3 RANGED DF3 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSWF3 SNK3 OESNKD3 DR3 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sink 3 switch driver, sized as sink 0's
XINS3_N OESNKB3 OESNK3 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINS3_P OESNKB3 OESNK3 VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDRS3_N OESNKD3 OESNKB3 VSS VSS sg13_hv_nmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XDRS3_P OESNKD3 OESNKB3 DRS3_1 VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDRS3_B DRS3_1 PG VDD VDD sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDRS3_E DRS3_1 EN VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sink 3 charge cancellation, sized as sink 0's
XCNS3_B CNS3_2 PG VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XCNS3_E CNS3_2 EN VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCNS3_PR CNS3 RANGED CNS3_2 VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCNS3_PO CNS3 OESNKD3 CNS3_2 VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCNS3_NO CNS3 OESNKD3 CNS3_1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCNS3_NR CNS3_1 RANGED VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCCS3 NGD CNS3 cap_cmim w=6u l=6u

* source 0, unit 0 alone in the sleep group, units 1 to 9 in the fast group
XMQ0_0 QS0 PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ0_1 QF0 PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ0_2 QF0 PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ0_3 QF0 PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ0_4 QF0 PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ0_5 QF0 PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ0_6 QF0 PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ0_7 QF0 PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ0_8 QF0 PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ0_9 QF0 PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* source 0 drain switches, sized as the sink ones in PMOS
XSWQS0 SRC0 OESRCB0 QS0 VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSWQR0 QR0 RANGEB QF0 VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSWQF0 SRC0 OESRCB0 QR0 VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* source 0 charge cancellation: the AND of the fast group's switch gates drives 18 fF into PG;
* its pull-down is starved to about 1.5 uA by a 0.3/2.5 on NGD, to follow the units as they
* charge their bus to VDD
XCNQ0_PR CNQ0_1 RANGEB VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCNQ0_PO CNQ0 OESRCB0 CNQ0_1 VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCNQ0_NR CNQ0 RANGEB CNQ0_2 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCNQ0_NO CNQ0 OESRCB0 CNQ0_2 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCNQ0_B CNQ0_2 NGD VSS VSS sg13_hv_nmos w=0.3u l=2.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XCNQ0_E CNQ0_2 ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCCQ0 PG CNQ0 cap_cmim w=3.4u l=3.4u

* source 1, unit 0 alone in the sleep group, units 1 to 9 in the fast group
XMQ1_0 QS1 PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ1_1 QF1 PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ1_2 QF1 PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ1_3 QF1 PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ1_4 QF1 PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ1_5 QF1 PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ1_6 QF1 PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ1_7 QF1 PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ1_8 QF1 PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ1_9 QF1 PG VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* source 1 drain switches, sized as the sink ones in PMOS
XSWQS1 SRC1 OESRCB1 QS1 VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSWQR1 QR1 RANGEB QF1 VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSWQF1 SRC1 OESRCB1 QR1 VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* source 1 charge cancellation, sized as source 0's
XCNQ1_PR CNQ1_1 RANGEB VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCNQ1_PO CNQ1 OESRCB1 CNQ1_1 VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCNQ1_NR CNQ1 RANGEB CNQ1_2 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCNQ1_NO CNQ1 OESRCB1 CNQ1_2 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCNQ1_B CNQ1_2 NGD VSS VSS sg13_hv_nmos w=0.3u l=2.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XCNQ1_E CNQ1_2 ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCCQ1 PG CNQ1 cap_cmim w=3.4u l=3.4u

* complements for the source switches; each pull-down is starved by a 0.3/2.5 on NGD, so that
* a source bus joins its pin over some tens of ns, because a faster PG edge reached the other
* source through its units' gate-drain charge
XINR_N RANGEB RANGE XINR_1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINR_B XINR_1 NGD VSS VSS sg13_hv_nmos w=0.3u l=2.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XINR_E XINR_1 ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINR_P RANGEB RANGE VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XINQ0_N OESRCB0 OESRC0 XINQ0_1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINQ0_B XINQ0_1 NGD VSS VSS sg13_hv_nmos w=0.3u l=2.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XINQ0_E XINQ0_1 ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINQ0_P OESRCB0 OESRC0 VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XINQ1_N OESRCB1 OESRC1 XINQ1_1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINQ1_B XINQ1_1 NGD VSS VSS sg13_hv_nmos w=0.3u l=2.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XINQ1_E XINQ1_1 ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINQ1_P OESRCB1 OESRC1 VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* slow copy of RANGE for the sink range switches, driven like the output enables
XDRR_N RANGED RANGEB VSS VSS sg13_hv_nmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XDRR_P RANGED RANGEB DRR_1 VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDRR_B DRR_1 PG VDD VDD sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDRR_E DRR_1 EN VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-down clamp of NGD, weak for the same reason as the PG clamp
XCLNGD NGD ENB VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* edge dummies, one unit of each kind at each end, tied off
XDN0a VSS VSS DN0_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN0b DN0_1 VSS DN0_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN0c DN0_2 VSS VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN1a VSS VSS DN1_1 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN1b DN1_1 VSS DN1_2 VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN1c DN1_2 VSS VSS VSS sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDP0 VDD VDD VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDP1 VDD VDD VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias_array
