v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IN dir=in}
L 4 -80 -40 -60 -40 {}
T {IN} -55 -46 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=OUT dir=out}
L 4 60 -40 80 -40 {}
T {OUT} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=OUTB dir=out}
L 4 60 -20 80 -20 {}
T {OUTB} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=VCCD dir=inout}
L 4 60 0 80 0 {}
T {VCCD} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=VDD dir=inout}
L 4 60 20 80 20 {}
T {VDD} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=GND dir=inout}
L 4 60 40 80 40 {}
T {GND} 55 34 0 1 0.2 0.2 {}
T {@symname} -55 -90 0 0 0.25 0.25 {}
T {@name} -55 65 0 0 0.2 0.2 {}
