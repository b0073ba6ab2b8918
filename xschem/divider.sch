v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -1000 0 0 {name=p_vref lab=VREF}
C {opin.sym} -200 -960 0 0 {name=p_fb lab=FB}
C {opin.sym} -200 -920 0 0 {name=p_ss lab=SS}
C {iopin.sym} -200 -880 0 0 {name=p_vout lab=VOUT}
C {ipin.sym} -200 -840 0 0 {name=p_run lab=RUN}
C {ipin.sym} -200 -800 0 0 {name=p_runb lab=RUNB}
C {iopin.sym} -200 -760 0 0 {name=p_gnd lab=GND}
C {sky130_fd_pr/res_high_po.sym} 200 -1000 0 0 {name=R1
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -1030 0 1 {name=l1 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 200 -970 0 1 {name=l2 sig_type=std_logic lab=J}
C {lab_pin.sym} 180 -1000 0 0 {name=l3 sig_type=std_logic lab=GND}
T {1/307: 100k unit, 307 um2 for matching} 140 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 -1000 0 0 {name=R2
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 -1030 0 1 {name=l4 sig_type=std_logic lab=J}
C {lab_pin.sym} 520 -970 0 1 {name=l5 sig_type=std_logic lab=a2}
C {lab_pin.sym} 500 -1000 0 0 {name=l6 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 840 -1000 0 0 {name=R3
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 -1030 0 1 {name=l7 sig_type=std_logic lab=a2}
C {lab_pin.sym} 840 -970 0 1 {name=l8 sig_type=std_logic lab=a3}
C {lab_pin.sym} 820 -1000 0 0 {name=l9 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1160 -1000 0 0 {name=R4
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1160 -1030 0 1 {name=l10 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1160 -970 0 1 {name=l11 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1140 -1000 0 0 {name=l12 sig_type=std_logic lab=GND}
T {r1b, 5 units from J: FB moves J by a sixth} 1100 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 -1000 0 0 {name=R5
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1480 -1030 0 1 {name=l13 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1480 -970 0 1 {name=l14 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1460 -1000 0 0 {name=l15 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1800 -1000 0 0 {name=R6
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -1030 0 1 {name=l16 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1800 -970 0 1 {name=l17 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1780 -1000 0 0 {name=l18 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 200 -800 0 0 {name=R7
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -830 0 1 {name=l19 sig_type=std_logic lab=FB}
C {lab_pin.sym} 200 -770 0 1 {name=l20 sig_type=std_logic lab=c1}
C {lab_pin.sym} 180 -800 0 0 {name=l21 sig_type=std_logic lab=GND}
T {r2, 25 units} 140 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 -800 0 0 {name=R8
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 -830 0 1 {name=l22 sig_type=std_logic lab=c1}
C {lab_pin.sym} 520 -770 0 1 {name=l23 sig_type=std_logic lab=c2}
C {lab_pin.sym} 500 -800 0 0 {name=l24 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 840 -800 0 0 {name=R9
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 -830 0 1 {name=l25 sig_type=std_logic lab=c2}
C {lab_pin.sym} 840 -770 0 1 {name=l26 sig_type=std_logic lab=c3}
C {lab_pin.sym} 820 -800 0 0 {name=l27 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1160 -800 0 0 {name=R10
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1160 -830 0 1 {name=l28 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1160 -770 0 1 {name=l29 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1140 -800 0 0 {name=l30 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1480 -800 0 0 {name=R11
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1480 -830 0 1 {name=l31 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1480 -770 0 1 {name=l32 sig_type=std_logic lab=c5}
C {lab_pin.sym} 1460 -800 0 0 {name=l33 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1800 -800 0 0 {name=R12
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -830 0 1 {name=l34 sig_type=std_logic lab=c5}
C {lab_pin.sym} 1800 -770 0 1 {name=l35 sig_type=std_logic lab=c6}
C {lab_pin.sym} 1780 -800 0 0 {name=l36 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 200 -600 0 0 {name=R13
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -630 0 1 {name=l37 sig_type=std_logic lab=c6}
C {lab_pin.sym} 200 -570 0 1 {name=l38 sig_type=std_logic lab=c7}
C {lab_pin.sym} 180 -600 0 0 {name=l39 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 520 -600 0 0 {name=R14
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 -630 0 1 {name=l40 sig_type=std_logic lab=c7}
C {lab_pin.sym} 520 -570 0 1 {name=l41 sig_type=std_logic lab=c8}
C {lab_pin.sym} 500 -600 0 0 {name=l42 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 840 -600 0 0 {name=R15
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 -630 0 1 {name=l43 sig_type=std_logic lab=c8}
C {lab_pin.sym} 840 -570 0 1 {name=l44 sig_type=std_logic lab=c9}
C {lab_pin.sym} 820 -600 0 0 {name=l45 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1160 -600 0 0 {name=R16
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1160 -630 0 1 {name=l46 sig_type=std_logic lab=c9}
C {lab_pin.sym} 1160 -570 0 1 {name=l47 sig_type=std_logic lab=c10}
C {lab_pin.sym} 1140 -600 0 0 {name=l48 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1480 -600 0 0 {name=R17
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1480 -630 0 1 {name=l49 sig_type=std_logic lab=c10}
C {lab_pin.sym} 1480 -570 0 1 {name=l50 sig_type=std_logic lab=c11}
C {lab_pin.sym} 1460 -600 0 0 {name=l51 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1800 -600 0 0 {name=R18
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -630 0 1 {name=l52 sig_type=std_logic lab=c11}
C {lab_pin.sym} 1800 -570 0 1 {name=l53 sig_type=std_logic lab=c12}
C {lab_pin.sym} 1780 -600 0 0 {name=l54 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 200 -400 0 0 {name=R19
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -430 0 1 {name=l55 sig_type=std_logic lab=c12}
C {lab_pin.sym} 200 -370 0 1 {name=l56 sig_type=std_logic lab=c13}
C {lab_pin.sym} 180 -400 0 0 {name=l57 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 520 -400 0 0 {name=R20
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 -430 0 1 {name=l58 sig_type=std_logic lab=c13}
C {lab_pin.sym} 520 -370 0 1 {name=l59 sig_type=std_logic lab=c14}
C {lab_pin.sym} 500 -400 0 0 {name=l60 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 840 -400 0 0 {name=R21
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 -430 0 1 {name=l61 sig_type=std_logic lab=c14}
C {lab_pin.sym} 840 -370 0 1 {name=l62 sig_type=std_logic lab=c15}
C {lab_pin.sym} 820 -400 0 0 {name=l63 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1160 -400 0 0 {name=R22
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1160 -430 0 1 {name=l64 sig_type=std_logic lab=c15}
C {lab_pin.sym} 1160 -370 0 1 {name=l65 sig_type=std_logic lab=c16}
C {lab_pin.sym} 1140 -400 0 0 {name=l66 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1480 -400 0 0 {name=R23
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1480 -430 0 1 {name=l67 sig_type=std_logic lab=c16}
C {lab_pin.sym} 1480 -370 0 1 {name=l68 sig_type=std_logic lab=c17}
C {lab_pin.sym} 1460 -400 0 0 {name=l69 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1800 -400 0 0 {name=R24
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -430 0 1 {name=l70 sig_type=std_logic lab=c17}
C {lab_pin.sym} 1800 -370 0 1 {name=l71 sig_type=std_logic lab=c18}
C {lab_pin.sym} 1780 -400 0 0 {name=l72 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=R25
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -230 0 1 {name=l73 sig_type=std_logic lab=c18}
C {lab_pin.sym} 200 -170 0 1 {name=l74 sig_type=std_logic lab=c19}
C {lab_pin.sym} 180 -200 0 0 {name=l75 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 520 -200 0 0 {name=R26
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 -230 0 1 {name=l76 sig_type=std_logic lab=c19}
C {lab_pin.sym} 520 -170 0 1 {name=l77 sig_type=std_logic lab=c20}
C {lab_pin.sym} 500 -200 0 0 {name=l78 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 840 -200 0 0 {name=R27
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 -230 0 1 {name=l79 sig_type=std_logic lab=c20}
C {lab_pin.sym} 840 -170 0 1 {name=l80 sig_type=std_logic lab=c21}
C {lab_pin.sym} 820 -200 0 0 {name=l81 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1160 -200 0 0 {name=R28
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1160 -230 0 1 {name=l82 sig_type=std_logic lab=c21}
C {lab_pin.sym} 1160 -170 0 1 {name=l83 sig_type=std_logic lab=c22}
C {lab_pin.sym} 1140 -200 0 0 {name=l84 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1480 -200 0 0 {name=R29
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1480 -230 0 1 {name=l85 sig_type=std_logic lab=c22}
C {lab_pin.sym} 1480 -170 0 1 {name=l86 sig_type=std_logic lab=c23}
C {lab_pin.sym} 1460 -200 0 0 {name=l87 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1800 -200 0 0 {name=R30
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -230 0 1 {name=l88 sig_type=std_logic lab=c23}
C {lab_pin.sym} 1800 -170 0 1 {name=l89 sig_type=std_logic lab=c24}
C {lab_pin.sym} 1780 -200 0 0 {name=l90 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R31
W=1
L=307
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 0 1 {name=l91 sig_type=std_logic lab=c24}
C {lab_pin.sym} 200 30 0 1 {name=l92 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 180 0 0 0 {name=l93 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=C1 model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l94 sig_type=std_logic lab=SS}
C {lab_pin.sym} 520 30 0 1 {name=l95 sig_type=std_logic lab=GND}
T {36x36: 2.6 pF ramp capacitor} 460 45 0 0 0.2 0.2 {}
C {capa.sym} 840 0 0 0 {name=cw1
m=1
value=0.05p
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 840 -30 0 1 {name=l96 sig_type=std_logic lab=SS}
C {lab_pin.sym} 840 30 0 1 {name=l97 sig_type=std_logic lab=GND}
T {wire load on SS, 2 % of C1, whose bottom plate is on GND} 780 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 0 0 0 {name=M1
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
C {lab_pin.sym} 1180 -30 0 1 {name=l98 sig_type=std_logic lab=SS}
C {lab_pin.sym} 1140 0 0 0 {name=l99 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 1180 30 0 1 {name=l100 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1180 0 0 1 {name=l101 sig_type=std_logic lab=GND}
T {1/0.5: SS follows FB while RUN is low, so the ramp starts where the output is} 1100 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 400 0 0 {name=C3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1480 370 0 1 {name=l124 sig_type=std_logic lab=SS}
C {lab_pin.sym} 1480 430 0 1 {name=l125 sig_type=std_logic lab=RUNB}
T {7x7: RUNB's fall kicks SS about 80 mV below FB, so the amplifier turns the pass device on at once and VPUMP reaches the release level quickly} 1420 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=M2
L=8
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
C {lab_pin.sym} 220 170 0 1 {name=l104 sig_type=std_logic lab=sink}
C {lab_pin.sym} 180 200 0 0 {name=l105 sig_type=std_logic lab=nramp}
C {lab_pin.sym} 220 230 0 1 {name=l106 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 200 0 1 {name=l107 sig_type=std_logic lab=GND}
T {1/8: ramp sink, then holds SS at GND through its triode and R36, R37} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 200 0 0 {name=M3
L=8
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
C {lab_pin.sym} 540 170 0 1 {name=l108 sig_type=std_logic lab=nramp}
C {lab_pin.sym} 500 200 0 0 {name=l109 sig_type=std_logic lab=nramp}
C {lab_pin.sym} 540 230 0 1 {name=l110 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 200 0 1 {name=l111 sig_type=std_logic lab=GND}
T {1/8: mirror diode, off with RUN} 460 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 200 0 0 {name=R32
W=0.35
L=1250
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 170 0 1 {name=l112 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 840 230 0 1 {name=l113 sig_type=std_logic lab=rr1}
C {lab_pin.sym} 820 200 0 0 {name=l114 sig_type=std_logic lab=GND}
T {4 x 0.35/1250 from RUN: about 0.5 V/us at VOUT at tt and 2.5 V, faster with VDD as the pass device is} 780 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 200 0 0 {name=R33
W=0.35
L=1250
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1160 170 0 1 {name=l115 sig_type=std_logic lab=rr1}
C {lab_pin.sym} 1160 230 0 1 {name=l116 sig_type=std_logic lab=rr2}
C {lab_pin.sym} 1140 200 0 0 {name=l117 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1480 200 0 0 {name=R34
W=0.35
L=1250
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1480 170 0 1 {name=l118 sig_type=std_logic lab=rr2}
C {lab_pin.sym} 1480 230 0 1 {name=l119 sig_type=std_logic lab=rr3}
C {lab_pin.sym} 1460 200 0 0 {name=l120 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1800 200 0 0 {name=R35
W=0.35
L=1250
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 170 0 1 {name=l121 sig_type=std_logic lab=rr3}
C {lab_pin.sym} 1800 230 0 1 {name=l122 sig_type=std_logic lab=nramp}
C {lab_pin.sym} 1780 200 0 0 {name=l123 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 0 0 0 {name=C2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l102 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1480 30 0 1 {name=l103 sig_type=std_logic lab=VOUT}
T {14x14: 0.4 pF across r2, zero near 160 kHz gives the phase lead at the crossover; bottom plate on VOUT} 1420 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=R36
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 370 0 1 {name=l126 sig_type=std_logic lab=SS}
C {lab_pin.sym} 200 430 0 1 {name=l127 sig_type=std_logic lab=sink1}
C {lab_pin.sym} 180 400 0 0 {name=l128 sig_type=std_logic lab=GND}
T {2 x 0.35/200 in series with the sink: once SS falls below the sink current times this resistance the ramp ends in an exponential of about 1.5 us, so the pump and VPUMP slow down with it} 140 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 400 0 0 {name=R37
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 370 0 1 {name=l129 sig_type=std_logic lab=sink1}
C {lab_pin.sym} 520 430 0 1 {name=l130 sig_type=std_logic lab=sink}
C {lab_pin.sym} 500 400 0 0 {name=l131 sig_type=std_logic lab=GND}
