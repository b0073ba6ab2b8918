v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VREF dir=in}
L 4 -80 -60 -60 -60 {}
T {VREF} -55 -66 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=FB dir=out}
L 4 60 -40 80 -40 {}
T {FB} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=SS dir=out}
L 4 60 -20 80 -20 {}
T {SS} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=VOUT dir=inout}
L 4 60 0 80 0 {}
T {VOUT} 55 -6 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=RUN dir=in}
L 4 -80 20 -60 20 {}
T {RUN} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=RUNB dir=in}
L 4 -80 40 -60 40 {}
T {RUNB} -55 34 0 0 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=GND dir=inout}
L 4 60 40 80 40 {}
T {GND} 55 34 0 1 0.2 0.2 {}
T {@symname} -55 -110 0 0 0.25 0.25 {}
T {@name} -55 85 0 0 0.2 0.2 {}
