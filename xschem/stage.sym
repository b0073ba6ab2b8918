v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 60 -140 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -140 {}
B 5 77.5 -122.5 82.5 -117.5 {name=IN dir=inout}
L 4 60 -120 80 -120 {}
T {IN} 55 -126 0 1 0.2 0.2 {}
B 5 77.5 -102.5 82.5 -97.5 {name=OUT dir=inout}
L 4 60 -100 80 -100 {}
T {OUT} 55 -106 0 1 0.2 0.2 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=BA dir=in}
L 4 -80 -120 -60 -120 {}
T {BA} -55 -126 0 0 0.2 0.2 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=BB dir=in}
L 4 -80 -100 -60 -100 {}
T {BB} -55 -106 0 0 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=GOA dir=in}
L 4 -80 -80 -60 -80 {}
T {GOA} -55 -86 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=GOB dir=in}
L 4 -80 -60 -60 -60 {}
T {GOB} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=GIA dir=in}
L 4 -80 -40 -60 -40 {}
T {GIA} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=GIB dir=in}
L 4 -80 -20 -60 -20 {}
T {GIB} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=GND dir=inout}
L 4 60 -80 80 -80 {}
T {GND} 55 -86 0 1 0.2 0.2 {}
T {@symname} -55 -170 0 0 0.25 0.25 {}
T {@name} -55 145 0 0 0.2 0.2 {}
