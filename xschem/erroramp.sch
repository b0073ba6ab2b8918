v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -1000 0 0 {name=p_inp lab=INP}
C {ipin.sym} -200 -960 0 0 {name=p_inm lab=INM}
C {opin.sym} -200 -920 0 0 {name=p_out lab=OUT}
C {iopin.sym} -200 -880 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -200 -840 0 0 {name=p_gnd lab=GND}
C {ipin.sym} -200 -800 0 0 {name=p_run lab=RUN}
C {ipin.sym} -200 -760 0 0 {name=p_runb lab=RUNB}
C {sky130_fd_pr/res_high_po.sym} 200 -1000 0 0 {name=R1
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -1030 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -970 0 1 {name=l2 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 180 -1000 0 0 {name=l3 sig_type=std_logic lab=GND}
T {0.35/100: 100k unit, 1.2M sets 1.7 uA} 140 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 -1000 0 0 {name=R2
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 -1030 0 1 {name=l4 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 520 -970 0 1 {name=l5 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 500 -1000 0 0 {name=l6 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 840 -1000 0 0 {name=R3
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 -1030 0 1 {name=l7 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 840 -970 0 1 {name=l8 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 820 -1000 0 0 {name=l9 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1160 -1000 0 0 {name=R4
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1160 -1030 0 1 {name=l10 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 1160 -970 0 1 {name=l11 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 1140 -1000 0 0 {name=l12 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1480 -1000 0 0 {name=R5
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1480 -1030 0 1 {name=l13 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 1480 -970 0 1 {name=l14 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 1460 -1000 0 0 {name=l15 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1800 -1000 0 0 {name=R6
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -1030 0 1 {name=l16 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 1800 -970 0 1 {name=l17 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 1780 -1000 0 0 {name=l18 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 200 -800 0 0 {name=R7
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -830 0 1 {name=l19 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 200 -770 0 1 {name=l20 sig_type=std_logic lab=rb7}
C {lab_pin.sym} 180 -800 0 0 {name=l21 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 520 -800 0 0 {name=R8
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 -830 0 1 {name=l22 sig_type=std_logic lab=rb7}
C {lab_pin.sym} 520 -770 0 1 {name=l23 sig_type=std_logic lab=rb8}
C {lab_pin.sym} 500 -800 0 0 {name=l24 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 840 -800 0 0 {name=R9
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 -830 0 1 {name=l25 sig_type=std_logic lab=rb8}
C {lab_pin.sym} 840 -770 0 1 {name=l26 sig_type=std_logic lab=rb9}
C {lab_pin.sym} 820 -800 0 0 {name=l27 sig_type=std_logic lab=GND}
T {rb9, three units above nbias: cascode gate, keeps the sinks saturated at 2.5 V} 780 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 -800 0 0 {name=R10
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1160 -830 0 1 {name=l28 sig_type=std_logic lab=rb9}
C {lab_pin.sym} 1160 -770 0 1 {name=l29 sig_type=std_logic lab=rb10}
C {lab_pin.sym} 1140 -800 0 0 {name=l30 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1480 -800 0 0 {name=R11
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1480 -830 0 1 {name=l31 sig_type=std_logic lab=rb10}
C {lab_pin.sym} 1480 -770 0 1 {name=l32 sig_type=std_logic lab=rb11}
C {lab_pin.sym} 1460 -800 0 0 {name=l33 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1800 -800 0 0 {name=R12
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -830 0 1 {name=l34 sig_type=std_logic lab=rb11}
C {lab_pin.sym} 1800 -770 0 1 {name=l35 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1780 -800 0 0 {name=l36 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -600 0 0 {name=M10
L=20
W=3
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
C {lab_pin.sym} 220 -630 0 1 {name=l37 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 180 -600 0 0 {name=l38 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 220 -570 0 1 {name=l39 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 -600 0 1 {name=l40 sig_type=std_logic lab=GND}
T {3/20: bias diode, same as the sinks so they copy it exactly} 140 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -600 0 0 {name=M11
L=20
W=1.5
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
C {lab_pin.sym} 540 -630 0 1 {name=l41 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 500 -600 0 0 {name=l42 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 -570 0 1 {name=l43 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 -600 0 1 {name=l44 sig_type=std_logic lab=GND}
T {1.5/20: half the bias into the pmos diode} 460 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -600 0 0 {name=M12
L=20
W=3.4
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
C {lab_pin.sym} 860 -570 0 1 {name=l45 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 820 -600 0 0 {name=l46 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 860 -630 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -600 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {3.4/20: pmos diode, one unit of the tail} 780 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 -600 0 0 {name=M13
L=20
W=3.4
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
C {lab_pin.sym} 1180 -570 0 1 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1140 -600 0 0 {name=l50 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1180 -630 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -600 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {3.4/20: tail, equal to one sink with M16} 1100 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 -600 0 0 {name=M16
L=20
W=3.4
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
C {lab_pin.sym} 1500 -570 0 1 {name=l53 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1460 -600 0 0 {name=l54 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1500 -630 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 -600 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {3.4/20: second half of the tail, matches M13} 1420 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -600 0 0 {name=M1
L=10
W=10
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
C {lab_pin.sym} 1820 -570 0 1 {name=l57 sig_type=std_logic lab=x}
C {lab_pin.sym} 1780 -600 0 0 {name=l58 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1820 -630 0 1 {name=l59 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1820 -600 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {10/10: 100 um2 for matching. Moderate inversion on purpose: the low gm per uA lets a small Miller capacitor set the zero, and the tail slews a small capacitor faster} 1740 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -400 0 0 {name=M2
L=10
W=10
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
C {lab_pin.sym} 220 -370 0 1 {name=l61 sig_type=std_logic lab=y}
C {lab_pin.sym} 180 -400 0 0 {name=l62 sig_type=std_logic lab=INM}
C {lab_pin.sym} 220 -430 0 1 {name=l63 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 -400 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {10/10: matches M1} 140 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -400 0 0 {name=M3
L=20
W=3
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
C {lab_pin.sym} 540 -430 0 1 {name=l65 sig_type=std_logic lab=x}
C {lab_pin.sym} 500 -400 0 0 {name=l66 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 -370 0 1 {name=l67 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 -400 0 1 {name=l68 sig_type=std_logic lab=GND}
T {3/20: fold sink, the tail current plus half of it. Long and narrow, so its mismatch reaches the input divided by the pair's gm} 460 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 -400 0 0 {name=M4
L=20
W=3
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
C {lab_pin.sym} 860 -430 0 1 {name=l69 sig_type=std_logic lab=y}
C {lab_pin.sym} 820 -400 0 0 {name=l70 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 860 -370 0 1 {name=l71 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 -400 0 1 {name=l72 sig_type=std_logic lab=GND}
T {3/20: matches M3} 780 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 -400 0 0 {name=M5
L=2
W=8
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
C {lab_pin.sym} 1180 -430 0 1 {name=l73 sig_type=std_logic lab=b}
C {lab_pin.sym} 1140 -400 0 0 {name=l74 sig_type=std_logic lab=rb9}
C {lab_pin.sym} 1180 -370 0 1 {name=l75 sig_type=std_logic lab=x}
C {lab_pin.sym} 1180 -400 0 1 {name=l76 sig_type=std_logic lab=GND}
T {8/2: cascode, wide for a low gate drive so x keeps its room} 1100 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 -400 0 0 {name=M6
L=2
W=8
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
C {lab_pin.sym} 1500 -430 0 1 {name=l77 sig_type=std_logic lab=a}
C {lab_pin.sym} 1460 -400 0 0 {name=l78 sig_type=std_logic lab=rb9}
C {lab_pin.sym} 1500 -370 0 1 {name=l79 sig_type=std_logic lab=y}
C {lab_pin.sym} 1500 -400 0 1 {name=l80 sig_type=std_logic lab=GND}
T {8/2: matches M5} 1420 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -400 0 0 {name=M7
L=16
W=4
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
C {lab_pin.sym} 1820 -370 0 1 {name=l81 sig_type=std_logic lab=a}
C {lab_pin.sym} 1780 -400 0 0 {name=l82 sig_type=std_logic lab=a}
C {lab_pin.sym} 1820 -430 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -400 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {4/16: mirror diode on the INM side, 64 um2, low gm for matching} 1740 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=M8
L=16
W=4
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
C {lab_pin.sym} 220 -170 0 1 {name=l85 sig_type=std_logic lab=b}
C {lab_pin.sym} 180 -200 0 0 {name=l86 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 -230 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -200 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {4/16: matches M7, FB up lifts b and lowers OUT} 140 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -200 0 0 {name=M9
L=1
W=4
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
C {lab_pin.sym} 540 -170 0 1 {name=l89 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 500 -200 0 0 {name=l90 sig_type=std_logic lab=b}
C {lab_pin.sym} 540 -230 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 -200 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {4/1: output driver with its source at VDD, so OUT follows a VDD step. Short, to keep b light} 460 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 -200 0 0 {name=M17
L=20
W=4.5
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
C {lab_pin.sym} 860 -230 0 1 {name=l93 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 -200 0 0 {name=l94 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 860 -170 0 1 {name=l95 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 -200 0 1 {name=l96 sig_type=std_logic lab=GND}
T {4.5/20: 1.5 times the bias, pulls OUT down faster than the tail feeds C1} 780 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 -200 0 0 {name=M14
L=1
W=4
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
C {lab_pin.sym} 1180 -170 0 1 {name=l97 sig_type=std_logic lab=lim}
C {lab_pin.sym} 1140 -200 0 0 {name=l98 sig_type=std_logic lab=lim}
C {lab_pin.sym} 1180 -230 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -200 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {4/1: one pmos threshold, leaks little at ff and 125 C} 1100 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 -200 0 0 {name=M15
L=1
W=4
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
C {lab_pin.sym} 1500 -170 0 1 {name=l101 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1460 -200 0 0 {name=l102 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1500 -230 0 1 {name=l103 sig_type=std_logic lab=lim}
C {lab_pin.sym} 1500 -200 0 1 {name=l104 sig_type=std_logic lab=lim}
T {4/1: own n-well, stops OUT about 2.3 V below VDD against M17} 1420 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -200 0 0 {name=M18
L=1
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
C {lab_pin.sym} 1820 -170 0 1 {name=l105 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1780 -200 0 0 {name=l106 sig_type=std_logic lab=a}
C {lab_pin.sym} 1820 -230 0 1 {name=l107 sig_type=std_logic lab=b}
C {lab_pin.sym} 1820 -200 0 1 {name=l108 sig_type=std_logic lab=b}
T {2/1: own n-well. Holds b about a threshold above a while OUT sits at its low limit, so b has less to travel back. Off in regulation; a mirror much longer than M7 would turn it on at ff and 125 C} 1740 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R13
W=0.35
L=550
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 0 1 {name=l109 sig_type=std_logic lab=b}
C {lab_pin.sym} 200 30 0 1 {name=l110 sig_type=std_logic lab=z1}
C {lab_pin.sym} 180 0 0 0 {name=l111 sig_type=std_logic lab=GND}
T {rz, 2 units of 0.35/550: mid-band gain gm1 rz near 7} 140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=R14
W=0.35
L=550
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 -30 0 1 {name=l112 sig_type=std_logic lab=z1}
C {lab_pin.sym} 520 30 0 1 {name=l113 sig_type=std_logic lab=z}
C {lab_pin.sym} 500 0 0 0 {name=l114 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=C1 model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l115 sig_type=std_logic lab=z}
C {lab_pin.sym} 840 30 0 1 {name=l116 sig_type=std_logic lab=OUT}
T {42x42: cc 3.5 pF, zero near 45 kHz with rz} 780 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 0 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 1 {name=l117 sig_type=std_logic lab=b}
C {lab_pin.sym} 1160 30 0 1 {name=l118 sig_type=std_logic lab=OUT}
T {3x3: 18 fF across rz. Without it the driver's local loop through rz and the load on b rings near 2.5 MHz} 1100 45 0 0 0.2 0.2 {}
C {capa.sym} 1480 0 0 0 {name=cw1
m=1
value=0.071p
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1480 -30 0 1 {name=l119 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1480 30 0 1 {name=l120 sig_type=std_logic lab=GND}
T {wire load, 2 % of the C1 and C2 bottom plates} 1420 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=M19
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 30 0 1 {name=l121 sig_type=std_logic lab=z}
C {lab_pin.sym} 1780 0 0 0 {name=l122 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1820 -30 0 1 {name=l123 sig_type=std_logic lab=a}
C {lab_pin.sym} 1820 0 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {1/0.5 pair: ties C1's inner plate to a while RUN is low, so every start finds b balanced. PG's pull-up at disable kicks z and b toward VDD, and with equal inputs they then take longer than 100 us to come back at -40 C} 1740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 0 0 0 {name=M20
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
C {lab_pin.sym} 2140 -30 0 1 {name=l125 sig_type=std_logic lab=z}
C {lab_pin.sym} 2100 0 0 0 {name=l126 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 2140 30 0 1 {name=l127 sig_type=std_logic lab=a}
C {lab_pin.sym} 2140 0 0 1 {name=l128 sig_type=std_logic lab=GND}
T {at 2.5 V, a sits below the pmos threshold, so the nmos half ties z there} 2060 45 0 0 0.2 0.2 {}
