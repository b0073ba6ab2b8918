v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -1400 0 0 {name=p_pa lab=PA}
C {ipin.sym} 40 -1360 0 0 {name=p_pb lab=PB}
C {ipin.sym} 40 -1320 0 0 {name=p_s1 lab=S1}
C {ipin.sym} 40 -1280 0 0 {name=p_s2 lab=S2}
C {iopin.sym} 40 -1240 0 0 {name=p_vpump lab=VPUMP}
C {iopin.sym} 40 -1200 0 0 {name=p_in lab=IN}
C {iopin.sym} 40 -1160 0 0 {name=p_out lab=OUT}
C {opin.sym} 40 -1120 0 0 {name=p_ba lab=BA}
C {opin.sym} 40 -1080 0 0 {name=p_bb lab=BB}
C {opin.sym} 40 -1040 0 0 {name=p_goa lab=GOA}
C {opin.sym} 40 -1000 0 0 {name=p_gob lab=GOB}
C {opin.sym} 40 -960 0 0 {name=p_gia lab=GIA}
C {opin.sym} 40 -920 0 0 {name=p_gib lab=GIB}
C {iopin.sym} 40 -880 0 0 {name=p_gnd lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -1000 0 0 {name=MA1p
L=0.5
W=2.5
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
C {lab_pin.sym} 220 -1030 0 1 {name=l1 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 180 -1000 0 0 {name=l2 sig_type=std_logic lab=PA}
C {lab_pin.sym} 220 -970 0 1 {name=l3 sig_type=std_logic lab=pa_n}
C {lab_pin.sym} 220 -1000 0 1 {name=l4 sig_type=std_logic lab=VPUMP}
T {2.5/0.5: 2 ns into 100 fF} 140 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -1000 0 0 {name=MA1n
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
C {lab_pin.sym} 540 -1030 0 1 {name=l5 sig_type=std_logic lab=pa_n}
C {lab_pin.sym} 500 -1000 0 0 {name=l6 sig_type=std_logic lab=PA}
C {lab_pin.sym} 540 -970 0 1 {name=l7 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 -1000 0 1 {name=l8 sig_type=std_logic lab=GND}
T {1/0.5: small load on the phase line} 460 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -1000 0 0 {name=MA2p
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 860 -1030 0 1 {name=l9 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 820 -1000 0 0 {name=l10 sig_type=std_logic lab=pa_n}
C {lab_pin.sym} 860 -970 0 1 {name=l11 sig_type=std_logic lab=pa_p}
C {lab_pin.sym} 860 -1000 0 1 {name=l12 sig_type=std_logic lab=VPUMP}
T {8/0.5: pull-down gate, 100 fF} 780 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 -1000 0 0 {name=MA2n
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
C {lab_pin.sym} 1180 -1030 0 1 {name=l13 sig_type=std_logic lab=pa_p}
C {lab_pin.sym} 1140 -1000 0 0 {name=l14 sig_type=std_logic lab=pa_n}
C {lab_pin.sym} 1180 -970 0 1 {name=l15 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 -1000 0 1 {name=l16 sig_type=std_logic lab=GND}
T {3/0.5: pull-down gate, 100 fF} 1100 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 -1000 0 0 {name=MA3p
L=0.5
W=12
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
C {lab_pin.sym} 1500 -1030 0 1 {name=l17 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 1460 -1000 0 0 {name=l18 sig_type=std_logic lab=pa_p}
C {lab_pin.sym} 1500 -970 0 1 {name=l19 sig_type=std_logic lab=pa_d}
C {lab_pin.sym} 1500 -1000 0 1 {name=l20 sig_type=std_logic lab=VPUMP}
T {12/0.5: pull-up gate release} 1420 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -1000 0 0 {name=MA3n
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 -1030 0 1 {name=l21 sig_type=std_logic lab=pa_d}
C {lab_pin.sym} 1780 -1000 0 0 {name=l22 sig_type=std_logic lab=pa_p}
C {lab_pin.sym} 1820 -970 0 1 {name=l23 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1820 -1000 0 1 {name=l24 sig_type=std_logic lab=GND}
T {6/0.5: pull-up gate 200 fF in 0.5 ns} 1740 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -740 0 0 {name=MUA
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
C {lab_pin.sym} 220 -770 0 1 {name=l25 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 180 -740 0 0 {name=l26 sig_type=std_logic lab=pa_d}
C {lab_pin.sym} 220 -710 0 1 {name=l27 sig_type=std_logic lab=BA}
C {lab_pin.sym} 220 -740 0 1 {name=l28 sig_type=std_logic lab=VPUMP}
T {90/0.5 nf=10: 150 ohm, 2/3 of the 10 ns charge RC} 140 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -740 0 0 {name=MDA
L=0.5
W=32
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
C {lab_pin.sym} 540 -770 0 1 {name=l29 sig_type=std_logic lab=BA}
C {lab_pin.sym} 500 -740 0 0 {name=l30 sig_type=std_logic lab=pb_p}
C {lab_pin.sym} 540 -710 0 1 {name=l31 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 -740 0 1 {name=l32 sig_type=std_logic lab=GND}
T {32/0.5 nf=4: 115 ohm, half the dump RC} 460 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -740 0 0 {name=MB1p
L=0.5
W=2.5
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
C {lab_pin.sym} 860 -770 0 1 {name=l33 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 820 -740 0 0 {name=l34 sig_type=std_logic lab=PB}
C {lab_pin.sym} 860 -710 0 1 {name=l35 sig_type=std_logic lab=pb_n}
C {lab_pin.sym} 860 -740 0 1 {name=l36 sig_type=std_logic lab=VPUMP}
T {2.5/0.5: 2 ns into 100 fF} 780 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 -740 0 0 {name=MB1n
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
C {lab_pin.sym} 1180 -770 0 1 {name=l37 sig_type=std_logic lab=pb_n}
C {lab_pin.sym} 1140 -740 0 0 {name=l38 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1180 -710 0 1 {name=l39 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 -740 0 1 {name=l40 sig_type=std_logic lab=GND}
T {1/0.5: small load on the phase line} 1100 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 -740 0 0 {name=MB2p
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1500 -770 0 1 {name=l41 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 1460 -740 0 0 {name=l42 sig_type=std_logic lab=pb_n}
C {lab_pin.sym} 1500 -710 0 1 {name=l43 sig_type=std_logic lab=pb_p}
C {lab_pin.sym} 1500 -740 0 1 {name=l44 sig_type=std_logic lab=VPUMP}
T {8/0.5: pull-down gate, 100 fF} 1420 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -740 0 0 {name=MB2n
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
C {lab_pin.sym} 1820 -770 0 1 {name=l45 sig_type=std_logic lab=pb_p}
C {lab_pin.sym} 1780 -740 0 0 {name=l46 sig_type=std_logic lab=pb_n}
C {lab_pin.sym} 1820 -710 0 1 {name=l47 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1820 -740 0 1 {name=l48 sig_type=std_logic lab=GND}
T {3/0.5: pull-down gate, 100 fF} 1740 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -480 0 0 {name=MB3p
L=0.5
W=12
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
C {lab_pin.sym} 220 -510 0 1 {name=l49 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 180 -480 0 0 {name=l50 sig_type=std_logic lab=pb_p}
C {lab_pin.sym} 220 -450 0 1 {name=l51 sig_type=std_logic lab=pb_d}
C {lab_pin.sym} 220 -480 0 1 {name=l52 sig_type=std_logic lab=VPUMP}
T {12/0.5: pull-up gate release} 140 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -480 0 0 {name=MB3n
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 540 -510 0 1 {name=l53 sig_type=std_logic lab=pb_d}
C {lab_pin.sym} 500 -480 0 0 {name=l54 sig_type=std_logic lab=pb_p}
C {lab_pin.sym} 540 -450 0 1 {name=l55 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 -480 0 1 {name=l56 sig_type=std_logic lab=GND}
T {6/0.5: pull-up gate 200 fF in 0.5 ns} 460 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -480 0 0 {name=MUB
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
C {lab_pin.sym} 860 -510 0 1 {name=l57 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 820 -480 0 0 {name=l58 sig_type=std_logic lab=pb_d}
C {lab_pin.sym} 860 -450 0 1 {name=l59 sig_type=std_logic lab=BB}
C {lab_pin.sym} 860 -480 0 1 {name=l60 sig_type=std_logic lab=VPUMP}
T {90/0.5 nf=10: 150 ohm, 2/3 of the 10 ns charge RC} 780 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 -480 0 0 {name=MDB
L=0.5
W=32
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
C {lab_pin.sym} 1180 -510 0 1 {name=l61 sig_type=std_logic lab=BB}
C {lab_pin.sym} 1140 -480 0 0 {name=l62 sig_type=std_logic lab=pa_p}
C {lab_pin.sym} 1180 -450 0 1 {name=l63 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 -480 0 1 {name=l64 sig_type=std_logic lab=GND}
T {32/0.5 nf=4: 115 ohm, half the dump RC} 1100 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 -480 0 0 {name=MG1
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
C {lab_pin.sym} 1500 -510 0 1 {name=l65 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 1460 -480 0 0 {name=l66 sig_type=std_logic lab=pa_p}
C {lab_pin.sym} 1500 -450 0 1 {name=l67 sig_type=std_logic lab=gap_m}
C {lab_pin.sym} 1500 -480 0 1 {name=l68 sig_type=std_logic lab=VPUMP}
T {2/0.5: nor gate, 25 fF} 1420 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -480 0 0 {name=MG2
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
C {lab_pin.sym} 1820 -510 0 1 {name=l69 sig_type=std_logic lab=gap_m}
C {lab_pin.sym} 1780 -480 0 0 {name=l70 sig_type=std_logic lab=pb_p}
C {lab_pin.sym} 1820 -450 0 1 {name=l71 sig_type=std_logic lab=gap}
C {lab_pin.sym} 1820 -480 0 1 {name=l72 sig_type=std_logic lab=VPUMP}
T {2/0.5: nor gate, 25 fF} 1740 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -220 0 0 {name=MG3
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
C {lab_pin.sym} 220 -250 0 1 {name=l73 sig_type=std_logic lab=gap}
C {lab_pin.sym} 180 -220 0 0 {name=l74 sig_type=std_logic lab=pa_p}
C {lab_pin.sym} 220 -190 0 1 {name=l75 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 -220 0 1 {name=l76 sig_type=std_logic lab=GND}
T {1/0.5: nor gate} 140 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -220 0 0 {name=MG4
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
C {lab_pin.sym} 540 -250 0 1 {name=l77 sig_type=std_logic lab=gap}
C {lab_pin.sym} 500 -220 0 0 {name=l78 sig_type=std_logic lab=pb_p}
C {lab_pin.sym} 540 -190 0 1 {name=l79 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 -220 0 1 {name=l80 sig_type=std_logic lab=GND}
T {1/0.5: nor gate} 460 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 -220 0 0 {name=MSH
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 860 -250 0 1 {name=l81 sig_type=std_logic lab=BA}
C {lab_pin.sym} 820 -220 0 0 {name=l82 sig_type=std_logic lab=gap}
C {lab_pin.sym} 860 -190 0 1 {name=l83 sig_type=std_logic lab=BB}
C {lab_pin.sym} 860 -220 0 1 {name=l84 sig_type=std_logic lab=GND}
T {10/0.5: bottom plates to mid-rail in the 7 ns gap} 780 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 -220 0 0 {name=MS11p
L=0.5
W=2.5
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
C {lab_pin.sym} 1180 -250 0 1 {name=l85 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 1140 -220 0 0 {name=l86 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1180 -190 0 1 {name=l87 sig_type=std_logic lab=s1_n}
C {lab_pin.sym} 1180 -220 0 1 {name=l88 sig_type=std_logic lab=VPUMP}
T {2.5/0.5: 60 fF in 1 ns} 1100 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 -220 0 0 {name=MS11n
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
C {lab_pin.sym} 1500 -250 0 1 {name=l89 sig_type=std_logic lab=s1_n}
C {lab_pin.sym} 1460 -220 0 0 {name=l90 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1500 -190 0 1 {name=l91 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1500 -220 0 1 {name=l92 sig_type=std_logic lab=GND}
T {1/0.5: small load on the phase line} 1420 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -220 0 0 {name=MS12p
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 -250 0 1 {name=l93 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 1780 -220 0 0 {name=l94 sig_type=std_logic lab=s1_n}
C {lab_pin.sym} 1820 -190 0 1 {name=l95 sig_type=std_logic lab=s1_p}
C {lab_pin.sym} 1820 -220 0 1 {name=l96 sig_type=std_logic lab=VPUMP}
T {8/0.5: 250 fF effective in 1 ns} 1740 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 40 0 0 {name=MS12n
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
C {lab_pin.sym} 220 10 0 1 {name=l97 sig_type=std_logic lab=s1_p}
C {lab_pin.sym} 180 40 0 0 {name=l98 sig_type=std_logic lab=s1_n}
C {lab_pin.sym} 220 70 0 1 {name=l99 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 40 0 1 {name=l100 sig_type=std_logic lab=GND}
T {3/0.5: coupler bottom plates} 140 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 40 0 0 {name=CO1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 10 0 1 {name=l101 sig_type=std_logic lab=s1_p}
C {lab_pin.sym} 520 70 0 1 {name=l102 sig_type=std_logic lab=GOA}
T {20/20: 0.8 pF, 12 x the switch gate} 460 85 0 0 0.2 0.2 {}
C {capa.sym} 840 40 0 0 {name=cw11
m=1
value=16f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 840 10 0 1 {name=l103 sig_type=std_logic lab=s1_p}
C {lab_pin.sym} 840 70 0 1 {name=l104 sig_type=std_logic lab=GND}
T {wire load: 2 % of CO1} 780 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 40 0 0 {name=MRO1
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
C {lab_pin.sym} 1180 10 0 1 {name=l105 sig_type=std_logic lab=GOA}
C {lab_pin.sym} 1140 40 0 0 {name=l106 sig_type=std_logic lab=GOB}
C {lab_pin.sym} 1180 70 0 1 {name=l107 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 40 0 1 {name=l108 sig_type=std_logic lab=OUT}
T {2/0.5: restore in 5 ns} 1100 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 40 0 0 {name=MN11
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
C {lab_pin.sym} 1500 10 0 1 {name=l109 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 1460 40 0 0 {name=l110 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1500 70 0 1 {name=l111 sig_type=std_logic lab=k1_m}
C {lab_pin.sym} 1500 40 0 1 {name=l112 sig_type=std_logic lab=VPUMP}
T {2/0.5: nor gate, 12 fF} 1420 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 40 0 0 {name=MN12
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
C {lab_pin.sym} 1820 10 0 1 {name=l113 sig_type=std_logic lab=k1_m}
C {lab_pin.sym} 1780 40 0 0 {name=l114 sig_type=std_logic lab=s1_p}
C {lab_pin.sym} 1820 70 0 1 {name=l115 sig_type=std_logic lab=k1}
C {lab_pin.sym} 1820 40 0 1 {name=l116 sig_type=std_logic lab=VPUMP}
T {2/0.5: nor gate, 12 fF} 1740 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 300 0 0 {name=MN13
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
C {lab_pin.sym} 220 270 0 1 {name=l117 sig_type=std_logic lab=k1}
C {lab_pin.sym} 180 300 0 0 {name=l118 sig_type=std_logic lab=S1}
C {lab_pin.sym} 220 330 0 1 {name=l119 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 300 0 1 {name=l120 sig_type=std_logic lab=GND}
T {1/0.5: nor gate} 140 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 300 0 0 {name=MN14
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
C {lab_pin.sym} 540 270 0 1 {name=l121 sig_type=std_logic lab=k1}
C {lab_pin.sym} 500 300 0 0 {name=l122 sig_type=std_logic lab=s1_p}
C {lab_pin.sym} 540 330 0 1 {name=l123 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 300 0 1 {name=l124 sig_type=std_logic lab=GND}
T {1/0.5: nor gate} 460 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 300 0 0 {name=MX1p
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
C {lab_pin.sym} 860 270 0 1 {name=l125 sig_type=std_logic lab=y1}
C {lab_pin.sym} 820 300 0 0 {name=l126 sig_type=std_logic lab=k1}
C {lab_pin.sym} 860 330 0 1 {name=l127 sig_type=std_logic lab=x1}
C {lab_pin.sym} 860 300 0 1 {name=l128 sig_type=std_logic lab=y1}
T {4/0.5: 150 fF to 2 VPUMP in 1 ns} 780 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 300 0 0 {name=MX1n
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
C {lab_pin.sym} 1180 270 0 1 {name=l129 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1140 300 0 0 {name=l130 sig_type=std_logic lab=k1}
C {lab_pin.sym} 1180 330 0 1 {name=l131 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 300 0 1 {name=l132 sig_type=std_logic lab=GND}
T {2/0.5: x low between pulses} 1100 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 300 0 0 {name=MY1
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
C {lab_pin.sym} 1500 270 0 1 {name=l133 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 1460 300 0 0 {name=l134 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1500 330 0 1 {name=l135 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1500 300 0 1 {name=l136 sig_type=std_logic lab=y1}
T {2/0.5: y back to VPUMP in 60 ns} 1420 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=CB1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 1 {name=l137 sig_type=std_logic lab=s1_p}
C {lab_pin.sym} 1800 330 0 1 {name=l138 sig_type=std_logic lab=y1}
T {27/27: 1.5 pF, 10 x the load on y} 1740 345 0 0 0.2 0.2 {}
C {capa.sym} 200 560 0 0 {name=cw12
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 530 0 1 {name=l139 sig_type=std_logic lab=s1_p}
C {lab_pin.sym} 200 590 0 1 {name=l140 sig_type=std_logic lab=GND}
T {wire load: 2 % of CB1} 140 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 560 0 0 {name=CX1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 530 0 1 {name=l141 sig_type=std_logic lab=x1}
C {lab_pin.sym} 520 590 0 1 {name=l142 sig_type=std_logic lab=GIB}
T {24/24: 1.2 pF, 15 x the switch gate} 460 605 0 0 0.2 0.2 {}
C {capa.sym} 840 560 0 0 {name=cw13
m=1
value=24f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 840 530 0 1 {name=l143 sig_type=std_logic lab=x1}
C {lab_pin.sym} 840 590 0 1 {name=l144 sig_type=std_logic lab=GND}
T {wire load: 2 % of CX1} 780 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 560 0 0 {name=MRI1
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
C {lab_pin.sym} 1180 530 0 1 {name=l145 sig_type=std_logic lab=GIB}
C {lab_pin.sym} 1140 560 0 0 {name=l146 sig_type=std_logic lab=GIA}
C {lab_pin.sym} 1180 590 0 1 {name=l147 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 560 0 1 {name=l148 sig_type=std_logic lab=OUT}
T {1/0.5: restore, gate 2 VPUMP above OUT} 1100 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 560 0 0 {name=MS21p
L=0.5
W=2.5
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
C {lab_pin.sym} 1500 530 0 1 {name=l149 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 1460 560 0 0 {name=l150 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1500 590 0 1 {name=l151 sig_type=std_logic lab=s2_n}
C {lab_pin.sym} 1500 560 0 1 {name=l152 sig_type=std_logic lab=VPUMP}
T {2.5/0.5: 60 fF in 1 ns} 1420 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 560 0 0 {name=MS21n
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
C {lab_pin.sym} 1820 530 0 1 {name=l153 sig_type=std_logic lab=s2_n}
C {lab_pin.sym} 1780 560 0 0 {name=l154 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1820 590 0 1 {name=l155 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1820 560 0 1 {name=l156 sig_type=std_logic lab=GND}
T {1/0.5: small load on the phase line} 1740 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 820 0 0 {name=MS22p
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 790 0 1 {name=l157 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 180 820 0 0 {name=l158 sig_type=std_logic lab=s2_n}
C {lab_pin.sym} 220 850 0 1 {name=l159 sig_type=std_logic lab=s2_p}
C {lab_pin.sym} 220 820 0 1 {name=l160 sig_type=std_logic lab=VPUMP}
T {8/0.5: 250 fF effective in 1 ns} 140 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 820 0 0 {name=MS22n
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
C {lab_pin.sym} 540 790 0 1 {name=l161 sig_type=std_logic lab=s2_p}
C {lab_pin.sym} 500 820 0 0 {name=l162 sig_type=std_logic lab=s2_n}
C {lab_pin.sym} 540 850 0 1 {name=l163 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 820 0 1 {name=l164 sig_type=std_logic lab=GND}
T {3/0.5: coupler bottom plates} 460 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 820 0 0 {name=CO2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 790 0 1 {name=l165 sig_type=std_logic lab=s2_p}
C {lab_pin.sym} 840 850 0 1 {name=l166 sig_type=std_logic lab=GOB}
T {20/20: 0.8 pF, 12 x the switch gate} 780 865 0 0 0.2 0.2 {}
C {capa.sym} 1160 820 0 0 {name=cw21
m=1
value=16f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1160 790 0 1 {name=l167 sig_type=std_logic lab=s2_p}
C {lab_pin.sym} 1160 850 0 1 {name=l168 sig_type=std_logic lab=GND}
T {wire load: 2 % of CO2} 1100 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 820 0 0 {name=MRO2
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
C {lab_pin.sym} 1500 790 0 1 {name=l169 sig_type=std_logic lab=GOB}
C {lab_pin.sym} 1460 820 0 0 {name=l170 sig_type=std_logic lab=GOA}
C {lab_pin.sym} 1500 850 0 1 {name=l171 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1500 820 0 1 {name=l172 sig_type=std_logic lab=OUT}
T {2/0.5: restore in 5 ns} 1420 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 820 0 0 {name=MN21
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
C {lab_pin.sym} 1820 790 0 1 {name=l173 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 1780 820 0 0 {name=l174 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1820 850 0 1 {name=l175 sig_type=std_logic lab=k2_m}
C {lab_pin.sym} 1820 820 0 1 {name=l176 sig_type=std_logic lab=VPUMP}
T {2/0.5: nor gate, 12 fF} 1740 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1080 0 0 {name=MN22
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
C {lab_pin.sym} 220 1050 0 1 {name=l177 sig_type=std_logic lab=k2_m}
C {lab_pin.sym} 180 1080 0 0 {name=l178 sig_type=std_logic lab=s2_p}
C {lab_pin.sym} 220 1110 0 1 {name=l179 sig_type=std_logic lab=k2}
C {lab_pin.sym} 220 1080 0 1 {name=l180 sig_type=std_logic lab=VPUMP}
T {2/0.5: nor gate, 12 fF} 140 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1080 0 0 {name=MN23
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
C {lab_pin.sym} 540 1050 0 1 {name=l181 sig_type=std_logic lab=k2}
C {lab_pin.sym} 500 1080 0 0 {name=l182 sig_type=std_logic lab=S2}
C {lab_pin.sym} 540 1110 0 1 {name=l183 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 1080 0 1 {name=l184 sig_type=std_logic lab=GND}
T {1/0.5: nor gate} 460 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1080 0 0 {name=MN24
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
C {lab_pin.sym} 860 1050 0 1 {name=l185 sig_type=std_logic lab=k2}
C {lab_pin.sym} 820 1080 0 0 {name=l186 sig_type=std_logic lab=s2_p}
C {lab_pin.sym} 860 1110 0 1 {name=l187 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 1080 0 1 {name=l188 sig_type=std_logic lab=GND}
T {1/0.5: nor gate} 780 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 1080 0 0 {name=MX2p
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
C {lab_pin.sym} 1180 1050 0 1 {name=l189 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1140 1080 0 0 {name=l190 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1180 1110 0 1 {name=l191 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1180 1080 0 1 {name=l192 sig_type=std_logic lab=y2}
T {4/0.5: 150 fF to 2 VPUMP in 1 ns} 1100 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 1080 0 0 {name=MX2n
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
C {lab_pin.sym} 1500 1050 0 1 {name=l193 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1460 1080 0 0 {name=l194 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1500 1110 0 1 {name=l195 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1500 1080 0 1 {name=l196 sig_type=std_logic lab=GND}
T {2/0.5: x low between pulses} 1420 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1080 0 0 {name=MY2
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
C {lab_pin.sym} 1820 1050 0 1 {name=l197 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 1780 1080 0 0 {name=l198 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1820 1110 0 1 {name=l199 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1820 1080 0 1 {name=l200 sig_type=std_logic lab=y2}
T {2/0.5: y back to VPUMP in 60 ns} 1740 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1340 0 0 {name=CB2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1310 0 1 {name=l201 sig_type=std_logic lab=s2_p}
C {lab_pin.sym} 200 1370 0 1 {name=l202 sig_type=std_logic lab=y2}
T {27/27: 1.5 pF, 10 x the load on y} 140 1385 0 0 0.2 0.2 {}
C {capa.sym} 520 1340 0 0 {name=cw22
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 520 1310 0 1 {name=l203 sig_type=std_logic lab=s2_p}
C {lab_pin.sym} 520 1370 0 1 {name=l204 sig_type=std_logic lab=GND}
T {wire load: 2 % of CB2} 460 1385 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1340 0 0 {name=CX2 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 1310 0 1 {name=l205 sig_type=std_logic lab=x2}
C {lab_pin.sym} 840 1370 0 1 {name=l206 sig_type=std_logic lab=GIA}
T {24/24: 1.2 pF, 15 x the switch gate} 780 1385 0 0 0.2 0.2 {}
C {capa.sym} 1160 1340 0 0 {name=cw23
m=1
value=24f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1160 1310 0 1 {name=l207 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1160 1370 0 1 {name=l208 sig_type=std_logic lab=GND}
T {wire load: 2 % of CX2} 1100 1385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 1340 0 0 {name=MRI2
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
C {lab_pin.sym} 1500 1310 0 1 {name=l209 sig_type=std_logic lab=GIA}
C {lab_pin.sym} 1460 1340 0 0 {name=l210 sig_type=std_logic lab=GIB}
C {lab_pin.sym} 1500 1370 0 1 {name=l211 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1500 1340 0 1 {name=l212 sig_type=std_logic lab=OUT}
T {1/0.5: restore, gate 2 VPUMP above OUT} 1420 1385 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1800 1340 0 0 {name=D3
model=model__parasitic__diode_pw2dn
area=60
perim=32
spiceprefix=X
}
C {lab_pin.sym} 1800 1370 0 1 {name=l213 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1800 1310 0 1 {name=l214 sig_type=std_logic lab=GND}
T {p-well at OUT, restore devices} 1740 1385 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 200 1600 0 0 {name=D4
model=model__parasitic__diode_ps2dn
area=400
perim=80
spiceprefix=X
}
C {lab_pin.sym} 200 1630 0 1 {name=l215 sig_type=std_logic lab=GND}
C {lab_pin.sym} 200 1570 0 1 {name=l216 sig_type=std_logic lab=GND}
T {deep n-well of the driver} 140 1645 0 0 0.2 0.2 {}
