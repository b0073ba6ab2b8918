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
B 5 -82.5 -122.5 -77.5 -117.5 {name=PA dir=in}
L 4 -80 -120 -60 -120 {}
T {PA} -55 -126 0 0 0.2 0.2 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=PB dir=in}
L 4 -80 -100 -60 -100 {}
T {PB} -55 -106 0 0 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=S1 dir=in}
L 4 -80 -80 -60 -80 {}
T {S1} -55 -86 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=S2 dir=in}
L 4 -80 -60 -60 -60 {}
T {S2} -55 -66 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VPUMP dir=inout}
L 4 60 -40 80 -40 {}
T {VPUMP} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=inout}
L 4 60 -20 80 -20 {}
T {OUT} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=BA dir=out}
L 4 60 0 80 0 {}
T {BA} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=BB dir=out}
L 4 60 20 80 20 {}
T {BB} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=GOA dir=out}
L 4 60 40 80 40 {}
T {GOA} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=GOB dir=out}
L 4 60 60 80 60 {}
T {GOB} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=GIA dir=out}
L 4 60 80 80 80 {}
T {GIA} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=GIB dir=out}
L 4 60 100 80 100 {}
T {GIB} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=GND dir=inout}
L 4 60 120 80 120 {}
T {GND} 55 114 0 1 0.2 0.2 {}
T {@symname} -55 -170 0 0 0.25 0.25 {}
T {@name} -55 145 0 0 0.2 0.2 {}
