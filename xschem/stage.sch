v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -1400 0 0 {name=p_in lab=IN}
C {iopin.sym} 40 -1360 0 0 {name=p_out lab=OUT}
C {ipin.sym} 40 -1320 0 0 {name=p_ba lab=BA}
C {ipin.sym} 40 -1280 0 0 {name=p_bb lab=BB}
C {ipin.sym} 40 -1240 0 0 {name=p_goa lab=GOA}
C {ipin.sym} 40 -1200 0 0 {name=p_gob lab=GOB}
C {ipin.sym} 40 -1160 0 0 {name=p_gia lab=GIA}
C {ipin.sym} 40 -1120 0 0 {name=p_gib lab=GIB}
C {iopin.sym} 40 -1080 0 0 {name=p_gnd lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -1000 0 0 {name=CA model=cap_mim_m3_1 W=30 L=29 MF=17 spiceprefix=X}
C {lab_pin.sym} 200 -1030 0 1 {name=l1 sig_type=std_logic lab=BA}
C {lab_pin.sym} 200 -970 0 1 {name=l2 sig_type=std_logic lab=NA}
T {30/29 x17: 30 pF, 5 kohm pump resistance at 10 MHz} 140 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -1000 0 0 {name=CB model=cap_mim_m3_1 W=30 L=29 MF=17 spiceprefix=X}
C {lab_pin.sym} 520 -1030 0 1 {name=l3 sig_type=std_logic lab=BB}
C {lab_pin.sym} 520 -970 0 1 {name=l4 sig_type=std_logic lab=NB}
T {30/29 x17: 30 pF, 5 kohm pump resistance at 10 MHz} 460 -955 0 0 0.2 0.2 {}
C {capa.sym} 840 -1000 0 0 {name=cw1
m=1
value=0.6p
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 840 -1030 0 1 {name=l5 sig_type=std_logic lab=BA}
C {lab_pin.sym} 840 -970 0 1 {name=l6 sig_type=std_logic lab=GND}
T {wire load: 2 % of CA} 780 -955 0 0 0.2 0.2 {}
C {capa.sym} 1160 -1000 0 0 {name=cw2
m=1
value=0.6p
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1160 -1030 0 1 {name=l7 sig_type=std_logic lab=BB}
C {lab_pin.sym} 1160 -970 0 1 {name=l8 sig_type=std_logic lab=GND}
T {wire load: 2 % of CB} 1100 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 -1000 0 0 {name=MOA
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
C {lab_pin.sym} 1500 -1030 0 1 {name=l9 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1460 -1000 0 0 {name=l10 sig_type=std_logic lab=GOA}
C {lab_pin.sym} 1500 -970 0 1 {name=l11 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1500 -1000 0 1 {name=l12 sig_type=std_logic lab=OUT}
T {30/0.5 nf=6: 130 ohm at 1.7 V} 1420 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -1000 0 0 {name=MOB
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
C {lab_pin.sym} 1820 -1030 0 1 {name=l13 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1780 -1000 0 0 {name=l14 sig_type=std_logic lab=GOB}
C {lab_pin.sym} 1820 -970 0 1 {name=l15 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1820 -1000 0 1 {name=l16 sig_type=std_logic lab=OUT}
T {30/0.5 nf=6: as MOA} 1740 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -740 0 0 {name=MIA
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
C {lab_pin.sym} 220 -770 0 1 {name=l17 sig_type=std_logic lab=IN}
C {lab_pin.sym} 180 -740 0 0 {name=l18 sig_type=std_logic lab=GIA}
C {lab_pin.sym} 220 -710 0 1 {name=l19 sig_type=std_logic lab=NA}
C {lab_pin.sym} 220 -740 0 1 {name=l20 sig_type=std_logic lab=NA}
T {30/0.5 nf=6: 180 ohm at 1.5 V} 140 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -740 0 0 {name=MIB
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
C {lab_pin.sym} 540 -770 0 1 {name=l21 sig_type=std_logic lab=IN}
C {lab_pin.sym} 500 -740 0 0 {name=l22 sig_type=std_logic lab=GIB}
C {lab_pin.sym} 540 -710 0 1 {name=l23 sig_type=std_logic lab=NB}
C {lab_pin.sym} 540 -740 0 1 {name=l24 sig_type=std_logic lab=NB}
T {30/0.5 nf=6: as MIA} 460 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 840 -740 0 0 {name=D1
model=model__parasitic__diode_pw2dn
area=300
perim=70
spiceprefix=X
}
C {lab_pin.sym} 840 -710 0 1 {name=l25 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 840 -770 0 1 {name=l26 sig_type=std_logic lab=GND}
T {p-well at OUT, MOA and MOB} 780 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1160 -740 0 0 {name=D2
model=model__parasitic__diode_pw2dn
area=150
perim=50
spiceprefix=X
}
C {lab_pin.sym} 1160 -710 0 1 {name=l27 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1160 -770 0 1 {name=l28 sig_type=std_logic lab=GND}
T {p-well at NA, MIA} 1100 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1480 -740 0 0 {name=D3
model=model__parasitic__diode_pw2dn
area=150
perim=50
spiceprefix=X
}
C {lab_pin.sym} 1480 -710 0 1 {name=l29 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1480 -770 0 1 {name=l30 sig_type=std_logic lab=GND}
T {p-well at NB, MIB} 1420 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1800 -740 0 0 {name=D4
model=model__parasitic__diode_ps2dn
area=2500
perim=200
spiceprefix=X
}
C {lab_pin.sym} 1800 -710 0 1 {name=l31 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1800 -770 0 1 {name=l32 sig_type=std_logic lab=GND}
T {deep n-well of the stage} 1740 -695 0 0 0.2 0.2 {}
