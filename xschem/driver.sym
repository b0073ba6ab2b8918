v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -220 60 -220 {}
L 4 60 -220 60 220 {}
L 4 60 220 -60 220 {}
L 4 -60 220 -60 -220 {}
B 5 -82.5 -202.5 -77.5 -197.5 {name=PA dir=in}
L 4 -80 -200 -60 -200 {}
T {PA} -55 -206 0 0 0.2 0.2 {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=PB dir=in}
L 4 -80 -180 -60 -180 {}
T {PB} -55 -186 0 0 0.2 0.2 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=S1 dir=in}
L 4 -80 -160 -60 -160 {}
T {S1} -55 -166 0 0 0.2 0.2 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=S2 dir=in}
L 4 -80 -140 -60 -140 {}
T {S2} -55 -146 0 0 0.2 0.2 {}
B 5 77.5 -202.5 82.5 -197.5 {name=VPUMP dir=inout}
L 4 60 -200 80 -200 {}
T {VPUMP} 55 -206 0 1 0.2 0.2 {}
B 5 77.5 -182.5 82.5 -177.5 {name=IN dir=inout}
L 4 60 -180 80 -180 {}
T {IN} 55 -186 0 1 0.2 0.2 {}
B 5 77.5 -162.5 82.5 -157.5 {name=OUT dir=inout}
L 4 60 -160 80 -160 {}
T {OUT} 55 -166 0 1 0.2 0.2 {}
B 5 77.5 -142.5 82.5 -137.5 {name=BA dir=out}
L 4 60 -140 80 -140 {}
T {BA} 55 -146 0 1 0.2 0.2 {}
B 5 77.5 -122.5 82.5 -117.5 {name=BB dir=out}
L 4 60 -120 80 -120 {}
T {BB} 55 -126 0 1 0.2 0.2 {}
B 5 77.5 -102.5 82.5 -97.5 {name=GOA dir=out}
L 4 60 -100 80 -100 {}
T {GOA} 55 -106 0 1 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=GOB dir=out}
L 4 60 -80 80 -80 {}
T {GOB} 55 -86 0 1 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=GIA dir=out}
L 4 60 -60 80 -60 {}
T {GIA} 55 -66 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=GIB dir=out}
L 4 60 -40 80 -40 {}
T {GIB} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=GND dir=inout}
L 4 60 -20 80 -20 {}
T {GND} 55 -26 0 1 0.2 0.2 {}
T {@symname} -55 -250 0 0 0.25 0.25 {}
T {@name} -55 225 0 0 0.2 0.2 {}
