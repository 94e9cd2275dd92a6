v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
default_schematic=ignore
}
V {}
S {}
E {}
L 4 -120 -180 120 -180 {}
L 4 120 -180 120 180 {}
L 4 -120 180 120 180 {}
L 4 -120 -180 -120 180 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
L 4 -140 -140 -120 -140 {}
L 4 -140 -120 -120 -120 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
L 4 -140 100 -120 100 {}
L 4 -140 120 -120 120 {}
L 4 -140 140 -120 140 {}
L 4 120 -100 140 -100 {}
L 4 120 -80 140 -80 {}
L 4 120 -60 140 -60 {}
L 4 120 -40 140 -40 {}
L 4 120 60 140 60 {}
L 4 120 80 140 80 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
B 5 -142.5 -142.5 -137.5 -137.5 {name=EN dir=in}
B 5 -142.5 -122.5 -137.5 -117.5 {name=RANGE dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=OESNK0 dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=OESNK1 dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=OESNK2 dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=OESNK3 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=OESRC0 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=OESRC1 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=TRIM0 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=TRIM1 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=TRIM2 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=TRIM3 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=TRIM4 dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=TRIM5 dir=in}
B 5 -142.5 137.5 -137.5 142.5 {name=TRIM6 dir=in}
B 5 137.5 -102.5 142.5 -97.5 {name=SNK0 dir=out}
B 5 137.5 -82.5 142.5 -77.5 {name=SNK1 dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=SNK2 dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=SNK3 dir=out}
B 5 137.5 57.5 142.5 62.5 {name=SRC0 dir=out}
B 5 137.5 77.5 142.5 82.5 {name=SRC1 dir=out}
T {VDD} 0 -175 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 160 0 0 0.2 0.2 {hcenter=true}
T {EN} -115 -140 0 0 0.2 0.2 {vcenter=true}
T {RANGE} -115 -120 0 0 0.2 0.2 {vcenter=true}
T {OESNK0} -115 -100 0 0 0.2 0.2 {vcenter=true}
T {OESNK1} -115 -80 0 0 0.2 0.2 {vcenter=true}
T {OESNK2} -115 -60 0 0 0.2 0.2 {vcenter=true}
T {OESNK3} -115 -40 0 0 0.2 0.2 {vcenter=true}
T {OESRC0} -115 -20 0 0 0.2 0.2 {vcenter=true}
T {OESRC1} -115 0 0 0 0.2 0.2 {vcenter=true}
T {TRIM0} -115 20 0 0 0.2 0.2 {vcenter=true}
T {TRIM1} -115 40 0 0 0.2 0.2 {vcenter=true}
T {TRIM2} -115 60 0 0 0.2 0.2 {vcenter=true}
T {TRIM3} -115 80 0 0 0.2 0.2 {vcenter=true}
T {TRIM4} -115 100 0 0 0.2 0.2 {vcenter=true}
T {TRIM5} -115 120 0 0 0.2 0.2 {vcenter=true}
T {TRIM6} -115 140 0 0 0.2 0.2 {vcenter=true}
T {SNK0} 115 -100 0 1 0.2 0.2 {vcenter=true}
T {SNK1} 115 -80 0 1 0.2 0.2 {vcenter=true}
T {SNK2} 115 -60 0 1 0.2 0.2 {vcenter=true}
T {SNK3} 115 -40 0 1 0.2 0.2 {vcenter=true}
T {SRC0} 115 60 0 1 0.2 0.2 {vcenter=true}
T {SRC1} 115 80 0 1 0.2 0.2 {vcenter=true}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -200 0 0 0.2 0.2 {}
