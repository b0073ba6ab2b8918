v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -1000 0 0 {name=p_in lab=IN}
C {opin.sym} 40 -960 0 0 {name=p_out lab=OUT}
C {opin.sym} 40 -920 0 0 {name=p_outb lab=OUTB}
C {iopin.sym} 40 -880 0 0 {name=p_vccd lab=VCCD}
C {iopin.sym} 40 -840 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} 40 -800 0 0 {name=p_gnd lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -1000 0 0 {name=M1
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 -970 0 1 {name=p1 sig_type=std_logic lab=inb}
C {lab_pin.sym} 180 -1000 0 0 {name=p2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 -1030 0 1 {name=p3 sig_type=std_logic lab=VCCD}
C {lab_pin.sym} 220 -1000 0 1 {name=p4 sig_type=std_logic lab=VCCD}
T {2/0.5: inb rise at vccd 1.6, ss_cold} 140 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -1000 0 0 {name=M2
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 540 -1030 0 1 {name=p7 sig_type=std_logic lab=inb}
C {lab_pin.sym} 500 -1000 0 0 {name=p8 sig_type=std_logic lab=IN}
C {lab_pin.sym} 540 -970 0 1 {name=p9 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 -1000 0 1 {name=p10 sig_type=std_logic lab=GND}
T {1/0.5: inb fall} 460 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 -1000 0 0 {name=M3
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 860 -1030 0 1 {name=p13 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 -1000 0 0 {name=p14 sig_type=std_logic lab=IN}
C {lab_pin.sym} 860 -970 0 1 {name=p15 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 -1000 0 1 {name=p16 sig_type=std_logic lab=GND}
T {4/0.5: beats M5 with 0.7 V overdrive} 780 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 -1000 0 0 {name=M4
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1180 -1030 0 1 {name=p19 sig_type=std_logic lab=y}
C {lab_pin.sym} 1140 -1000 0 0 {name=p20 sig_type=std_logic lab=inb}
C {lab_pin.sym} 1180 -970 0 1 {name=p21 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 -1000 0 1 {name=p22 sig_type=std_logic lab=GND}
T {4/0.5: beats M6 with 0.7 V overdrive} 1100 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 -1000 0 0 {name=M5
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1500 -970 0 1 {name=p25 sig_type=std_logic lab=x}
C {lab_pin.sym} 1460 -1000 0 0 {name=p26 sig_type=std_logic lab=y}
C {lab_pin.sym} 1500 -1030 0 1 {name=p27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 -1000 0 1 {name=p28 sig_type=std_logic lab=VDD}
T {0.42/1: weak, loses to M3} 1420 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -1000 0 0 {name=M6
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 -970 0 1 {name=p31 sig_type=std_logic lab=y}
C {lab_pin.sym} 1780 -1000 0 0 {name=p32 sig_type=std_logic lab=x}
C {lab_pin.sym} 1820 -1030 0 1 {name=p33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -1000 0 1 {name=p34 sig_type=std_logic lab=VDD}
T {0.42/1: weak, loses to M4} 1740 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -800 0 0 {name=M7
L=0.5
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 -770 0 1 {name=p37 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 -800 0 0 {name=p38 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 -830 0 1 {name=p39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -800 0 1 {name=p40 sig_type=std_logic lab=VDD}
T {1.5/0.5: 50 fF rise near 1 ns} 140 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -800 0 0 {name=M8
L=0.5
W=0.75
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 540 -830 0 1 {name=p43 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 500 -800 0 0 {name=p44 sig_type=std_logic lab=x}
C {lab_pin.sym} 540 -770 0 1 {name=p45 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 -800 0 1 {name=p46 sig_type=std_logic lab=GND}
T {0.75/0.5: 50 fF fall near 1 ns} 460 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -800 0 0 {name=M9
L=0.5
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 860 -770 0 1 {name=p49 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 820 -800 0 0 {name=p50 sig_type=std_logic lab=y}
C {lab_pin.sym} 860 -830 0 1 {name=p51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -800 0 1 {name=p52 sig_type=std_logic lab=VDD}
T {1.5/0.5: as M7} 780 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 -800 0 0 {name=M10
L=0.5
W=0.75
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1180 -830 0 1 {name=p55 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1140 -800 0 0 {name=p56 sig_type=std_logic lab=y}
C {lab_pin.sym} 1180 -770 0 1 {name=p57 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 -800 0 1 {name=p58 sig_type=std_logic lab=GND}
T {0.75/0.5: as M8} 1100 -755 0 0 0.2 0.2 {}
