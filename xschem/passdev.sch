v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -1000 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -200 -960 0 0 {name=p_vpump lab=VPUMP}
C {ipin.sym} -200 -920 0 0 {name=p_pg lab=PG}
C {ipin.sym} -200 -880 0 0 {name=p_run lab=RUN}
C {ipin.sym} -200 -840 0 0 {name=p_runb lab=RUNB}
C {ipin.sym} -200 -800 0 0 {name=p_vref lab=VREF}
C {iopin.sym} -200 -760 0 0 {name=p_gnd lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -1000 0 0 {name=M1
L=0.5
W=60
nf=12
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
C {lab_pin.sym} 220 -970 0 1 {name=l1 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 180 -1000 0 0 {name=l2 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 220 -1030 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -1000 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {60/0.5 nf=12: 0.3 V at 300 uA, ss_cold 2.5 V} 140 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -1000 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=165 spiceprefix=X}
C {lab_pin.sym} 520 -1030 0 1 {name=l5 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 520 -970 0 1 {name=l6 sig_type=std_logic lab=GND}
T {30x30 mf=165: 300 pF reservoir, so VPUMP rises slowly enough before the release for the stage ties to hold the flying nodes while the bottom plates catch up} 460 -955 0 0 0.2 0.2 {}
C {capa.sym} 840 -1000 0 0 {name=cw1
m=1
value=6p
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 840 -1030 0 1 {name=l7 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 840 -970 0 1 {name=l8 sig_type=std_logic lab=GND}
T {wire load on VPUMP, 2 % of C1, whose bottom plate is on GND} 780 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 -1000 0 0 {name=M2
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
C {lab_pin.sym} 1180 -970 0 1 {name=l9 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1140 -1000 0 0 {name=l10 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1180 -1030 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -1000 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {2/0.5: beats the 10 uA amplifier sink} 1100 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 -1000 0 0 {name=M3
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1500 -1030 0 1 {name=l13 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 1460 -1000 0 0 {name=l14 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 1500 -970 0 1 {name=l15 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1500 -1000 0 1 {name=l16 sig_type=std_logic lab=GND}
T {2/0.5: empties 200 pF in a few us} 1420 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -1000 0 0 {name=R1
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -1030 0 1 {name=l17 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 1800 -970 0 1 {name=l18 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 1780 -1000 0 0 {name=l19 sig_type=std_logic lab=GND}
T {0.35/100: 100k unit, 9 over 10 trips at 2.28 V} 1740 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -800 0 0 {name=R2
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -830 0 1 {name=l20 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 200 -770 0 1 {name=l21 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 180 -800 0 0 {name=l22 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 520 -800 0 0 {name=R3
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 -830 0 1 {name=l23 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 520 -770 0 1 {name=l24 sig_type=std_logic lab=rs3}
C {lab_pin.sym} 500 -800 0 0 {name=l25 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 840 -800 0 0 {name=R4
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 -830 0 1 {name=l26 sig_type=std_logic lab=rs3}
C {lab_pin.sym} 840 -770 0 1 {name=l27 sig_type=std_logic lab=rs4}
C {lab_pin.sym} 820 -800 0 0 {name=l28 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1160 -800 0 0 {name=R5
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1160 -830 0 1 {name=l29 sig_type=std_logic lab=rs4}
C {lab_pin.sym} 1160 -770 0 1 {name=l30 sig_type=std_logic lab=rs5}
C {lab_pin.sym} 1140 -800 0 0 {name=l31 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1480 -800 0 0 {name=R6
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1480 -830 0 1 {name=l32 sig_type=std_logic lab=rs5}
C {lab_pin.sym} 1480 -770 0 1 {name=l33 sig_type=std_logic lab=rs6}
C {lab_pin.sym} 1460 -800 0 0 {name=l34 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1800 -800 0 0 {name=R7
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -830 0 1 {name=l35 sig_type=std_logic lab=rs6}
C {lab_pin.sym} 1800 -770 0 1 {name=l36 sig_type=std_logic lab=rs7}
C {lab_pin.sym} 1780 -800 0 0 {name=l37 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 200 -600 0 0 {name=R8
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -630 0 1 {name=l38 sig_type=std_logic lab=rs7}
C {lab_pin.sym} 200 -570 0 1 {name=l39 sig_type=std_logic lab=rs8}
C {lab_pin.sym} 180 -600 0 0 {name=l40 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 520 -600 0 0 {name=R9
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 -630 0 1 {name=l41 sig_type=std_logic lab=rs8}
C {lab_pin.sym} 520 -570 0 1 {name=l42 sig_type=std_logic lab=sense}
C {lab_pin.sym} 500 -600 0 0 {name=l43 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 840 -600 0 0 {name=R10
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 -630 0 1 {name=l44 sig_type=std_logic lab=sense}
C {lab_pin.sym} 840 -570 0 1 {name=l45 sig_type=std_logic lab=rs10}
C {lab_pin.sym} 820 -600 0 0 {name=l46 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1160 -600 0 0 {name=R11
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1160 -630 0 1 {name=l47 sig_type=std_logic lab=rs10}
C {lab_pin.sym} 1160 -570 0 1 {name=l48 sig_type=std_logic lab=rs11}
C {lab_pin.sym} 1140 -600 0 0 {name=l49 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1480 -600 0 0 {name=R12
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1480 -630 0 1 {name=l50 sig_type=std_logic lab=rs11}
C {lab_pin.sym} 1480 -570 0 1 {name=l51 sig_type=std_logic lab=rs12}
C {lab_pin.sym} 1460 -600 0 0 {name=l52 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1800 -600 0 0 {name=R13
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -630 0 1 {name=l53 sig_type=std_logic lab=rs12}
C {lab_pin.sym} 1800 -570 0 1 {name=l54 sig_type=std_logic lab=rs13}
C {lab_pin.sym} 1780 -600 0 0 {name=l55 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 200 -400 0 0 {name=R14
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -430 0 1 {name=l56 sig_type=std_logic lab=rs13}
C {lab_pin.sym} 200 -370 0 1 {name=l57 sig_type=std_logic lab=rs14}
C {lab_pin.sym} 180 -400 0 0 {name=l58 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 520 -400 0 0 {name=R15
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 -430 0 1 {name=l59 sig_type=std_logic lab=rs14}
C {lab_pin.sym} 520 -370 0 1 {name=l60 sig_type=std_logic lab=rs15}
C {lab_pin.sym} 500 -400 0 0 {name=l61 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 840 -400 0 0 {name=R16
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 -430 0 1 {name=l62 sig_type=std_logic lab=rs15}
C {lab_pin.sym} 840 -370 0 1 {name=l63 sig_type=std_logic lab=rs16}
C {lab_pin.sym} 820 -400 0 0 {name=l64 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1160 -400 0 0 {name=R17
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1160 -430 0 1 {name=l65 sig_type=std_logic lab=rs16}
C {lab_pin.sym} 1160 -370 0 1 {name=l66 sig_type=std_logic lab=rs17}
C {lab_pin.sym} 1140 -400 0 0 {name=l67 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1480 -400 0 0 {name=R18
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1480 -430 0 1 {name=l68 sig_type=std_logic lab=rs17}
C {lab_pin.sym} 1480 -370 0 1 {name=l69 sig_type=std_logic lab=rs18}
C {lab_pin.sym} 1460 -400 0 0 {name=l70 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1800 -400 0 0 {name=R19
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -430 0 1 {name=l71 sig_type=std_logic lab=rs18}
C {lab_pin.sym} 1800 -370 0 1 {name=l72 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1780 -400 0 0 {name=l73 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 1 {name=l74 sig_type=std_logic lab=sense}
C {lab_pin.sym} 200 -170 0 1 {name=l75 sig_type=std_logic lab=VPUMP}
T {10x10: 0.2 pF lead, catches fast rises of VPUMP} 140 -155 0 0 0.2 0.2 {}
C {capa.sym} 520 -200 0 0 {name=cw2
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 520 -230 0 1 {name=l76 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 520 -170 0 1 {name=l77 sig_type=std_logic lab=GND}
T {wire load, 2 % of C2 bottom plate} 460 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -200 0 0 {name=M4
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
C {lab_pin.sym} 860 -170 0 1 {name=l78 sig_type=std_logic lab=rb0}
C {lab_pin.sym} 820 -200 0 0 {name=l79 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 860 -230 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -200 0 1 {name=l81 sig_type=std_logic lab=VDD}
T {1/0.5: bias off while RUN is low} 780 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 -200 0 0 {name=R20
W=0.35
L=600
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1160 -230 0 1 {name=l82 sig_type=std_logic lab=rb0}
C {lab_pin.sym} 1160 -170 0 1 {name=l83 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 1140 -200 0 0 {name=l84 sig_type=std_logic lab=GND}
T {0.35/600: 2.4M sets 1 uA} 1100 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 -200 0 0 {name=R21
W=0.35
L=600
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1480 -230 0 1 {name=l85 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 1480 -170 0 1 {name=l86 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 1460 -200 0 0 {name=l87 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1800 -200 0 0 {name=R22
W=0.35
L=600
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -230 0 1 {name=l88 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 1800 -170 0 1 {name=l89 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 1780 -200 0 0 {name=l90 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R23
W=0.35
L=600
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 0 1 {name=l91 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 200 30 0 1 {name=l92 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 180 0 0 0 {name=l93 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=M5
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
C {lab_pin.sym} 540 -30 0 1 {name=l94 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 500 0 0 0 {name=l95 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 540 30 0 1 {name=l96 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 0 0 1 {name=l97 sig_type=std_logic lab=GND}
T {2/4: bias diode} 460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 0 0 0 {name=M6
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
C {lab_pin.sym} 860 -30 0 1 {name=l98 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 820 0 0 0 {name=l99 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 860 30 0 1 {name=l100 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 0 0 1 {name=l101 sig_type=std_logic lab=GND}
T {2/4, four of them with M19 to M21: 4 uA tail, 30 uA into PG at full tilt} 780 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 0 0 0 {name=M7
L=2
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
C {lab_pin.sym} 1180 -30 0 1 {name=l102 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1140 0 0 0 {name=l103 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1180 30 0 1 {name=l104 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 1180 0 0 1 {name=l105 sig_type=std_logic lab=GND}
T {4/2: sense side} 1100 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 0 0 0 {name=M8
L=2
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
C {lab_pin.sym} 1500 -30 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 0 0 0 {name=l107 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1500 30 0 1 {name=l108 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 1500 0 0 1 {name=l109 sig_type=std_logic lab=GND}
T {4/2: reference side} 1420 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=M9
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
C {lab_pin.sym} 1820 30 0 1 {name=l110 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1780 0 0 0 {name=l111 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1820 -30 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 0 0 1 {name=l113 sig_type=std_logic lab=VDD}
T {2/1: mirror diode} 1740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=M11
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
C {lab_pin.sym} 220 170 0 1 {name=l114 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 180 200 0 0 {name=l115 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 220 230 0 1 {name=l116 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 200 0 1 {name=l117 sig_type=std_logic lab=GND}
T {2/4: 1 uA into the pmos diode} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 200 0 0 {name=M12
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 540 230 0 1 {name=l118 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 500 200 0 0 {name=l119 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 540 170 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 200 0 1 {name=l121 sig_type=std_logic lab=VDD}
T {2/4: pmos bias diode} 460 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 200 0 0 {name=M13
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 860 230 0 1 {name=l122 sig_type=std_logic lab=cd}
C {lab_pin.sym} 820 200 0 0 {name=l123 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 860 170 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 200 0 1 {name=l125 sig_type=std_logic lab=VDD}
T {2/4: 1 uA into cd, so M10 stays off below the trip} 780 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 200 0 0 {name=M10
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
C {lab_pin.sym} 1180 230 0 1 {name=l126 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1140 200 0 0 {name=l127 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1180 170 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 200 0 1 {name=l129 sig_type=std_logic lab=VDD}
T {2/1, ten of them with M22 to M30: 3 uA past the dead zone gives 30 uA} 1100 245 0 0 0.2 0.2 {}
C {ipin.sym} -200 -720 0 0 {name=p_gap lab=GAP}
C {ipin.sym} -200 -640 0 0 {name=p_go lab=GO}
C {opin.sym} -200 -680 0 0 {name=p_nbias lab=NBIAS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 400 0 0 {name=M19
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
C {lab_pin.sym} 220 370 0 1 {name=l130 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 180 400 0 0 {name=l131 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 220 430 0 1 {name=l132 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 400 0 1 {name=l133 sig_type=std_logic lab=GND}
T {as M6} 140 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 400 0 0 {name=M20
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
C {lab_pin.sym} 540 370 0 1 {name=l134 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 500 400 0 0 {name=l135 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 540 430 0 1 {name=l136 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 400 0 1 {name=l137 sig_type=std_logic lab=GND}
T {as M6} 460 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 400 0 0 {name=M21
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
C {lab_pin.sym} 860 370 0 1 {name=l138 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 820 400 0 0 {name=l139 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 860 430 0 1 {name=l140 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 400 0 1 {name=l141 sig_type=std_logic lab=GND}
T {as M6} 780 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 600 0 0 {name=M22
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
C {lab_pin.sym} 220 630 0 1 {name=l142 sig_type=std_logic lab=PG}
C {lab_pin.sym} 180 600 0 0 {name=l143 sig_type=std_logic lab=cd}
C {lab_pin.sym} 220 570 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 600 0 1 {name=l145 sig_type=std_logic lab=VDD}
T {as M10} 140 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 600 0 0 {name=M23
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
C {lab_pin.sym} 540 630 0 1 {name=l146 sig_type=std_logic lab=PG}
C {lab_pin.sym} 500 600 0 0 {name=l147 sig_type=std_logic lab=cd}
C {lab_pin.sym} 540 570 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 600 0 1 {name=l149 sig_type=std_logic lab=VDD}
T {as M10} 460 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 600 0 0 {name=M24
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
C {lab_pin.sym} 860 630 0 1 {name=l150 sig_type=std_logic lab=PG}
C {lab_pin.sym} 820 600 0 0 {name=l151 sig_type=std_logic lab=cd}
C {lab_pin.sym} 860 570 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 600 0 1 {name=l153 sig_type=std_logic lab=VDD}
T {as M10} 780 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 600 0 0 {name=M25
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
C {lab_pin.sym} 1180 630 0 1 {name=l154 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1140 600 0 0 {name=l155 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1180 570 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 600 0 1 {name=l157 sig_type=std_logic lab=VDD}
T {as M10} 1100 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 600 0 0 {name=M26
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
C {lab_pin.sym} 1500 630 0 1 {name=l158 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1460 600 0 0 {name=l159 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1500 570 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 600 0 1 {name=l161 sig_type=std_logic lab=VDD}
T {as M10} 1420 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 600 0 0 {name=M27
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
C {lab_pin.sym} 1820 630 0 1 {name=l162 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1780 600 0 0 {name=l163 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1820 570 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 600 0 1 {name=l165 sig_type=std_logic lab=VDD}
T {as M10} 1740 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 600 0 0 {name=M28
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
C {lab_pin.sym} 2140 630 0 1 {name=l166 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2100 600 0 0 {name=l167 sig_type=std_logic lab=cd}
C {lab_pin.sym} 2140 570 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 600 0 1 {name=l169 sig_type=std_logic lab=VDD}
T {as M10} 2060 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2440 600 0 0 {name=M29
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
C {lab_pin.sym} 2460 630 0 1 {name=l170 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2420 600 0 0 {name=l171 sig_type=std_logic lab=cd}
C {lab_pin.sym} 2460 570 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2460 600 0 1 {name=l173 sig_type=std_logic lab=VDD}
T {as M10} 2380 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2760 600 0 0 {name=M30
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
C {lab_pin.sym} 2780 630 0 1 {name=l174 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2740 600 0 0 {name=l175 sig_type=std_logic lab=cd}
C {lab_pin.sym} 2780 570 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 600 0 1 {name=l177 sig_type=std_logic lab=VDD}
T {as M10} 2700 645 0 0 0.2 0.2 {}
T {gap hold} 40 730 0 0 0.3 0.3 {}
T {while GAP is high the pass gate is cut from PG and held at VDD: VPUMP keeps its charge, and the amplifier's Miller loop stays closed around PG instead of railing against a forced output} 40 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 820 0 0 {name=M14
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 790 0 1 {name=l178 sig_type=std_logic lab=PG}
C {lab_pin.sym} 180 820 0 0 {name=l179 sig_type=std_logic lab=gapb}
C {lab_pin.sym} 220 850 0 1 {name=l180 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 220 820 0 1 {name=l181 sig_type=std_logic lab=GND}
T {2/0.5: passes a low PG, 10k at ss_cold} 140 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 820 0 0 {name=M15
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
C {lab_pin.sym} 540 790 0 1 {name=l182 sig_type=std_logic lab=PG}
C {lab_pin.sym} 500 820 0 0 {name=l183 sig_type=std_logic lab=GAP}
C {lab_pin.sym} 540 850 0 1 {name=l184 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 540 820 0 1 {name=l185 sig_type=std_logic lab=VDD}
T {2/0.5: passes a high PG} 460 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 820 0 0 {name=M16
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
C {lab_pin.sym} 860 790 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 820 0 0 {name=l187 sig_type=std_logic lab=gapb}
C {lab_pin.sym} 860 850 0 1 {name=l188 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 860 820 0 1 {name=l189 sig_type=std_logic lab=VDD}
T {1/0.5: shuts the pass device within a few ns} 780 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 820 0 0 {name=M17
L=0.5
W=0.84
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
C {lab_pin.sym} 1180 790 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 820 0 0 {name=l191 sig_type=std_logic lab=GAP}
C {lab_pin.sym} 1180 850 0 1 {name=l192 sig_type=std_logic lab=gapb}
C {lab_pin.sym} 1180 820 0 1 {name=l193 sig_type=std_logic lab=VDD}
T {0.84/0.5: GAP inverter} 1100 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 820 0 0 {name=M18
L=0.5
W=0.42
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
C {lab_pin.sym} 1500 790 0 1 {name=l194 sig_type=std_logic lab=gapb}
C {lab_pin.sym} 1460 820 0 0 {name=l195 sig_type=std_logic lab=GAP}
C {lab_pin.sym} 1500 850 0 1 {name=l196 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1500 820 0 1 {name=l197 sig_type=std_logic lab=GND}
T {0.42/0.5: as the pfet} 1420 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1020 0 0 {name=M31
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 990 0 1 {name=lM31d sig_type=std_logic lab=pmid}
C {lab_pin.sym} 180 1020 0 0 {name=lM31g sig_type=std_logic lab=GO}
C {lab_pin.sym} 220 1050 0 1 {name=lM31s sig_type=std_logic lab=pgate}
C {lab_pin.sym} 220 1020 0 1 {name=lM31b sig_type=std_logic lab=GND}
T {2/0.5: joins the amplifier to the pass gate once GO is up} 140 1065 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1020 0 0 {name=M32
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
C {lab_pin.sym} 540 990 0 1 {name=lM32d sig_type=std_logic lab=pgate}
C {lab_pin.sym} 500 1020 0 0 {name=lM32g sig_type=std_logic lab=gob}
C {lab_pin.sym} 540 1050 0 1 {name=lM32s sig_type=std_logic lab=pmid}
C {lab_pin.sym} 540 1020 0 1 {name=lM32b sig_type=std_logic lab=VDD}
T {2/0.5: the same for a high PG} 460 1065 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1020 0 0 {name=M33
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 860 990 0 1 {name=lM33d sig_type=std_logic lab=pbias}
C {lab_pin.sym} 820 1020 0 0 {name=lM33g sig_type=std_logic lab=gob}
C {lab_pin.sym} 860 1050 0 1 {name=lM33s sig_type=std_logic lab=pgate}
C {lab_pin.sym} 860 1020 0 1 {name=lM33b sig_type=std_logic lab=GND}
T {2/0.5: before GO the pass device mirrors pbias, about 250 times its 1 uA, so VPUMP rises at about 1 V/us and the stage ties hold the flying nodes while the bottom plates follow} 780 1065 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 1020 0 0 {name=M34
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
C {lab_pin.sym} 1180 990 0 1 {name=lM34d sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1140 1020 0 0 {name=lM34g sig_type=std_logic lab=GO}
C {lab_pin.sym} 1180 1050 0 1 {name=lM34s sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1180 1020 0 1 {name=lM34b sig_type=std_logic lab=VDD}
T {2/0.5: the same for a high pbias} 1100 1065 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 1020 0 0 {name=M35
L=0.5
W=0.84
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
C {lab_pin.sym} 1500 990 0 1 {name=lM35d sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 1020 0 0 {name=lM35g sig_type=std_logic lab=GO}
C {lab_pin.sym} 1500 1050 0 1 {name=lM35s sig_type=std_logic lab=gob}
C {lab_pin.sym} 1500 1020 0 1 {name=lM35b sig_type=std_logic lab=VDD}
T {0.84/0.5: GO inverter} 1420 1065 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1020 0 0 {name=M36
L=0.5
W=0.42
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
C {lab_pin.sym} 1820 990 0 1 {name=lM36d sig_type=std_logic lab=gob}
C {lab_pin.sym} 1780 1020 0 0 {name=lM36g sig_type=std_logic lab=GO}
C {lab_pin.sym} 1820 1050 0 1 {name=lM36s sig_type=std_logic lab=GND}
C {lab_pin.sym} 1820 1020 0 1 {name=lM36b sig_type=std_logic lab=GND}
T {0.42/0.5: GO inverter} 1740 1065 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1220 0 0 {name=M37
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
C {lab_pin.sym} 220 1190 0 1 {name=lM37d sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1220 0 0 {name=lM37g sig_type=std_logic lab=RUN}
C {lab_pin.sym} 220 1250 0 1 {name=lM37s sig_type=std_logic lab=pgate}
C {lab_pin.sym} 220 1220 0 1 {name=lM37b sig_type=std_logic lab=VDD}
T {1/0.5: pass gate at VDD while RUN is low, when pbias has no current} 140 1265 0 0 0.2 0.2 {}
