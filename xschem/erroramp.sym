v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=INP dir=in}
L 4 -80 -50 -60 -50 {}
T {INP} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=INM dir=in}
L 4 -80 -30 -60 -30 {}
T {INM} -55 -36 0 0 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=OUT dir=out}
L 4 60 -10 80 -10 {}
T {OUT} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=VDD dir=inout}
L 4 60 10 80 10 {}
T {VDD} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=GND dir=inout}
L 4 60 30 80 30 {}
T {GND} 55 24 0 1 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=RUN dir=in}
L 4 -80 30 -60 30 {}
T {RUN} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=RUNB dir=in}
L 4 -80 50 -60 50 {}
T {RUNB} -55 44 0 0 0.2 0.2 {}
T {@symname} -55 -100 0 0 0.25 0.25 {}
T {@name} -55 75 0 0 0.2 0.2 {}
