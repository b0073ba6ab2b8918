v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -1000 0 0 {name=p_vout lab=VOUT}
C {opin.sym} -200 -960 0 0 {name=p_hold lab=HOLD}
C {opin.sym} -200 -920 0 0 {name=p_go lab=GO}
C {ipin.sym} -200 -880 0 0 {name=p_vpump lab=VPUMP}
C {ipin.sym} -200 -840 0 0 {name=p_run lab=RUN}
C {ipin.sym} -200 -800 0 0 {name=p_runb lab=RUNB}
C {ipin.sym} -200 -680 0 0 {name=p_vref lab=VREF}
C {iopin.sym} -200 -760 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -200 -720 0 0 {name=p_gnd lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -1000 0 0 {name=M1
L=1
W=20
nf=4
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
C {lab_pin.sym} 220 -1030 0 1 {name=l1 sig_type=std_logic lab=GND}
C {lab_pin.sym} 180 -1000 0 0 {name=l2 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 220 -970 0 1 {name=l3 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 220 -1000 0 1 {name=l4 sig_type=std_logic lab=VOUT}
T {20/1 nf=4: 50 uA at 12 mV with a 2.2 V gate (ss, -40 C, 2.5 V), 300 pF discharged in 0.8 us at 125 C and 2.5 V. L=1 keeps it below 1 nA at 125 C} 140 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 680 -1000 0 0 {name=D1
model=model__parasitic__diode_pw2dn
area=0.01
perim=52
spiceprefix=X
}
C {lab_pin.sym} 680 -1030 0 1 {name=l5 sig_type=std_logic lab=GND}
C {lab_pin.sym} 680 -970 0 1 {name=l6 sig_type=std_logic lab=VOUT}
T {M1 p-well on its deep n-well} 620 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 -1000 0 0 {name=M2
L=6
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
C {lab_pin.sym} 1180 -970 0 1 {name=l7 sig_type=std_logic lab=pu}
C {lab_pin.sym} 1140 -1000 0 0 {name=l8 sig_type=std_logic lab=GO}
C {lab_pin.sym} 1180 -1030 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -1000 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {1/6: 6 to 17 uA into the clamp} 1100 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 -1000 0 0 {name=M3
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
C {lab_pin.sym} 1660 -1030 0 1 {name=l11 sig_type=std_logic lab=pu}
C {lab_pin.sym} 1620 -1000 0 0 {name=l12 sig_type=std_logic lab=GO}
C {lab_pin.sym} 1660 -970 0 1 {name=l13 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1660 -1000 0 1 {name=l14 sig_type=std_logic lab=GND}
T {1/0.5: pu to GND once released, M4 off} 1580 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 -1000 0 0 {name=M4
L=1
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
C {lab_pin.sym} 2140 -970 0 1 {name=l15 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2100 -1000 0 0 {name=l16 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2140 -1030 0 1 {name=l17 sig_type=std_logic lab=pu}
C {lab_pin.sym} 2140 -1000 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {1/1 cascode, gate at GND: no oxide sees more than |VOUT| once released} 2060 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 -1000 0 0 {name=M5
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2620 -1030 0 1 {name=l19 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2580 -1000 0 0 {name=l20 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2620 -970 0 1 {name=l21 sig_type=std_logic lab=k1}
C {lab_pin.sym} 2620 -1000 0 1 {name=l22 sig_type=std_logic lab=VOUT}
T {3 x 4/1 in VOUT wells: HOLD at most VOUT + 4 V at disable} 2540 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 200 -780 0 0 {name=D2
model=model__parasitic__diode_pw2dn
area=0.01
perim=22
spiceprefix=X
}
C {lab_pin.sym} 200 -810 0 1 {name=l23 sig_type=std_logic lab=GND}
C {lab_pin.sym} 200 -750 0 1 {name=l24 sig_type=std_logic lab=VOUT}
T {M5 p-well} 140 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 -780 0 0 {name=M6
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 700 -810 0 1 {name=l25 sig_type=std_logic lab=k1}
C {lab_pin.sym} 660 -780 0 0 {name=l26 sig_type=std_logic lab=k1}
C {lab_pin.sym} 700 -750 0 1 {name=l27 sig_type=std_logic lab=k2}
C {lab_pin.sym} 700 -780 0 1 {name=l28 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/diode.sym} 1160 -780 0 0 {name=D3
model=model__parasitic__diode_pw2dn
area=0.01
perim=22
spiceprefix=X
}
C {lab_pin.sym} 1160 -810 0 1 {name=l29 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1160 -750 0 1 {name=l30 sig_type=std_logic lab=VOUT}
T {M6 p-well} 1100 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 -780 0 0 {name=M7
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1660 -810 0 1 {name=l31 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1620 -780 0 0 {name=l32 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1660 -750 0 1 {name=l33 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1660 -780 0 1 {name=l34 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/diode.sym} 2120 -780 0 0 {name=D4
model=model__parasitic__diode_pw2dn
area=0.01
perim=22
spiceprefix=X
}
C {lab_pin.sym} 2120 -810 0 1 {name=l35 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2120 -750 0 1 {name=l36 sig_type=std_logic lab=VOUT}
T {M7 p-well} 2060 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 -780 0 0 {name=R1
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 -810 0 1 {name=l37 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2600 -750 0 1 {name=l38 sig_type=std_logic lab=r1}
C {lab_pin.sym} 2580 -780 0 0 {name=l39 sig_type=std_logic lab=GND}
T {12 x 100 kohm: HOLD to VOUT once released, taps hold k1 and k2} 2540 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -560 0 0 {name=R2
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -590 0 1 {name=l40 sig_type=std_logic lab=r1}
C {lab_pin.sym} 200 -530 0 1 {name=l41 sig_type=std_logic lab=r2}
C {lab_pin.sym} 180 -560 0 0 {name=l42 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 680 -560 0 0 {name=R3
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 680 -590 0 1 {name=l43 sig_type=std_logic lab=r2}
C {lab_pin.sym} 680 -530 0 1 {name=l44 sig_type=std_logic lab=r3}
C {lab_pin.sym} 660 -560 0 0 {name=l45 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1160 -560 0 0 {name=R4
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1160 -590 0 1 {name=l46 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1160 -530 0 1 {name=l47 sig_type=std_logic lab=k1}
C {lab_pin.sym} 1140 -560 0 0 {name=l48 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1640 -560 0 0 {name=R5
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1640 -590 0 1 {name=l49 sig_type=std_logic lab=k1}
C {lab_pin.sym} 1640 -530 0 1 {name=l50 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1620 -560 0 0 {name=l51 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2120 -560 0 0 {name=R6
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2120 -590 0 1 {name=l52 sig_type=std_logic lab=r5}
C {lab_pin.sym} 2120 -530 0 1 {name=l53 sig_type=std_logic lab=r6}
C {lab_pin.sym} 2100 -560 0 0 {name=l54 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2600 -560 0 0 {name=R7
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 -590 0 1 {name=l55 sig_type=std_logic lab=r6}
C {lab_pin.sym} 2600 -530 0 1 {name=l56 sig_type=std_logic lab=r7}
C {lab_pin.sym} 2580 -560 0 0 {name=l57 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 200 -340 0 0 {name=R8
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -370 0 1 {name=l58 sig_type=std_logic lab=r7}
C {lab_pin.sym} 200 -310 0 1 {name=l59 sig_type=std_logic lab=k2}
C {lab_pin.sym} 180 -340 0 0 {name=l60 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 680 -340 0 0 {name=R9
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 680 -370 0 1 {name=l61 sig_type=std_logic lab=k2}
C {lab_pin.sym} 680 -310 0 1 {name=l62 sig_type=std_logic lab=r9}
C {lab_pin.sym} 660 -340 0 0 {name=l63 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1160 -340 0 0 {name=R10
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1160 -370 0 1 {name=l64 sig_type=std_logic lab=r9}
C {lab_pin.sym} 1160 -310 0 1 {name=l65 sig_type=std_logic lab=r10}
C {lab_pin.sym} 1140 -340 0 0 {name=l66 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1640 -340 0 0 {name=R11
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1640 -370 0 1 {name=l67 sig_type=std_logic lab=r10}
C {lab_pin.sym} 1640 -310 0 1 {name=l68 sig_type=std_logic lab=r11}
C {lab_pin.sym} 1620 -340 0 0 {name=l69 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2120 -340 0 0 {name=R12
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2120 -370 0 1 {name=l70 sig_type=std_logic lab=r11}
C {lab_pin.sym} 2120 -310 0 1 {name=l71 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2100 -340 0 0 {name=l72 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -340 0 0 {name=C1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -370 0 1 {name=l73 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2600 -310 0 1 {name=l74 sig_type=std_logic lab=VOUT}
T {24/24: 1.03 pF at low MIM, HOLD rides VOUT against coupled kicks} 2540 -295 0 0 0.2 0.2 {}
C {capa.sym} 200 -120 0 0 {name=cw1
m=1
value=23f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 -150 0 1 {name=l75 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 200 -90 0 1 {name=l76 sig_type=std_logic lab=GND}
T {bottom plate: 2 % of C1} 140 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 -120 0 0 {name=M8
L=0.5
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
C {lab_pin.sym} 700 -150 0 1 {name=l77 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 660 -120 0 0 {name=l78 sig_type=std_logic lab=GO}
C {lab_pin.sym} 700 -90 0 1 {name=l79 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 700 -120 0 1 {name=l80 sig_type=std_logic lab=VPUMP}
T {10/0.5: a few kohm at VPUMP 1.8 V against 1.8 Mohm; GO opens the divider and the tap falls to GND} 620 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 -120 0 0 {name=R13
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1160 -150 0 1 {name=l81 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 1160 -90 0 1 {name=l82 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1140 -120 0 0 {name=l83 sig_type=std_logic lab=GND}
T {3 + 6 x 200 kohm: tap at 2/3 VPUMP, VREF at VPUMP 1.8 V} 1100 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1640 -120 0 0 {name=R14
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1640 -150 0 1 {name=l84 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1640 -90 0 1 {name=l85 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1620 -120 0 0 {name=l86 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2120 -120 0 0 {name=R15
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2120 -150 0 1 {name=l87 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2120 -90 0 1 {name=l88 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2100 -120 0 0 {name=l89 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2600 -120 0 0 {name=R16
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 -150 0 1 {name=l90 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2600 -90 0 1 {name=l91 sig_type=std_logic lab=d4}
C {lab_pin.sym} 2580 -120 0 0 {name=l92 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 200 100 0 0 {name=R17
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 70 0 1 {name=l93 sig_type=std_logic lab=d4}
C {lab_pin.sym} 200 130 0 1 {name=l94 sig_type=std_logic lab=d5}
C {lab_pin.sym} 180 100 0 0 {name=l95 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 680 100 0 0 {name=R18
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 680 70 0 1 {name=l96 sig_type=std_logic lab=d5}
C {lab_pin.sym} 680 130 0 1 {name=l97 sig_type=std_logic lab=d6}
C {lab_pin.sym} 660 100 0 0 {name=l98 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1160 100 0 0 {name=R19
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1160 70 0 1 {name=l99 sig_type=std_logic lab=d6}
C {lab_pin.sym} 1160 130 0 1 {name=l100 sig_type=std_logic lab=d7}
C {lab_pin.sym} 1140 100 0 0 {name=l101 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1640 100 0 0 {name=R20
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1640 70 0 1 {name=l102 sig_type=std_logic lab=d7}
C {lab_pin.sym} 1640 130 0 1 {name=l103 sig_type=std_logic lab=d8}
C {lab_pin.sym} 1620 100 0 0 {name=l104 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2120 100 0 0 {name=R21
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2120 70 0 1 {name=l105 sig_type=std_logic lab=d8}
C {lab_pin.sym} 2120 130 0 1 {name=l106 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2100 100 0 0 {name=l107 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 100 0 0 {name=M16
L=2
W=10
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
C {lab_pin.sym} 2620 70 0 1 {name=l108 sig_type=std_logic lab=mg}
C {lab_pin.sym} 2580 100 0 0 {name=l109 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2620 130 0 1 {name=l110 sig_type=std_logic lab=ts}
C {lab_pin.sym} 2620 100 0 1 {name=l111 sig_type=std_logic lab=GND}
T {10/2 pair: weak inversion, so the tail keeps 0.2 V at ss, -40 C; VREF sees only a gate} 2540 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 320 0 0 {name=M17
L=2
W=10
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
C {lab_pin.sym} 220 290 0 1 {name=l112 sig_type=std_logic lab=lo}
C {lab_pin.sym} 180 320 0 0 {name=l113 sig_type=std_logic lab=tap}
C {lab_pin.sym} 220 350 0 1 {name=l114 sig_type=std_logic lab=ts}
C {lab_pin.sym} 220 320 0 1 {name=l115 sig_type=std_logic lab=GND}
T {as M16} 140 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 320 0 0 {name=M18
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
C {lab_pin.sym} 700 350 0 1 {name=l116 sig_type=std_logic lab=mg}
C {lab_pin.sym} 660 320 0 0 {name=l117 sig_type=std_logic lab=mg}
C {lab_pin.sym} 700 290 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 320 0 1 {name=l119 sig_type=std_logic lab=VDD}
T {2/4 mirror} 620 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 320 0 0 {name=M19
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
C {lab_pin.sym} 1180 350 0 1 {name=l120 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1140 320 0 0 {name=l121 sig_type=std_logic lab=mg}
C {lab_pin.sym} 1180 290 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 320 0 1 {name=l123 sig_type=std_logic lab=VDD}
T {as M18: lo falls once the tap passes VREF} 1100 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 320 0 0 {name=M20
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
C {lab_pin.sym} 1660 290 0 1 {name=l124 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1620 320 0 0 {name=l125 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1660 350 0 1 {name=l126 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1660 320 0 1 {name=l127 sig_type=std_logic lab=GND}
T {2/4 tail: half of M21} 1580 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 320 0 0 {name=M21
L=4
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
C {lab_pin.sym} 2140 290 0 1 {name=l128 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2100 320 0 0 {name=l129 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2140 350 0 1 {name=l130 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2140 320 0 1 {name=l131 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 320 0 0 {name=M9
L=1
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
C {lab_pin.sym} 2620 350 0 1 {name=l132 sig_type=std_logic lab=bias}
C {lab_pin.sym} 2580 320 0 0 {name=l133 sig_type=std_logic lab=GO}
C {lab_pin.sym} 2620 290 0 1 {name=l134 sig_type=std_logic lab=sw}
C {lab_pin.sym} 2620 320 0 1 {name=l135 sig_type=std_logic lab=VDD}
T {1/1: GO cuts the bias, so the comparator draws nothing once the pump runs} 2540 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 540 0 0 {name=M10
L=1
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
C {lab_pin.sym} 220 570 0 1 {name=l136 sig_type=std_logic lab=nb}
C {lab_pin.sym} 180 540 0 0 {name=l137 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 220 510 0 1 {name=l138 sig_type=std_logic lab=bias}
C {lab_pin.sym} 220 540 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 540 0 0 {name=M22
T {1/1: RUN gates the bias} 140 585 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 700 510 0 1 {name=l140 sig_type=std_logic lab=nb}
C {lab_pin.sym} 660 540 0 0 {name=l141 sig_type=std_logic lab=GO}
C {lab_pin.sym} 700 570 0 1 {name=l142 sig_type=std_logic lab=GND}
C {lab_pin.sym} 700 540 0 1 {name=l143 sig_type=std_logic lab=GND}
T {1/0.5: tail hard off once GO is up} 620 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 540 0 0 {name=M11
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
C {lab_pin.sym} 1180 510 0 1 {name=l144 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1140 540 0 0 {name=l145 sig_type=std_logic lab=GO}
C {lab_pin.sym} 1180 570 0 1 {name=l146 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 540 0 1 {name=l147 sig_type=std_logic lab=GND}
T {1/0.5 latch: GO stays up until RUN falls, whatever VPUMP does} 1100 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 540 0 0 {name=M12
L=1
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
C {lab_pin.sym} 1660 570 0 1 {name=l148 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1620 540 0 0 {name=l149 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1660 510 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 540 0 1 {name=l151 sig_type=std_logic lab=VDD}
T {1/1: lo high while RUN is low, resets the latch} 1580 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 540 0 0 {name=M13
L=1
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
C {lab_pin.sym} 2140 570 0 1 {name=l152 sig_type=std_logic lab=GO}
C {lab_pin.sym} 2100 540 0 0 {name=l153 sig_type=std_logic lab=lo}
C {lab_pin.sym} 2140 510 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 540 0 1 {name=l155 sig_type=std_logic lab=VDD}
T {1/1: loses to M14 at disable} 2060 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 540 0 0 {name=M14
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
C {lab_pin.sym} 2620 510 0 1 {name=l156 sig_type=std_logic lab=GO}
C {lab_pin.sym} 2580 540 0 0 {name=l157 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 2620 570 0 1 {name=l158 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2620 540 0 1 {name=l159 sig_type=std_logic lab=GND}
T {2/0.5: overrides the latch when RUN falls} 2540 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 760 0 0 {name=M15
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
C {lab_pin.sym} 220 730 0 1 {name=l160 sig_type=std_logic lab=GO}
C {lab_pin.sym} 180 760 0 0 {name=l161 sig_type=std_logic lab=lo}
C {lab_pin.sym} 220 790 0 1 {name=l162 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 760 0 1 {name=l163 sig_type=std_logic lab=GND}
T {1/0.5: GO low until release} 140 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 680 760 0 0 {name=D5
model=model__parasitic__diode_ps2dn
area=1000
perim=130
spiceprefix=X
}
C {lab_pin.sym} 680 730 0 1 {name=l164 sig_type=std_logic lab=GND}
C {lab_pin.sym} 680 790 0 1 {name=l165 sig_type=std_logic lab=GND}
T {deep n-well on the substrate} 620 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 760 0 0 {name=M23
L=0.5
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
C {lab_pin.sym} 1180 730 0 1 {name=l166 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1140 760 0 0 {name=l167 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1180 790 0 1 {name=l168 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1180 760 0 1 {name=l169 sig_type=std_logic lab=VOUT}
T {8/0.5: empties C1 within tens of ns of GO, where R1 to R12 alone take 1.4 us} 1100 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1640 760 0 0 {name=D6
model=model__parasitic__diode_pw2dn
area=0.01
perim=22
spiceprefix=X
}
C {lab_pin.sym} 1640 730 0 1 {name=l170 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1640 790 0 1 {name=l171 sig_type=std_logic lab=VOUT}
T {M23 p-well} 1580 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 760 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2120 730 0 1 {name=l172 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2120 790 0 1 {name=l173 sig_type=std_logic lab=GO}
T {100 fF: GO lifts the gate of M23 by nearly VDD, and its fall pushes it below VOUT} 2060 805 0 0 0.2 0.2 {}
C {capa.sym} 2600 760 0 0 {name=cw2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2600 730 0 1 {name=l174 sig_type=std_logic lab=GO}
C {lab_pin.sym} 2600 790 0 1 {name=l175 sig_type=std_logic lab=GND}
T {bottom plate: 2 % of C2} 2540 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 980 0 0 {name=R22
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 950 0 1 {name=l176 sig_type=std_logic lab=kick}
C {lab_pin.sym} 200 1010 0 1 {name=l177 sig_type=std_logic lab=g1}
C {lab_pin.sym} 180 980 0 0 {name=l178 sig_type=std_logic lab=GND}
T {2 x 200 kohm: the kick decays to VOUT in about 40 ns, well before HOLD rises at disable} 140 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 680 980 0 0 {name=R23
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 680 950 0 1 {name=l179 sig_type=std_logic lab=g1}
C {lab_pin.sym} 680 1010 0 1 {name=l180 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 660 980 0 0 {name=l181 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 980 0 0 {name=M24
L=20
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
C {lab_pin.sym} 2620 1010 0 1 {name=l191 sig_type=std_logic lab=sw}
C {lab_pin.sym} 2580 980 0 0 {name=l192 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2620 950 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 980 0 1 {name=l194 sig_type=std_logic lab=VDD}
T {1/20 with a still gate, at VDD: 1 to 6 uA into M21; its channel charge never moves nb} 2540 1025 0 0 0.2 0.2 {}
T {p-well diodes are drawn with area 0.01 um2. The kit scales their series resistance as 1/area, and at the true well area the rounding error of that resistance puts tens of uA on VOUT. Their capacitance is negligible beside the rail.} 140 -1160 0 0 0.2 0.2 {}
