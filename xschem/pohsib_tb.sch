v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -760 360 -760 380 {lab=vdd}
N -760 440 -760 480 {lab=vbat}
N -760 540 -760 560 {lab=GND}
N -640 360 -640 380 {lab=vss}
N -640 440 -640 460 {lab=GND}
N -520 360 -520 380 {lab=en}
N -520 440 -520 480 {lab=en_drv}
N -520 540 -520 560 {lab=GND}
N -400 360 -400 380 {lab=range}
N -400 440 -400 480 {lab=range_drv}
N -400 540 -400 560 {lab=GND}
N -280 360 -280 380 {lab=oesnk0}
N -280 440 -280 480 {lab=oesnk0_drv}
N -280 540 -280 560 {lab=GND}
N -160 360 -160 380 {lab=oesnk1}
N -160 440 -160 480 {lab=oesnk1_drv}
N -160 540 -160 560 {lab=GND}
N -40 360 -40 380 {lab=oesnk2}
N -40 440 -40 480 {lab=oesnk2_drv}
N -40 540 -40 560 {lab=GND}
N 80 360 80 380 {lab=oesnk3}
N 80 440 80 480 {lab=oesnk3_drv}
N 80 540 80 560 {lab=GND}
N 200 360 200 380 {lab=oesrc0}
N 200 440 200 480 {lab=oesrc0_drv}
N 200 540 200 560 {lab=GND}
N 320 360 320 380 {lab=oesrc1}
N 320 440 320 480 {lab=oesrc1_drv}
N 320 540 320 560 {lab=GND}
N -760 720 -760 740 {lab=trim0}
N -760 800 -760 820 {lab=GND}
N -640 720 -640 740 {lab=trim1}
N -640 800 -640 820 {lab=GND}
N -520 720 -520 740 {lab=trim2}
N -520 800 -520 820 {lab=GND}
N -400 720 -400 740 {lab=trim3}
N -400 800 -400 820 {lab=GND}
N -280 720 -280 740 {lab=trim4}
N -280 800 -280 820 {lab=GND}
N -160 720 -160 740 {lab=trim5}
N -160 800 -160 820 {lab=GND}
N -40 720 -40 740 {lab=trim6}
N -40 800 -40 820 {lab=GND}
N -760 1000 -760 1020 {lab=vdd}
N -760 1080 -760 1100 {lab=lsnk0}
N -760 1100 -760 1120 {lab=lsnk0}
N -760 1150 -720 1150 {lab=lsnk0}
N -720 1100 -720 1150 {lab=lsnk0}
N -760 1100 -720 1100 {lab=lsnk0}
N -760 1180 -760 1200 {lab=psnk0}
N -800 1150 -800 1200 {lab=psnk0}
N -800 1200 -760 1200 {lab=psnk0}
N -600 1000 -600 1020 {lab=vdd}
N -600 1080 -600 1100 {lab=lsnk1}
N -600 1100 -600 1120 {lab=lsnk1}
N -600 1150 -560 1150 {lab=lsnk1}
N -560 1100 -560 1150 {lab=lsnk1}
N -600 1100 -560 1100 {lab=lsnk1}
N -600 1180 -600 1200 {lab=psnk1}
N -640 1150 -640 1200 {lab=psnk1}
N -640 1200 -600 1200 {lab=psnk1}
N -440 1000 -440 1020 {lab=vdd}
N -440 1080 -440 1100 {lab=lsnk2}
N -440 1100 -440 1120 {lab=lsnk2}
N -440 1150 -400 1150 {lab=lsnk2}
N -400 1100 -400 1150 {lab=lsnk2}
N -440 1100 -400 1100 {lab=lsnk2}
N -440 1180 -440 1200 {lab=psnk2}
N -480 1150 -480 1200 {lab=psnk2}
N -480 1200 -440 1200 {lab=psnk2}
N -280 1000 -280 1020 {lab=vdd}
N -280 1080 -280 1100 {lab=lsnk3}
N -280 1100 -280 1120 {lab=lsnk3}
N -280 1150 -240 1150 {lab=lsnk3}
N -240 1100 -240 1150 {lab=lsnk3}
N -280 1100 -240 1100 {lab=lsnk3}
N -280 1180 -280 1200 {lab=psnk3}
N -320 1150 -320 1200 {lab=psnk3}
N -320 1200 -280 1200 {lab=psnk3}
N -80 1000 -80 1020 {lab=psrc0}
N -80 1020 -80 1040 {lab=psrc0}
N -120 1020 -80 1020 {lab=psrc0}
N -120 1020 -120 1070 {lab=psrc0}
N -80 1070 -20 1070 {lab=GND}
N -20 1070 -20 1120 {lab=GND}
N -80 1100 -80 1140 {lab=lsrc0}
N -80 1200 -80 1220 {lab=GND}
N 80 1000 80 1020 {lab=psrc1}
N 80 1020 80 1040 {lab=psrc1}
N 40 1020 80 1020 {lab=psrc1}
N 40 1020 40 1070 {lab=psrc1}
N 80 1070 140 1070 {lab=GND}
N 140 1070 140 1120 {lab=GND}
N 80 1100 80 1140 {lab=lsrc1}
N 80 1200 80 1220 {lab=GND}
N -760 1300 -760 1320 {lab=snk0}
N -760 1380 -760 1400 {lab=psnk0}
N -600 1300 -600 1320 {lab=snk1}
N -600 1380 -600 1400 {lab=psnk1}
N -440 1300 -440 1320 {lab=snk2}
N -440 1380 -440 1400 {lab=psnk2}
N -280 1300 -280 1320 {lab=snk3}
N -280 1380 -280 1400 {lab=psnk3}
N -80 1300 -80 1320 {lab=src0}
N -80 1380 -80 1400 {lab=psrc0}
N 80 1300 80 1320 {lab=src1}
N 80 1380 80 1400 {lab=psrc1}
C {pohsib.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -140 -140 0 0 {name=p1 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -140 -120 0 0 {name=p2 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} -140 -100 0 0 {name=p3 sig_type=std_logic lab=oesnk0}
C {devices/lab_pin.sym} -140 -80 0 0 {name=p4 sig_type=std_logic lab=oesnk1}
C {devices/lab_pin.sym} -140 -60 0 0 {name=p5 sig_type=std_logic lab=oesnk2}
C {devices/lab_pin.sym} -140 -40 0 0 {name=p6 sig_type=std_logic lab=oesnk3}
C {devices/lab_pin.sym} -140 -20 0 0 {name=p7 sig_type=std_logic lab=oesrc0}
C {devices/lab_pin.sym} -140 0 0 0 {name=p8 sig_type=std_logic lab=oesrc1}
C {devices/lab_pin.sym} -140 20 0 0 {name=p9 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} -140 40 0 0 {name=p10 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} -140 60 0 0 {name=p11 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} -140 80 0 0 {name=p12 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} -140 100 0 0 {name=p13 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} -140 120 0 0 {name=p14 sig_type=std_logic lab=trim5}
C {devices/lab_pin.sym} -140 140 0 0 {name=p15 sig_type=std_logic lab=trim6}
C {devices/lab_pin.sym} 140 -100 0 1 {name=p16 sig_type=std_logic lab=snk0}
C {devices/lab_pin.sym} 140 -80 0 1 {name=p17 sig_type=std_logic lab=snk1}
C {devices/lab_pin.sym} 140 -60 0 1 {name=p18 sig_type=std_logic lab=snk2}
C {devices/lab_pin.sym} 140 -40 0 1 {name=p19 sig_type=std_logic lab=snk3}
C {devices/lab_pin.sym} 140 60 0 1 {name=p20 sig_type=std_logic lab=src0}
C {devices/lab_pin.sym} 140 80 0 1 {name=p21 sig_type=std_logic lab=src1}
C {devices/lab_pin.sym} 0 -200 3 1 {name=p22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 200 1 1 {name=p23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -760 360 3 1 {name=p24 sig_type=std_logic lab=vdd}
C {devices/res.sym} -760 410 0 0 {name=Rbat value=0.5 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} -760 460 0 1 {name=p25 sig_type=std_logic lab=vbat}
C {devices/vsource.sym} -760 510 0 0 {name=Vbat value=\{vdd\} savecurrent=false}
C {devices/gnd.sym} -760 560 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} -640 360 3 1 {name=p26 sig_type=std_logic lab=vss}
C {devices/ammeter.sym} -640 410 0 0 {name=Vvss savecurrent=false spice_ignore=0}
C {devices/gnd.sym} -640 460 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} -520 360 3 1 {name=p27 sig_type=std_logic lab=en}
C {devices/res.sym} -520 410 0 0 {name=Ren value=1k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} -520 460 0 1 {name=p28 sig_type=std_logic lab=en_drv}
C {devices/vsource.sym} -520 510 0 0 {name=Ven value=\{vdd\} savecurrent=false}
C {devices/gnd.sym} -520 560 0 0 {name=l3 lab=GND}
C {devices/lab_pin.sym} -400 360 3 1 {name=p29 sig_type=std_logic lab=range}
C {devices/res.sym} -400 410 0 0 {name=Rrange value=1k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} -400 460 0 1 {name=p30 sig_type=std_logic lab=range_drv}
C {devices/vsource.sym} -400 510 0 0 {name=Vrange value=\{vdd\} savecurrent=false}
C {devices/gnd.sym} -400 560 0 0 {name=l4 lab=GND}
C {devices/lab_pin.sym} -280 360 3 1 {name=p31 sig_type=std_logic lab=oesnk0}
C {devices/res.sym} -280 410 0 0 {name=Roesnk0 value=1k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} -280 460 0 1 {name=p32 sig_type=std_logic lab=oesnk0_drv}
C {devices/vsource.sym} -280 510 0 0 {name=Voesnk0 value=\{vdd\} savecurrent=false}
C {devices/gnd.sym} -280 560 0 0 {name=l5 lab=GND}
C {devices/lab_pin.sym} -160 360 3 1 {name=p33 sig_type=std_logic lab=oesnk1}
C {devices/res.sym} -160 410 0 0 {name=Roesnk1 value=1k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} -160 460 0 1 {name=p34 sig_type=std_logic lab=oesnk1_drv}
C {devices/vsource.sym} -160 510 0 0 {name=Voesnk1 value=\{vdd\} savecurrent=false}
C {devices/gnd.sym} -160 560 0 0 {name=l6 lab=GND}
C {devices/lab_pin.sym} -40 360 3 1 {name=p35 sig_type=std_logic lab=oesnk2}
C {devices/res.sym} -40 410 0 0 {name=Roesnk2 value=1k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} -40 460 0 1 {name=p36 sig_type=std_logic lab=oesnk2_drv}
C {devices/vsource.sym} -40 510 0 0 {name=Voesnk2 value=\{vdd\} savecurrent=false}
C {devices/gnd.sym} -40 560 0 0 {name=l7 lab=GND}
C {devices/lab_pin.sym} 80 360 3 1 {name=p37 sig_type=std_logic lab=oesnk3}
C {devices/res.sym} 80 410 0 0 {name=Roesnk3 value=1k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 80 460 0 1 {name=p38 sig_type=std_logic lab=oesnk3_drv}
C {devices/vsource.sym} 80 510 0 0 {name=Voesnk3 value=\{vdd\} savecurrent=false}
C {devices/gnd.sym} 80 560 0 0 {name=l8 lab=GND}
C {devices/lab_pin.sym} 200 360 3 1 {name=p39 sig_type=std_logic lab=oesrc0}
C {devices/res.sym} 200 410 0 0 {name=Roesrc0 value=1k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 200 460 0 1 {name=p40 sig_type=std_logic lab=oesrc0_drv}
C {devices/vsource.sym} 200 510 0 0 {name=Voesrc0 value=\{vdd\} savecurrent=false}
C {devices/gnd.sym} 200 560 0 0 {name=l9 lab=GND}
C {devices/lab_pin.sym} 320 360 3 1 {name=p41 sig_type=std_logic lab=oesrc1}
C {devices/res.sym} 320 410 0 0 {name=Roesrc1 value=1k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 320 460 0 1 {name=p42 sig_type=std_logic lab=oesrc1_drv}
C {devices/vsource.sym} 320 510 0 0 {name=Voesrc1 value=\{vdd\} savecurrent=false}
C {devices/gnd.sym} 320 560 0 0 {name=l10 lab=GND}
C {devices/lab_pin.sym} -760 720 3 1 {name=p43 sig_type=std_logic lab=trim0}
C {devices/res.sym} -760 770 0 0 {name=Rtrim0 value=1k footprint=1206 device=resistor m=1}
C {devices/gnd.sym} -760 820 0 0 {name=l11 lab=GND}
C {devices/lab_pin.sym} -640 720 3 1 {name=p44 sig_type=std_logic lab=trim1}
C {devices/res.sym} -640 770 0 0 {name=Rtrim1 value=1k footprint=1206 device=resistor m=1}
C {devices/gnd.sym} -640 820 0 0 {name=l12 lab=GND}
C {devices/lab_pin.sym} -520 720 3 1 {name=p45 sig_type=std_logic lab=trim2}
C {devices/res.sym} -520 770 0 0 {name=Rtrim2 value=1k footprint=1206 device=resistor m=1}
C {devices/gnd.sym} -520 820 0 0 {name=l13 lab=GND}
C {devices/lab_pin.sym} -400 720 3 1 {name=p46 sig_type=std_logic lab=trim3}
C {devices/res.sym} -400 770 0 0 {name=Rtrim3 value=1k footprint=1206 device=resistor m=1}
C {devices/gnd.sym} -400 820 0 0 {name=l14 lab=GND}
C {devices/lab_pin.sym} -280 720 3 1 {name=p47 sig_type=std_logic lab=trim4}
C {devices/res.sym} -280 770 0 0 {name=Rtrim4 value=1k footprint=1206 device=resistor m=1}
C {devices/gnd.sym} -280 820 0 0 {name=l15 lab=GND}
C {devices/lab_pin.sym} -160 720 3 1 {name=p48 sig_type=std_logic lab=trim5}
C {devices/res.sym} -160 770 0 0 {name=Rtrim5 value=1k footprint=1206 device=resistor m=1}
C {devices/gnd.sym} -160 820 0 0 {name=l16 lab=GND}
C {devices/lab_pin.sym} -40 720 3 1 {name=p49 sig_type=std_logic lab=trim6}
C {devices/res.sym} -40 770 0 0 {name=Rtrim6 value=1k footprint=1206 device=resistor m=1}
C {devices/gnd.sym} -40 820 0 0 {name=l17 lab=GND}
C {devices/lab_pin.sym} -760 1000 3 1 {name=p50 sig_type=std_logic lab=vdd}
C {devices/ammeter.sym} -760 1050 0 0 {name=Vsnk0 savecurrent=false spice_ignore=0}
C {devices/lab_pin.sym} -760 1100 0 1 {name=p51 sig_type=std_logic lab=lsnk0}
C {sg13g2_pr/sg13_hv_pmos.sym} -780 1150 0 0 {name=LSNK0
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -760 1200 0 1 {name=p52 sig_type=std_logic lab=psnk0}
C {devices/lab_pin.sym} -600 1000 3 1 {name=p53 sig_type=std_logic lab=vdd}
C {devices/ammeter.sym} -600 1050 0 0 {name=Vsnk1 savecurrent=false spice_ignore=0}
C {devices/lab_pin.sym} -600 1100 0 1 {name=p54 sig_type=std_logic lab=lsnk1}
C {sg13g2_pr/sg13_hv_pmos.sym} -620 1150 0 0 {name=LSNK1
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -600 1200 0 1 {name=p55 sig_type=std_logic lab=psnk1}
C {devices/lab_pin.sym} -440 1000 3 1 {name=p56 sig_type=std_logic lab=vdd}
C {devices/ammeter.sym} -440 1050 0 0 {name=Vsnk2 savecurrent=false spice_ignore=0}
C {devices/lab_pin.sym} -440 1100 0 1 {name=p57 sig_type=std_logic lab=lsnk2}
C {sg13g2_pr/sg13_hv_pmos.sym} -460 1150 0 0 {name=LSNK2
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -440 1200 0 1 {name=p58 sig_type=std_logic lab=psnk2}
C {devices/lab_pin.sym} -280 1000 3 1 {name=p59 sig_type=std_logic lab=vdd}
C {devices/ammeter.sym} -280 1050 0 0 {name=Vsnk3 savecurrent=false spice_ignore=0}
C {devices/lab_pin.sym} -280 1100 0 1 {name=p60 sig_type=std_logic lab=lsnk3}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 1150 0 0 {name=LSNK3
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 1200 0 1 {name=p61 sig_type=std_logic lab=psnk3}
C {devices/lab_pin.sym} -80 1000 3 1 {name=p62 sig_type=std_logic lab=psrc0}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 1070 0 0 {name=LSRC0
l=4u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/gnd.sym} -20 1120 0 0 {name=l18 lab=GND}
C {devices/lab_pin.sym} -80 1120 0 1 {name=p63 sig_type=std_logic lab=lsrc0}
C {devices/ammeter.sym} -80 1170 0 0 {name=Vsrc0 savecurrent=false spice_ignore=0}
C {devices/gnd.sym} -80 1220 0 0 {name=l19 lab=GND}
C {devices/lab_pin.sym} 80 1000 3 1 {name=p64 sig_type=std_logic lab=psrc1}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 1070 0 0 {name=LSRC1
l=4u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/gnd.sym} 140 1120 0 0 {name=l20 lab=GND}
C {devices/lab_pin.sym} 80 1120 0 1 {name=p65 sig_type=std_logic lab=lsrc1}
C {devices/ammeter.sym} 80 1170 0 0 {name=Vsrc1 savecurrent=false spice_ignore=0}
C {devices/gnd.sym} 80 1220 0 0 {name=l21 lab=GND}
C {devices/code_shown.sym} 300 -200 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.param vdd=3.3
.lib $::MODELS_NGSPICE/cornerMOShv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerRES.lib res_typ
.lib $::MODELS_NGSPICE/cornerCAP.lib cap_typ
.include [file normalize [xschem get current_dirname]/../ip/pohsib.sp]
.include [file normalize [xschem get current_dirname]/../ip/bias_enable.sp]
.include [file normalize [xschem get current_dirname]/../ip/pohsib_core.sp]
.include [file normalize [xschem get current_dirname]/../ip/bias_loop.sp]
.include [file normalize [xschem get current_dirname]/../ip/bias_comp.sp]
.include [file normalize [xschem get current_dirname]/../ip/bias_startup.sp]
.include [file normalize [xschem get current_dirname]/../ip/bias_array.sp]
.include [file normalize [xschem get current_dirname]/../ip/bias_trim.sp]
"}
C {devices/lab_pin.sym} -760 1300 3 1 {name=p100 sig_type=std_logic lab=snk0}
C {devices/vsource.sym} -760 1350 0 0 {name=Vpsnk0 value=0 savecurrent=false}
C {devices/lab_pin.sym} -760 1400 0 1 {name=p101 sig_type=std_logic lab=psnk0}
C {devices/lab_pin.sym} -600 1300 3 1 {name=p102 sig_type=std_logic lab=snk1}
C {devices/vsource.sym} -600 1350 0 0 {name=Vpsnk1 value=0 savecurrent=false}
C {devices/lab_pin.sym} -600 1400 0 1 {name=p103 sig_type=std_logic lab=psnk1}
C {devices/lab_pin.sym} -440 1300 3 1 {name=p104 sig_type=std_logic lab=snk2}
C {devices/vsource.sym} -440 1350 0 0 {name=Vpsnk2 value=0 savecurrent=false}
C {devices/lab_pin.sym} -440 1400 0 1 {name=p105 sig_type=std_logic lab=psnk2}
C {devices/lab_pin.sym} -280 1300 3 1 {name=p106 sig_type=std_logic lab=snk3}
C {devices/vsource.sym} -280 1350 0 0 {name=Vpsnk3 value=0 savecurrent=false}
C {devices/lab_pin.sym} -280 1400 0 1 {name=p107 sig_type=std_logic lab=psnk3}
C {devices/lab_pin.sym} -80 1300 3 1 {name=p108 sig_type=std_logic lab=src0}
C {devices/vsource.sym} -80 1350 0 0 {name=Vpsrc0 value=0 savecurrent=false}
C {devices/lab_pin.sym} -80 1400 0 1 {name=p109 sig_type=std_logic lab=psrc0}
C {devices/lab_pin.sym} 80 1300 3 1 {name=p110 sig_type=std_logic lab=src1}
C {devices/vsource.sym} 80 1350 0 0 {name=Vpsrc1 value=0 savecurrent=false}
C {devices/lab_pin.sym} 80 1400 0 1 {name=p111 sig_type=std_logic lab=psrc1}
