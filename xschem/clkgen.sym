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
L 4 60 -90 60 110 {}
L 4 60 110 -60 110 {}
L 4 -60 110 -60 -90 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=CLK dir=in}
L 4 -80 -70 -60 -70 {}
T {CLK} -55 -76 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=EN dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=GO dir=in}
L 4 -80 -30 -60 -30 {}
T {GO} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=NBIAS dir=in}
L 4 -80 -10 -60 -10 {}
T {NBIAS} -55 -16 0 0 0.2 0.2 {}
L 4 -80 -50 -60 -50 {}
T {EN} -55 -56 0 0 0.2 0.2 {}
B 5 77.5 -72.5 82.5 -67.5 {name=PA dir=out}
L 4 60 -70 80 -70 {}
T {PA} 55 -76 0 1 0.2 0.2 {}
B 5 77.5 -52.5 82.5 -47.5 {name=PB dir=out}
L 4 60 -50 80 -50 {}
T {PB} 55 -56 0 1 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=S1 dir=out}
L 4 60 -30 80 -30 {}
T {S1} 55 -36 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=S2 dir=out}
L 4 60 -10 80 -10 {}
T {S2} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=RUN dir=out}
L 4 60 10 80 10 {}
T {RUN} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=RUNB dir=out}
L 4 60 30 80 30 {}
T {RUNB} 55 24 0 1 0.2 0.2 {}
B 5 77.5 87.5 82.5 92.5 {name=GAP dir=out}
L 4 60 90 80 90 {}
T {GAP} 55 84 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=VDD dir=inout}
L 4 60 50 80 50 {}
T {VDD} 55 44 0 1 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=GND dir=inout}
L 4 60 70 80 70 {}
T {GND} 55 64 0 1 0.2 0.2 {}
T {@symname} -55 -120 0 0 0.25 0.25 {}
T {@name} -55 115 0 0 0.2 0.2 {}
