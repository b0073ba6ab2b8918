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
C {sky130_fd_pr/res_high_po.sym} 200 -1000 0 0 {name=R1
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -1030 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -970 0 1 {name=l2 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 180 -1000 0 0 {name=l3 sig_type=std_logic lab=GND}
T {0.35/100: 100k unit, 1.2M sets 2 uA} 140 -955 0 0 0.2 0.2 {}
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
L=4
W=2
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
T {2/4: bias diode, 2 uA} 140 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -600 0 0 {name=M11
L=4
W=2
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
T {2/4: 1:1 into the pmos diode} 460 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -600 0 0 {name=M12
L=20
W=6.8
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
T {6.8/20: diode, 4/6.8 of it into each tail as before} 780 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 -600 0 0 {name=M13
L=20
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
C {lab_pin.sym} 1180 -570 0 1 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1140 -600 0 0 {name=l50 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1180 -630 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -600 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {4/20: long, so the tail noise and mismatch stay small} 1100 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 -600 0 0 {name=M16
L=20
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
C {lab_pin.sym} 1500 -570 0 1 {name=l53 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1460 -600 0 0 {name=l54 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1500 -630 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 -600 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {4/20: second half of the tail, matches M13} 1420 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -600 0 0 {name=M1
L=1.5
W=48
nf=3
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
T {48/1.5 nf=3: 72 um2 for matching, weak inversion, high vth of the 1.5 bin leaves drain room} 1740 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -400 0 0 {name=M2
L=1.5
W=48
nf=3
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
T {48/1.5 nf=3: matches M1} 140 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 -200 0 0 {name=M3
L=20
W=5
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
C {lab_pin.sym} 1180 -230 0 1 {name=l85 sig_type=std_logic lab=x}
C {lab_pin.sym} 1140 -200 0 0 {name=l86 sig_type=std_logic lab=y}
C {lab_pin.sym} 1180 -170 0 1 {name=l87 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 -200 0 1 {name=l88 sig_type=std_logic lab=GND}
T {5/20: 100 um2, its mismatch is multiplied by the degeneration} 1100 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 -200 0 0 {name=M4
L=20
W=5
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
C {lab_pin.sym} 1500 -230 0 1 {name=l89 sig_type=std_logic lab=y}
C {lab_pin.sym} 1460 -200 0 0 {name=l90 sig_type=std_logic lab=y}
C {lab_pin.sym} 1500 -170 0 1 {name=l91 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1500 -200 0 1 {name=l92 sig_type=std_logic lab=GND}
T {5/20: mirror diode, matches M3} 1420 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -200 0 0 {name=M6
L=4
W=16
nf=2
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
C {lab_pin.sym} 1820 -230 0 1 {name=l93 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1780 -200 0 0 {name=l94 sig_type=std_logic lab=x}
C {lab_pin.sym} 1820 -170 0 1 {name=l95 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1820 -200 0 1 {name=l96 sig_type=std_logic lab=GND}
T {16/4 nf=2: gate at y less the drop on M8, so x equals y at balance} 1740 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M8
L=4
W=2
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l97 sig_type=std_logic lab=sink}
C {lab_pin.sym} 180 0 0 0 {name=l98 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 220 30 0 1 {name=l99 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 0 0 1 {name=l100 sig_type=std_logic lab=GND}
T {2/4 x10: caps the sink at 20 uA} 140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=M7
L=20
W=17
nf=5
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
C {lab_pin.sym} 540 30 0 1 {name=l101 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 500 0 0 0 {name=l102 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 540 -30 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 0 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {17/20 nf=5: 2.5 times M12, 5 uA pull-up, enough for the pass gate} 460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 0 0 0 {name=M14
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
C {lab_pin.sym} 860 30 0 1 {name=l105 sig_type=std_logic lab=lim}
C {lab_pin.sym} 820 0 0 0 {name=l106 sig_type=std_logic lab=lim}
C {lab_pin.sym} 860 -30 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 0 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {4/1: one pmos threshold, leaks little at ff and 125 C} 780 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 0 0 0 {name=M15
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
C {lab_pin.sym} 1180 30 0 1 {name=l109 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1140 0 0 0 {name=l110 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 -30 0 1 {name=l111 sig_type=std_logic lab=lim}
C {lab_pin.sym} 1180 0 0 1 {name=l112 sig_type=std_logic lab=lim}
T {4/1: own n-well, stops OUT near VDD - 2 V} 1100 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 0 0 0 {name=R13
W=0.35
L=110
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1480 -30 0 1 {name=l113 sig_type=std_logic lab=x}
C {lab_pin.sym} 1480 30 0 1 {name=l114 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1460 0 0 0 {name=l115 sig_type=std_logic lab=GND}
T {rz, 4 units of 0.35/110: flat gain above the Miller zero} 1420 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R14
W=0.35
L=110
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l116 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1800 30 0 1 {name=l117 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1780 0 0 0 {name=l118 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R15
W=0.35
L=110
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 170 0 1 {name=l119 sig_type=std_logic lab=z2}
C {lab_pin.sym} 200 230 0 1 {name=l120 sig_type=std_logic lab=z3}
C {lab_pin.sym} 180 200 0 0 {name=l121 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 520 200 0 0 {name=R20
W=0.35
L=110
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 170 0 1 {name=l122 sig_type=std_logic lab=z3}
C {lab_pin.sym} 520 230 0 1 {name=l123 sig_type=std_logic lab=z}
C {lab_pin.sym} 500 200 0 0 {name=l124 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 200 0 0 {name=C1 model=cap_mim_m3_1 W=72 L=72 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 170 0 1 {name=l125 sig_type=std_logic lab=z}
C {lab_pin.sym} 840 230 0 1 {name=l126 sig_type=std_logic lab=OUT}
T {72x72: cc 10.4 pF, zero near 35 kHz with rz} 780 245 0 0 0.2 0.2 {}
C {capa.sym} 1160 200 0 0 {name=cw1
m=1
value=0.21p
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1160 170 0 1 {name=l127 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1160 230 0 1 {name=l128 sig_type=std_logic lab=GND}
T {wire load, 2 % of C1 bottom plate} 1100 245 0 0 0.2 0.2 {}
