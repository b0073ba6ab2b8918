v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 60 -110 60 110 {}
L 4 60 110 -60 110 {}
L 4 -60 110 -60 -110 {}
B 5 77.5 -92.5 82.5 -87.5 {name=IN dir=inout}
L 4 60 -90 80 -90 {}
T {IN} 55 -96 0 1 0.2 0.2 {}
B 5 77.5 -72.5 82.5 -67.5 {name=OUT dir=inout}
L 4 60 -70 80 -70 {}
T {OUT} 55 -76 0 1 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=BA dir=in}
L 4 -80 -50 -60 -50 {}
T {BA} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=BB dir=in}
L 4 -80 -30 -60 -30 {}
T {BB} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=GOA dir=in}
L 4 -80 -10 -60 -10 {}
T {GOA} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=GOB dir=in}
L 4 -80 10 -60 10 {}
T {GOB} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=GIA dir=in}
L 4 -80 30 -60 30 {}
T {GIA} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=GIB dir=in}
L 4 -80 50 -60 50 {}
T {GIB} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=HOLD dir=in}
L 4 -80 70 -60 70 {}
T {HOLD} -55 64 0 0 0.2 0.2 {}
B 5 77.5 87.5 82.5 92.5 {name=GND dir=inout}
L 4 60 90 80 90 {}
T {GND} 55 84 0 1 0.2 0.2 {}
T {@symname} -55 -140 0 0 0.25 0.25 {}
T {@name} -55 115 0 0 0.2 0.2 {}
