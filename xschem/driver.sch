v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -1000 0 0 {name=p_pa lab=PA}
C {ipin.sym} -200 -960 0 0 {name=p_pb lab=PB}
C {ipin.sym} -200 -920 0 0 {name=p_s1 lab=S1}
C {ipin.sym} -200 -880 0 0 {name=p_s2 lab=S2}
C {iopin.sym} -200 -840 0 0 {name=p_vpump lab=VPUMP}
C {iopin.sym} -200 -800 0 0 {name=p_out lab=OUT}
C {opin.sym} -200 -760 0 0 {name=p_ba lab=BA}
C {opin.sym} -200 -720 0 0 {name=p_bb lab=BB}
C {opin.sym} -200 -680 0 0 {name=p_goa lab=GOA}
C {opin.sym} -200 -640 0 0 {name=p_gob lab=GOB}
C {opin.sym} -200 -600 0 0 {name=p_gia lab=GIA}
C {opin.sym} -200 -560 0 0 {name=p_gib lab=GIB}
C {iopin.sym} -200 -520 0 0 {name=p_gnd lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -1000 0 0 {name=MPA1
L=0.5
W=6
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
C {lab_pin.sym} 220 -970 0 1 {name=l1 sig_type=std_logic lab=pa_n}
C {lab_pin.sym} 180 -1000 0 0 {name=l2 sig_type=std_logic lab=PA}
C {lab_pin.sym} 220 -1030 0 1 {name=l3 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 220 -1000 0 1 {name=l4 sig_type=std_logic lab=VPUMP}
T {6/0.5: drives MPA3 and MNA3 in 1 ns} 140 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 -1000 0 0 {name=MNA1
L=0.5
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
C {lab_pin.sym} 700 -1030 0 1 {name=l5 sig_type=std_logic lab=pa_n}
C {lab_pin.sym} 660 -1000 0 0 {name=l6 sig_type=std_logic lab=PA}
C {lab_pin.sym} 700 -970 0 1 {name=l7 sig_type=std_logic lab=GND}
C {lab_pin.sym} 700 -1000 0 1 {name=l8 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 -1000 0 0 {name=MPA3
L=0.5
W=90
nf=10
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
C {lab_pin.sym} 1180 -970 0 1 {name=l9 sig_type=std_logic lab=BA}
C {lab_pin.sym} 1140 -1000 0 0 {name=l10 sig_type=std_logic lab=pa_n}
C {lab_pin.sym} 1180 -1030 0 1 {name=l11 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 1180 -1000 0 1 {name=l12 sig_type=std_logic lab=VPUMP}
T {90/0.5 nf=10: 30 pF bottom plate in 3 ns} 1100 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 -1000 0 0 {name=MNA3
L=0.5
W=36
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
C {lab_pin.sym} 1660 -1030 0 1 {name=l13 sig_type=std_logic lab=BA}
C {lab_pin.sym} 1620 -1000 0 0 {name=l14 sig_type=std_logic lab=pa_n}
C {lab_pin.sym} 1660 -970 0 1 {name=l15 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1660 -1000 0 1 {name=l16 sig_type=std_logic lab=GND}
T {36/0.5 nf=4} 1580 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 -1000 0 0 {name=MPB1
L=0.5
W=6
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
C {lab_pin.sym} 2140 -970 0 1 {name=l17 sig_type=std_logic lab=pb_n}
C {lab_pin.sym} 2100 -1000 0 0 {name=l18 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2140 -1030 0 1 {name=l19 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 2140 -1000 0 1 {name=l20 sig_type=std_logic lab=VPUMP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 -1000 0 0 {name=MNB1
L=0.5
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
C {lab_pin.sym} 2620 -1030 0 1 {name=l21 sig_type=std_logic lab=pb_n}
C {lab_pin.sym} 2580 -1000 0 0 {name=l22 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2620 -970 0 1 {name=l23 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2620 -1000 0 1 {name=l24 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -780 0 0 {name=MPB3
L=0.5
W=90
nf=10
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
C {lab_pin.sym} 220 -750 0 1 {name=l25 sig_type=std_logic lab=BB}
C {lab_pin.sym} 180 -780 0 0 {name=l26 sig_type=std_logic lab=pb_n}
C {lab_pin.sym} 220 -810 0 1 {name=l27 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 220 -780 0 1 {name=l28 sig_type=std_logic lab=VPUMP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 -780 0 0 {name=MNB3
L=0.5
W=36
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
C {lab_pin.sym} 700 -810 0 1 {name=l29 sig_type=std_logic lab=BB}
C {lab_pin.sym} 660 -780 0 0 {name=l30 sig_type=std_logic lab=pb_n}
C {lab_pin.sym} 700 -750 0 1 {name=l31 sig_type=std_logic lab=GND}
C {lab_pin.sym} 700 -780 0 1 {name=l32 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 -780 0 0 {name=MPS11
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
C {lab_pin.sym} 1180 -750 0 1 {name=l33 sig_type=std_logic lab=s1_n}
C {lab_pin.sym} 1140 -780 0 0 {name=l34 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1180 -810 0 1 {name=l35 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 1180 -780 0 1 {name=l36 sig_type=std_logic lab=VPUMP}
T {VDD-level phases into VPUMP inverters} 1100 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 -780 0 0 {name=MNS11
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
C {lab_pin.sym} 1660 -810 0 1 {name=l37 sig_type=std_logic lab=s1_n}
C {lab_pin.sym} 1620 -780 0 0 {name=l38 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1660 -750 0 1 {name=l39 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1660 -780 0 1 {name=l40 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 -780 0 0 {name=MPS12
L=0.5
W=6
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
C {lab_pin.sym} 2140 -750 0 1 {name=l41 sig_type=std_logic lab=s1_p}
C {lab_pin.sym} 2100 -780 0 0 {name=l42 sig_type=std_logic lab=s1_n}
C {lab_pin.sym} 2140 -810 0 1 {name=l43 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 2140 -780 0 1 {name=l44 sig_type=std_logic lab=VPUMP}
T {6/0.5: 1 pF couplers in 2 ns} 2060 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 -780 0 0 {name=MNS12
L=0.5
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
C {lab_pin.sym} 2620 -810 0 1 {name=l45 sig_type=std_logic lab=s1_p}
C {lab_pin.sym} 2580 -780 0 0 {name=l46 sig_type=std_logic lab=s1_n}
C {lab_pin.sym} 2620 -750 0 1 {name=l47 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2620 -780 0 1 {name=l48 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -560 0 0 {name=MPS21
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
C {lab_pin.sym} 220 -530 0 1 {name=l49 sig_type=std_logic lab=s2_n}
C {lab_pin.sym} 180 -560 0 0 {name=l50 sig_type=std_logic lab=S2}
C {lab_pin.sym} 220 -590 0 1 {name=l51 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 220 -560 0 1 {name=l52 sig_type=std_logic lab=VPUMP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 -560 0 0 {name=MNS21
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
C {lab_pin.sym} 700 -590 0 1 {name=l53 sig_type=std_logic lab=s2_n}
C {lab_pin.sym} 660 -560 0 0 {name=l54 sig_type=std_logic lab=S2}
C {lab_pin.sym} 700 -530 0 1 {name=l55 sig_type=std_logic lab=GND}
C {lab_pin.sym} 700 -560 0 1 {name=l56 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 -560 0 0 {name=MPS22
L=0.5
W=6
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
C {lab_pin.sym} 1180 -530 0 1 {name=l57 sig_type=std_logic lab=s2_p}
C {lab_pin.sym} 1140 -560 0 0 {name=l58 sig_type=std_logic lab=s2_n}
C {lab_pin.sym} 1180 -590 0 1 {name=l59 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 1180 -560 0 1 {name=l60 sig_type=std_logic lab=VPUMP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 -560 0 0 {name=MNS22
L=0.5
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
C {lab_pin.sym} 1660 -590 0 1 {name=l61 sig_type=std_logic lab=s2_p}
C {lab_pin.sym} 1620 -560 0 0 {name=l62 sig_type=std_logic lab=s2_n}
C {lab_pin.sym} 1660 -530 0 1 {name=l63 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1660 -560 0 1 {name=l64 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 -560 0 0 {name=CO1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2120 -590 0 1 {name=l65 sig_type=std_logic lab=GOA}
C {lab_pin.sym} 2120 -530 0 1 {name=l66 sig_type=std_logic lab=s1_p}
T {0.8 pF: 90 % of VPUMP onto a 30 um gate} 2060 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -560 0 0 {name=CO2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -590 0 1 {name=l67 sig_type=std_logic lab=GOB}
C {lab_pin.sym} 2600 -530 0 1 {name=l68 sig_type=std_logic lab=s2_p}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -340 0 0 {name=MRO1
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
C {lab_pin.sym} 220 -370 0 1 {name=l69 sig_type=std_logic lab=GOA}
C {lab_pin.sym} 180 -340 0 0 {name=l70 sig_type=std_logic lab=GOB}
C {lab_pin.sym} 220 -310 0 1 {name=l71 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 220 -340 0 1 {name=l72 sig_type=std_logic lab=OUT}
T {restores GOA to OUT while GOB is high} 140 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 -340 0 0 {name=MRO2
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
C {lab_pin.sym} 700 -370 0 1 {name=l73 sig_type=std_logic lab=GOB}
C {lab_pin.sym} 660 -340 0 0 {name=l74 sig_type=std_logic lab=GOA}
C {lab_pin.sym} 700 -310 0 1 {name=l75 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 700 -340 0 1 {name=l76 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -340 0 0 {name=CB1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 -370 0 1 {name=l77 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1160 -310 0 1 {name=l78 sig_type=std_logic lab=s1_p}
T {bootstrap: y1 to 2 VPUMP during S1} 1100 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 -340 0 0 {name=MY1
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
C {lab_pin.sym} 1660 -310 0 1 {name=l79 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1620 -340 0 0 {name=l80 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1660 -370 0 1 {name=l81 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 1660 -340 0 1 {name=l82 sig_type=std_logic lab=y1}
T {recharges y1 to VPUMP while x1 is low} 1580 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 -340 0 0 {name=MX1P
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2140 -310 0 1 {name=l83 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2100 -340 0 0 {name=l84 sig_type=std_logic lab=s1_n}
C {lab_pin.sym} 2140 -370 0 1 {name=l85 sig_type=std_logic lab=y1}
C {lab_pin.sym} 2140 -340 0 1 {name=l86 sig_type=std_logic lab=y1}
T {x1 swings 0 to 2 VPUMP} 2060 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 -340 0 0 {name=MX1N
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
C {lab_pin.sym} 2620 -370 0 1 {name=l87 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2580 -340 0 0 {name=l88 sig_type=std_logic lab=s1_n}
C {lab_pin.sym} 2620 -310 0 1 {name=l89 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2620 -340 0 1 {name=l90 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -120 0 0 {name=CX1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -150 0 1 {name=l91 sig_type=std_logic lab=GIB}
C {lab_pin.sym} 200 -90 0 1 {name=l92 sig_type=std_logic lab=x1}
T {1.15 pF onto the input switch gate} 140 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 -120 0 0 {name=MRI1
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
C {lab_pin.sym} 700 -150 0 1 {name=l93 sig_type=std_logic lab=GIB}
C {lab_pin.sym} 660 -120 0 0 {name=l94 sig_type=std_logic lab=GIA}
C {lab_pin.sym} 700 -90 0 1 {name=l95 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 700 -120 0 1 {name=l96 sig_type=std_logic lab=OUT}
T {restores GIB to OUT while GIA is high} 620 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -120 0 0 {name=CB2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 -150 0 1 {name=l97 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1160 -90 0 1 {name=l98 sig_type=std_logic lab=s2_p}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 -120 0 0 {name=MY2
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
C {lab_pin.sym} 1660 -90 0 1 {name=l99 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1620 -120 0 0 {name=l100 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1660 -150 0 1 {name=l101 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 1660 -120 0 1 {name=l102 sig_type=std_logic lab=y2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 -120 0 0 {name=MX2P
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2140 -90 0 1 {name=l103 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2100 -120 0 0 {name=l104 sig_type=std_logic lab=s2_n}
C {lab_pin.sym} 2140 -150 0 1 {name=l105 sig_type=std_logic lab=y2}
C {lab_pin.sym} 2140 -120 0 1 {name=l106 sig_type=std_logic lab=y2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 -120 0 0 {name=MX2N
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
C {lab_pin.sym} 2620 -150 0 1 {name=l107 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2580 -120 0 0 {name=l108 sig_type=std_logic lab=s2_n}
C {lab_pin.sym} 2620 -90 0 1 {name=l109 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2620 -120 0 1 {name=l110 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=CX2 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 1 {name=l111 sig_type=std_logic lab=GIA}
C {lab_pin.sym} 200 130 0 1 {name=l112 sig_type=std_logic lab=x2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 100 0 0 {name=MRI2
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
C {lab_pin.sym} 700 70 0 1 {name=l113 sig_type=std_logic lab=GIA}
C {lab_pin.sym} 660 100 0 0 {name=l114 sig_type=std_logic lab=GIB}
C {lab_pin.sym} 700 130 0 1 {name=l115 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 700 100 0 1 {name=l116 sig_type=std_logic lab=OUT}
C {capa.sym} 1160 100 0 0 {name=cw1
m=1
value=16f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1160 70 0 1 {name=l117 sig_type=std_logic lab=s1_p}
C {lab_pin.sym} 1160 130 0 1 {name=l118 sig_type=std_logic lab=GND}
T {wire loads: 2 % of each MIM} 1100 145 0 0 0.2 0.2 {}
C {capa.sym} 1640 100 0 0 {name=cw2
m=1
value=16f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1640 70 0 1 {name=l119 sig_type=std_logic lab=s2_p}
C {lab_pin.sym} 1640 130 0 1 {name=l120 sig_type=std_logic lab=GND}
C {capa.sym} 2120 100 0 0 {name=cw3
m=1
value=24f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2120 70 0 1 {name=l121 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2120 130 0 1 {name=l122 sig_type=std_logic lab=GND}
C {capa.sym} 2600 100 0 0 {name=cw4
m=1
value=24f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2600 70 0 1 {name=l123 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2600 130 0 1 {name=l124 sig_type=std_logic lab=GND}
C {sky130_fd_pr/diode.sym} 200 320 0 0 {name=D1
model=model__parasitic__diode_pw2dn
area=0.01
perim=30
spiceprefix=X
}
C {lab_pin.sym} 200 290 0 1 {name=l125 sig_type=std_logic lab=GND}
C {lab_pin.sym} 200 350 0 1 {name=l126 sig_type=std_logic lab=OUT}
T {restore devices share a p-well at OUT} 140 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 680 320 0 0 {name=D2
model=model__parasitic__diode_ps2dn
area=400
perim=80
spiceprefix=X
}
C {lab_pin.sym} 680 290 0 1 {name=l127 sig_type=std_logic lab=GND}
C {lab_pin.sym} 680 350 0 1 {name=l128 sig_type=std_logic lab=GND}
T {deep n-well on the substrate} 620 365 0 0 0.2 0.2 {}
T {Bottom plates follow PA and PB directly, so both sit low in the gap and while the clock is stopped. p-well diode drawn with area 0.01 um2, as in the stage.} 140 -1160 0 0 0.2 0.2 {}
