v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
B 5 77.5 -72.5 82.5 -67.5 {name=VDD dir=inout}
L 4 60 -70 80 -70 {}
T {VDD} 55 -76 0 1 0.2 0.2 {}
B 5 77.5 -52.5 82.5 -47.5 {name=VPUMP dir=inout}
L 4 60 -50 80 -50 {}
T {VPUMP} 55 -56 0 1 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=PG dir=in}
L 4 -80 -30 -60 -30 {}
T {PG} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=RUN dir=in}
L 4 -80 -10 -60 -10 {}
T {RUN} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=RUNB dir=in}
L 4 -80 10 -60 10 {}
T {RUNB} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=GAP dir=in}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=GO dir=in}
T {GO} -55 64 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
T {GAP} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VREF dir=in}
L 4 -80 30 -60 30 {}
T {VREF} -55 24 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=NBIAS dir=out}
L 4 60 10 80 10 {}
T {NBIAS} 55 4 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=GND dir=inout}
L 4 60 50 80 50 {}
T {GND} 55 44 0 1 0.2 0.2 {}
T {@symname} -55 -120 0 0 0.25 0.25 {}
T {@name} -55 95 0 0 0.2 0.2 {}
