v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -150 60 -150 {}
L 4 60 -150 60 150 {}
L 4 60 150 -60 150 {}
L 4 -60 150 -60 -150 {}
B 5 -82.5 -132.5 -77.5 -127.5 {name=PA dir=in}
L 4 -80 -130 -60 -130 {}
T {PA} -55 -136 0 0 0.2 0.2 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=PB dir=in}
L 4 -80 -110 -60 -110 {}
T {PB} -55 -116 0 0 0.2 0.2 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=S1 dir=in}
L 4 -80 -90 -60 -90 {}
T {S1} -55 -96 0 0 0.2 0.2 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=S2 dir=in}
L 4 -80 -70 -60 -70 {}
T {S2} -55 -76 0 0 0.2 0.2 {}
B 5 77.5 -52.5 82.5 -47.5 {name=VPUMP dir=inout}
L 4 60 -50 80 -50 {}
T {VPUMP} 55 -56 0 1 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=HOLD dir=in}
L 4 -80 -30 -60 -30 {}
T {HOLD} -55 -36 0 0 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=OUT dir=inout}
L 4 60 -10 80 -10 {}
T {OUT} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=BA dir=out}
L 4 60 10 80 10 {}
T {BA} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=BB dir=out}
L 4 60 30 80 30 {}
T {BB} 55 24 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=GOA dir=out}
L 4 60 50 80 50 {}
T {GOA} 55 44 0 1 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=GOB dir=out}
L 4 60 70 80 70 {}
T {GOB} 55 64 0 1 0.2 0.2 {}
B 5 77.5 87.5 82.5 92.5 {name=GIA dir=out}
L 4 60 90 80 90 {}
T {GIA} 55 84 0 1 0.2 0.2 {}
B 5 77.5 107.5 82.5 112.5 {name=GIB dir=out}
L 4 60 110 80 110 {}
T {GIB} 55 104 0 1 0.2 0.2 {}
B 5 77.5 127.5 82.5 132.5 {name=GND dir=inout}
L 4 60 130 80 130 {}
T {GND} 55 124 0 1 0.2 0.2 {}
T {@symname} -55 -180 0 0 0.25 0.25 {}
T {@name} -55 155 0 0 0.2 0.2 {}
