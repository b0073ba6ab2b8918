v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -1000 0 0 {name=p_in lab=IN}
C {iopin.sym} -200 -960 0 0 {name=p_out lab=OUT}
C {ipin.sym} -200 -920 0 0 {name=p_ba lab=BA}
C {ipin.sym} -200 -880 0 0 {name=p_bb lab=BB}
C {ipin.sym} -200 -840 0 0 {name=p_goa lab=GOA}
C {ipin.sym} -200 -800 0 0 {name=p_gob lab=GOB}
C {ipin.sym} -200 -760 0 0 {name=p_gia lab=GIA}
C {ipin.sym} -200 -720 0 0 {name=p_gib lab=GIB}
C {ipin.sym} -200 -680 0 0 {name=p_hold lab=HOLD}
C {iopin.sym} -200 -640 0 0 {name=p_gnd lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -1000 0 0 {name=CA model=cap_mim_m3_1 W=30 L=29 MF=17 spiceprefix=X}
C {lab_pin.sym} 200 -1030 0 1 {name=l1 sig_type=std_logic lab=NA}
C {lab_pin.sym} 200 -970 0 1 {name=l2 sig_type=std_logic lab=BA}
T {30/29 x17: 30 pF, 1.7 kohm a stage at 10 MHz} 140 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -1000 0 0 {name=CB model=cap_mim_m3_1 W=30 L=29 MF=17 spiceprefix=X}
C {lab_pin.sym} 680 -1030 0 1 {name=l3 sig_type=std_logic lab=NB}
C {lab_pin.sym} 680 -970 0 1 {name=l4 sig_type=std_logic lab=BB}
T {as CA} 620 -955 0 0 0.2 0.2 {}
C {capa.sym} 1160 -1000 0 0 {name=cw1
m=1
value=0.6p
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1160 -1030 0 1 {name=l5 sig_type=std_logic lab=BA}
C {lab_pin.sym} 1160 -970 0 1 {name=l6 sig_type=std_logic lab=GND}
T {bottom plate: 2 % of CA} 1100 -955 0 0 0.2 0.2 {}
C {capa.sym} 1640 -1000 0 0 {name=cw2
m=1
value=0.6p
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1640 -1030 0 1 {name=l7 sig_type=std_logic lab=BB}
C {lab_pin.sym} 1640 -970 0 1 {name=l8 sig_type=std_logic lab=GND}
T {bottom plate: 2 % of CB} 1580 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 -1000 0 0 {name=MOA
L=0.5
W=30
nf=6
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
C {lab_pin.sym} 2140 -1030 0 1 {name=l9 sig_type=std_logic lab=NA}
C {lab_pin.sym} 2100 -1000 0 0 {name=l10 sig_type=std_logic lab=GOA}
C {lab_pin.sym} 2140 -970 0 1 {name=l11 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2140 -1000 0 1 {name=l12 sig_type=std_logic lab=woa}
T {30/0.5 nf=6: 130 ohm at 1.7 V, transfer RC 4 ns} 2060 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 -1000 0 0 {name=MOB
L=0.5
W=30
nf=6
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
C {lab_pin.sym} 2620 -1030 0 1 {name=l13 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2580 -1000 0 0 {name=l14 sig_type=std_logic lab=GOB}
C {lab_pin.sym} 2620 -970 0 1 {name=l15 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2620 -1000 0 1 {name=l16 sig_type=std_logic lab=wob}
T {as MOA} 2540 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -780 0 0 {name=MIA
L=0.5
W=30
nf=6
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
C {lab_pin.sym} 220 -810 0 1 {name=l17 sig_type=std_logic lab=IN}
C {lab_pin.sym} 180 -780 0 0 {name=l18 sig_type=std_logic lab=GIA}
C {lab_pin.sym} 220 -750 0 1 {name=l19 sig_type=std_logic lab=NA}
C {lab_pin.sym} 220 -780 0 1 {name=l20 sig_type=std_logic lab=wia}
T {30/0.5 nf=6: as MOA, gate swings 2 VPUMP} 140 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 -780 0 0 {name=MIB
L=0.5
W=30
nf=6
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
C {lab_pin.sym} 700 -810 0 1 {name=l21 sig_type=std_logic lab=IN}
C {lab_pin.sym} 660 -780 0 0 {name=l22 sig_type=std_logic lab=GIB}
C {lab_pin.sym} 700 -750 0 1 {name=l23 sig_type=std_logic lab=NB}
C {lab_pin.sym} 700 -780 0 1 {name=l24 sig_type=std_logic lab=wib}
T {as MIA} 620 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 -780 0 0 {name=MSOA1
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
C {lab_pin.sym} 1180 -810 0 1 {name=l25 sig_type=std_logic lab=woa}
C {lab_pin.sym} 1140 -780 0 0 {name=l26 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1180 -750 0 1 {name=l27 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 -780 0 1 {name=l28 sig_type=std_logic lab=woa}
T {well to OUT while NA is high} 1100 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 -780 0 0 {name=MSOA2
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
C {lab_pin.sym} 1660 -810 0 1 {name=l29 sig_type=std_logic lab=woa}
C {lab_pin.sym} 1620 -780 0 0 {name=l30 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1660 -750 0 1 {name=l31 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1660 -780 0 1 {name=l32 sig_type=std_logic lab=woa}
T {well to NA while NA is low} 1580 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 -780 0 0 {name=MSOB1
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
C {lab_pin.sym} 2140 -810 0 1 {name=l33 sig_type=std_logic lab=wob}
C {lab_pin.sym} 2100 -780 0 0 {name=l34 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2140 -750 0 1 {name=l35 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2140 -780 0 1 {name=l36 sig_type=std_logic lab=wob}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 -780 0 0 {name=MSOB2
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
C {lab_pin.sym} 2620 -810 0 1 {name=l37 sig_type=std_logic lab=wob}
C {lab_pin.sym} 2580 -780 0 0 {name=l38 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2620 -750 0 1 {name=l39 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2620 -780 0 1 {name=l40 sig_type=std_logic lab=wob}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -560 0 0 {name=MSIA1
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
C {lab_pin.sym} 220 -590 0 1 {name=l41 sig_type=std_logic lab=wia}
C {lab_pin.sym} 180 -560 0 0 {name=l42 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 -530 0 1 {name=l43 sig_type=std_logic lab=NA}
C {lab_pin.sym} 220 -560 0 1 {name=l44 sig_type=std_logic lab=wia}
T {8/0.5: well follows NA down a 1 V/ns edge} 140 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 -560 0 0 {name=MSIA2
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
C {lab_pin.sym} 700 -590 0 1 {name=l45 sig_type=std_logic lab=wia}
C {lab_pin.sym} 660 -560 0 0 {name=l46 sig_type=std_logic lab=NA}
C {lab_pin.sym} 700 -530 0 1 {name=l47 sig_type=std_logic lab=IN}
C {lab_pin.sym} 700 -560 0 1 {name=l48 sig_type=std_logic lab=wia}
T {well to IN while NA is high} 620 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 -560 0 0 {name=MSIB1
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
C {lab_pin.sym} 1180 -590 0 1 {name=l49 sig_type=std_logic lab=wib}
C {lab_pin.sym} 1140 -560 0 0 {name=l50 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1180 -530 0 1 {name=l51 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1180 -560 0 1 {name=l52 sig_type=std_logic lab=wib}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 -560 0 0 {name=MSIB2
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
C {lab_pin.sym} 1660 -590 0 1 {name=l53 sig_type=std_logic lab=wib}
C {lab_pin.sym} 1620 -560 0 0 {name=l54 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1660 -530 0 1 {name=l55 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1660 -560 0 1 {name=l56 sig_type=std_logic lab=wib}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 -560 0 0 {name=MTA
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
C {lab_pin.sym} 2140 -590 0 1 {name=l57 sig_type=std_logic lab=NA}
C {lab_pin.sym} 2100 -560 0 0 {name=l58 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2140 -530 0 1 {name=l59 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2140 -560 0 1 {name=l60 sig_type=std_logic lab=woa}
T {idle ties: HOLD high holds the stage at GND} 2060 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 -560 0 0 {name=MTB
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
C {lab_pin.sym} 2620 -590 0 1 {name=l61 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2580 -560 0 0 {name=l62 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2620 -530 0 1 {name=l63 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2620 -560 0 1 {name=l64 sig_type=std_logic lab=wob}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -340 0 0 {name=MTO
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
C {lab_pin.sym} 220 -370 0 1 {name=l65 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 -340 0 0 {name=l66 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 220 -310 0 1 {name=l67 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 -340 0 1 {name=l68 sig_type=std_logic lab=woa}
C {sky130_fd_pr/diode.sym} 680 -340 0 0 {name=D1
model=model__parasitic__diode_pw2dn
area=0.01
perim=70
spiceprefix=X
}
C {lab_pin.sym} 680 -370 0 1 {name=l69 sig_type=std_logic lab=GND}
C {lab_pin.sym} 680 -310 0 1 {name=l70 sig_type=std_logic lab=woa}
T {p-well of MOA on the deep n-well} 620 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1160 -340 0 0 {name=D2
model=model__parasitic__diode_pw2dn
area=0.01
perim=70
spiceprefix=X
}
C {lab_pin.sym} 1160 -370 0 1 {name=l71 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1160 -310 0 1 {name=l72 sig_type=std_logic lab=wob}
C {sky130_fd_pr/diode.sym} 1640 -340 0 0 {name=D3
model=model__parasitic__diode_pw2dn
area=0.01
perim=70
spiceprefix=X
}
C {lab_pin.sym} 1640 -370 0 1 {name=l73 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1640 -310 0 1 {name=l74 sig_type=std_logic lab=wia}
C {sky130_fd_pr/diode.sym} 2120 -340 0 0 {name=D4
model=model__parasitic__diode_pw2dn
area=0.01
perim=70
spiceprefix=X
}
C {lab_pin.sym} 2120 -370 0 1 {name=l75 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2120 -310 0 1 {name=l76 sig_type=std_logic lab=wib}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -340 0 0 {name=CCA model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -370 0 1 {name=l77 sig_type=std_logic lab=wia}
C {lab_pin.sym} 2600 -310 0 1 {name=l78 sig_type=std_logic lab=NA}
T {100 fF: the well rides NA edges, MSIA1 trims the rest} 2540 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -120 0 0 {name=CCB model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -150 0 1 {name=l79 sig_type=std_logic lab=wib}
C {lab_pin.sym} 200 -90 0 1 {name=l80 sig_type=std_logic lab=NB}
C {capa.sym} 680 -120 0 0 {name=cw3
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 680 -150 0 1 {name=l81 sig_type=std_logic lab=woa}
C {lab_pin.sym} 680 -90 0 1 {name=l82 sig_type=std_logic lab=GND}
T {p-well to deep n-well: 50 fF a well, estimated} 620 -75 0 0 0.2 0.2 {}
C {capa.sym} 1160 -120 0 0 {name=cw4
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1160 -150 0 1 {name=l83 sig_type=std_logic lab=wob}
C {lab_pin.sym} 1160 -90 0 1 {name=l84 sig_type=std_logic lab=GND}
C {capa.sym} 1640 -120 0 0 {name=cw5
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1640 -150 0 1 {name=l85 sig_type=std_logic lab=wia}
C {lab_pin.sym} 1640 -90 0 1 {name=l86 sig_type=std_logic lab=GND}
C {capa.sym} 2120 -120 0 0 {name=cw6
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2120 -150 0 1 {name=l87 sig_type=std_logic lab=wib}
C {lab_pin.sym} 2120 -90 0 1 {name=l88 sig_type=std_logic lab=GND}
C {sky130_fd_pr/diode.sym} 2600 -120 0 0 {name=D5
model=model__parasitic__diode_ps2dn
area=2500
perim=200
spiceprefix=X
}
C {lab_pin.sym} 2600 -150 0 1 {name=l89 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2600 -90 0 1 {name=l90 sig_type=std_logic lab=GND}
T {deep n-well on the substrate} 2540 -75 0 0 0.2 0.2 {}
T {Each switch sits in its own p-well, which a pair of small NMOS ties to whichever channel terminal is lower by a threshold. p-well diodes are drawn with area 0.01 um2, because the kit scales their series resistance as 1/area and at the true well area its rounding error swamps the solver. Their junction capacitance is carried by cw3 to cw6 instead.} 140 -1160 0 0 0.2 0.2 {}
