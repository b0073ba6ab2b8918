v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -1200 0 0 {name=p_clk lab=CLK}
C {ipin.sym} 40 -1160 0 0 {name=p_en lab=EN}
C {ipin.sym} 40 -1240 0 0 {name=p_go lab=GO}
C {opin.sym} 40 -1120 0 0 {name=p_pa lab=PA}
C {opin.sym} 40 -1080 0 0 {name=p_pb lab=PB}
C {opin.sym} 40 -1040 0 0 {name=p_s1 lab=S1}
C {opin.sym} 40 -1000 0 0 {name=p_s2 lab=S2}
C {opin.sym} 40 -960 0 0 {name=p_run lab=RUN}
C {opin.sym} 40 -920 0 0 {name=p_runb lab=RUNB}
C {iopin.sym} 40 -880 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} 40 -840 0 0 {name=p_gnd lab=GND}
T {clock} 40 -790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -700 0 0 {name=M1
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
C {lab_pin.sym} 220 -730 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -700 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 -670 0 1 {name=l3 sig_type=std_logic lab=cb}
C {lab_pin.sym} 220 -700 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {0.84/0.5: cb within 1 ns into both latches and core b} 140 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -700 0 0 {name=M2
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
C {lab_pin.sym} 540 -730 0 1 {name=l5 sig_type=std_logic lab=cb}
C {lab_pin.sym} 500 -700 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 540 -670 0 1 {name=l7 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 -700 0 1 {name=l8 sig_type=std_logic lab=GND}
T {0.42/0.5: as M1} 460 -655 0 0 0.2 0.2 {}
T {timer} 40 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -380 0 0 {name=M3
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 -410 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -380 0 0 {name=l10 sig_type=std_logic lab=cb}
C {lab_pin.sym} 220 -350 0 1 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 -380 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {0.42/0.5: fills the bucket while CLK is high} 140 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -380 0 0 {name=M4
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 540 -410 0 1 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 500 -380 0 0 {name=l14 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 540 -350 0 1 {name=l15 sig_type=std_logic lab=t}
C {lab_pin.sym} 540 -380 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {0.42/0.5: empties it into t while CLK is low} 460 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -380 0 0 {name=C1 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -410 0 1 {name=l17 sig_type=std_logic lab=GND}
C {lab_pin.sym} 840 -350 0 1 {name=l18 sig_type=std_logic lab=x}
T {7.5x7.5: 0.12 pF bucket, t stays within 0.5 V of VDD} 780 -335 0 0 0.2 0.2 {}
C {capa.sym} 1160 -380 0 0 {name=cw1
m=1
value=2.25f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1160 -410 0 1 {name=l19 sig_type=std_logic lab=x}
C {lab_pin.sym} 1160 -350 0 1 {name=l20 sig_type=std_logic lab=GND}
T {wire load: 2 % of C1} 1100 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 -380 0 0 {name=R1
W=0.35
L=4600
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1480 -350 0 1 {name=l21 sig_type=std_logic lab=t}
C {lab_pin.sym} 1480 -410 0 1 {name=l22 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1460 -380 0 0 {name=l23 sig_type=std_logic lab=GND}
T {0.35/4600: 4.3 MOhm with its own 0.09 pF at t, about 1 us} 1420 -335 0 0 0.2 0.2 {}
T {latch a, open while CLK is high} 40 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -60 0 0 {name=M5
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
C {lab_pin.sym} 220 -90 0 1 {name=l24 sig_type=std_logic lab=ma}
C {lab_pin.sym} 180 -60 0 0 {name=l25 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 -30 0 1 {name=l26 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 -60 0 1 {name=l27 sig_type=std_logic lab=GND}
T {0.42/0.5: passes EN while CLK is high} 140 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -60 0 0 {name=M6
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 540 -90 0 1 {name=l28 sig_type=std_logic lab=EN}
C {lab_pin.sym} 500 -60 0 0 {name=l29 sig_type=std_logic lab=cb}
C {lab_pin.sym} 540 -30 0 1 {name=l30 sig_type=std_logic lab=ma}
C {lab_pin.sym} 540 -60 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {0.42/0.5: as M5} 460 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -60 0 0 {name=M7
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 860 -90 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -60 0 0 {name=l33 sig_type=std_logic lab=ma}
C {lab_pin.sym} 860 -30 0 1 {name=l34 sig_type=std_logic lab=qa}
C {lab_pin.sym} 860 -60 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {0.42/0.5: minimum} 780 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 -60 0 0 {name=M8
L=4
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
C {lab_pin.sym} 1180 -90 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 -60 0 0 {name=l37 sig_type=std_logic lab=t}
C {lab_pin.sym} 1180 -30 0 1 {name=l38 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1180 -60 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {0.42/4: t sits 0.3 V below VDD, keep its leak small} 1100 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 -60 0 0 {name=M9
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1500 -90 0 1 {name=l40 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1460 -60 0 0 {name=l41 sig_type=std_logic lab=ma}
C {lab_pin.sym} 1500 -30 0 1 {name=l42 sig_type=std_logic lab=ka}
C {lab_pin.sym} 1500 -60 0 1 {name=l43 sig_type=std_logic lab=GND}
T {0.84/0.5: series pair} 1420 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -60 0 0 {name=M10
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 -90 0 1 {name=l44 sig_type=std_logic lab=ka}
C {lab_pin.sym} 1780 -60 0 0 {name=l45 sig_type=std_logic lab=t}
C {lab_pin.sym} 1820 -30 0 1 {name=l46 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1820 -60 0 1 {name=l47 sig_type=std_logic lab=GND}
T {0.84/0.5: series pair} 1740 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 -60 0 0 {name=M11
L=4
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
C {lab_pin.sym} 2140 -90 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 -60 0 0 {name=l49 sig_type=std_logic lab=qa}
C {lab_pin.sym} 2140 -30 0 1 {name=l50 sig_type=std_logic lab=ma}
C {lab_pin.sym} 2140 -60 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {0.42/4: keeper, loses to the pass gate} 2060 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2440 -60 0 0 {name=M12
L=4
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
C {lab_pin.sym} 2460 -90 0 1 {name=l52 sig_type=std_logic lab=ma}
C {lab_pin.sym} 2420 -60 0 0 {name=l53 sig_type=std_logic lab=qa}
C {lab_pin.sym} 2460 -30 0 1 {name=l54 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2460 -60 0 1 {name=l55 sig_type=std_logic lab=GND}
T {0.42/4: as M11} 2380 -15 0 0 0.2 0.2 {}
T {latch b, open while CLK is low} 40 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 260 0 0 {name=M13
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
C {lab_pin.sym} 220 230 0 1 {name=l56 sig_type=std_logic lab=mb}
C {lab_pin.sym} 180 260 0 0 {name=l57 sig_type=std_logic lab=cb}
C {lab_pin.sym} 220 290 0 1 {name=l58 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 260 0 1 {name=l59 sig_type=std_logic lab=GND}
T {0.42/0.5: passes EN while CLK is low} 140 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 260 0 0 {name=M14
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 540 230 0 1 {name=l60 sig_type=std_logic lab=EN}
C {lab_pin.sym} 500 260 0 0 {name=l61 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 540 290 0 1 {name=l62 sig_type=std_logic lab=mb}
C {lab_pin.sym} 540 260 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {0.42/0.5: as M13} 460 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 260 0 0 {name=M15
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 860 230 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 260 0 0 {name=l65 sig_type=std_logic lab=mb}
C {lab_pin.sym} 860 290 0 1 {name=l66 sig_type=std_logic lab=qb}
C {lab_pin.sym} 860 260 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {0.42/0.5: as M7} 780 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 260 0 0 {name=M16
L=4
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
C {lab_pin.sym} 1180 230 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 260 0 0 {name=l69 sig_type=std_logic lab=t}
C {lab_pin.sym} 1180 290 0 1 {name=l70 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1180 260 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {0.42/4: as M8} 1100 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 260 0 0 {name=M17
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1500 230 0 1 {name=l72 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1460 260 0 0 {name=l73 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1500 290 0 1 {name=l74 sig_type=std_logic lab=kb}
C {lab_pin.sym} 1500 260 0 1 {name=l75 sig_type=std_logic lab=GND}
T {0.84/0.5: series pair} 1420 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 260 0 0 {name=M18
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 230 0 1 {name=l76 sig_type=std_logic lab=kb}
C {lab_pin.sym} 1780 260 0 0 {name=l77 sig_type=std_logic lab=t}
C {lab_pin.sym} 1820 290 0 1 {name=l78 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1820 260 0 1 {name=l79 sig_type=std_logic lab=GND}
T {0.84/0.5: series pair} 1740 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 260 0 0 {name=M19
L=4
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
C {lab_pin.sym} 2140 230 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 260 0 0 {name=l81 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2140 290 0 1 {name=l82 sig_type=std_logic lab=mb}
C {lab_pin.sym} 2140 260 0 1 {name=l83 sig_type=std_logic lab=VDD}
T {0.42/4: as M11} 2060 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2440 260 0 0 {name=M20
L=4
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
C {lab_pin.sym} 2460 230 0 1 {name=l84 sig_type=std_logic lab=mb}
C {lab_pin.sym} 2420 260 0 0 {name=l85 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2460 290 0 1 {name=l86 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2460 260 0 1 {name=l87 sig_type=std_logic lab=GND}
T {0.42/4: as M11} 2380 305 0 0 0.2 0.2 {}
T {core a} 40 490 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 580 0 0 {name=M21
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
C {lab_pin.sym} 220 550 0 1 {name=l88 sig_type=std_logic lab=ga}
C {lab_pin.sym} 180 580 0 0 {name=l89 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 610 0 1 {name=l90 sig_type=std_logic lab=ua}
C {lab_pin.sym} 220 580 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {0.84/0.5: series stack} 140 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 580 0 0 {name=M22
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
C {lab_pin.sym} 540 550 0 1 {name=l92 sig_type=std_logic lab=ua}
C {lab_pin.sym} 500 580 0 0 {name=l93 sig_type=std_logic lab=qa}
C {lab_pin.sym} 540 610 0 1 {name=l94 sig_type=std_logic lab=va}
C {lab_pin.sym} 540 580 0 1 {name=l95 sig_type=std_logic lab=VDD}
T {0.84/0.5: series stack} 460 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 580 0 0 {name=M23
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 860 550 0 1 {name=l96 sig_type=std_logic lab=va}
C {lab_pin.sym} 820 580 0 0 {name=l97 sig_type=std_logic lab=pb_i}
C {lab_pin.sym} 860 610 0 1 {name=l98 sig_type=std_logic lab=wa}
C {lab_pin.sym} 860 580 0 1 {name=l99 sig_type=std_logic lab=VDD}
T {0.42/0.5: waits for PB low} 780 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 580 0 0 {name=R2
W=0.35
L=420
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1160 610 0 1 {name=l100 sig_type=std_logic lab=na}
C {lab_pin.sym} 1160 550 0 1 {name=l101 sig_type=std_logic lab=wa}
C {lab_pin.sym} 1140 580 0 0 {name=l102 sig_type=std_logic lab=GND}
T {0.35/420: 0.4 MOhm into na, most of the gap} 1100 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 580 0 0 {name=M24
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
C {lab_pin.sym} 1500 550 0 1 {name=l103 sig_type=std_logic lab=na}
C {lab_pin.sym} 1460 580 0 0 {name=l104 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1500 610 0 1 {name=l105 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1500 580 0 1 {name=l106 sig_type=std_logic lab=GND}
T {0.42/0.5: minimum} 1420 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 580 0 0 {name=M25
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
C {lab_pin.sym} 1820 550 0 1 {name=l107 sig_type=std_logic lab=na}
C {lab_pin.sym} 1780 580 0 0 {name=l108 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1820 610 0 1 {name=l109 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1820 580 0 1 {name=l110 sig_type=std_logic lab=GND}
T {0.42/0.5: minimum} 1740 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 580 0 0 {name=M26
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
C {lab_pin.sym} 2140 550 0 1 {name=l111 sig_type=std_logic lab=na}
C {lab_pin.sym} 2100 580 0 0 {name=l112 sig_type=std_logic lab=pb_i}
C {lab_pin.sym} 2140 610 0 1 {name=l113 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2140 580 0 1 {name=l114 sig_type=std_logic lab=GND}
T {0.42/0.5: minimum} 2060 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2440 580 0 0 {name=M27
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
C {lab_pin.sym} 2460 550 0 1 {name=l115 sig_type=std_logic lab=gb}
C {lab_pin.sym} 2420 580 0 0 {name=l116 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2460 610 0 1 {name=l117 sig_type=std_logic lab=ub}
C {lab_pin.sym} 2460 580 0 1 {name=l118 sig_type=std_logic lab=VDD}
T {0.84/0.5: as M21} 2380 625 0 0 0.2 0.2 {}
T {core b} 40 810 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 900 0 0 {name=M28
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
C {lab_pin.sym} 220 870 0 1 {name=l119 sig_type=std_logic lab=ub}
C {lab_pin.sym} 180 900 0 0 {name=l120 sig_type=std_logic lab=qb}
C {lab_pin.sym} 220 930 0 1 {name=l121 sig_type=std_logic lab=vb}
C {lab_pin.sym} 220 900 0 1 {name=l122 sig_type=std_logic lab=VDD}
T {0.84/0.5: as M22} 140 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 900 0 0 {name=M29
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 540 870 0 1 {name=l123 sig_type=std_logic lab=vb}
C {lab_pin.sym} 500 900 0 0 {name=l124 sig_type=std_logic lab=pa_i}
C {lab_pin.sym} 540 930 0 1 {name=l125 sig_type=std_logic lab=wb}
C {lab_pin.sym} 540 900 0 1 {name=l126 sig_type=std_logic lab=VDD}
T {0.42/0.5: waits for PA low} 460 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 900 0 0 {name=R3
W=0.35
L=420
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 930 0 1 {name=l127 sig_type=std_logic lab=nb}
C {lab_pin.sym} 840 870 0 1 {name=l128 sig_type=std_logic lab=wb}
C {lab_pin.sym} 820 900 0 0 {name=l129 sig_type=std_logic lab=GND}
T {0.35/420: as R2} 780 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 900 0 0 {name=M30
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
C {lab_pin.sym} 1180 870 0 1 {name=l130 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1140 900 0 0 {name=l131 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1180 930 0 1 {name=l132 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 900 0 1 {name=l133 sig_type=std_logic lab=GND}
T {0.42/0.5: minimum} 1100 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 900 0 0 {name=M31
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
C {lab_pin.sym} 1500 870 0 1 {name=l134 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1460 900 0 0 {name=l135 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1500 930 0 1 {name=l136 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1500 900 0 1 {name=l137 sig_type=std_logic lab=GND}
T {0.42/0.5: minimum} 1420 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 900 0 0 {name=M32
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
C {lab_pin.sym} 1820 870 0 1 {name=l138 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1780 900 0 0 {name=l139 sig_type=std_logic lab=pa_i}
C {lab_pin.sym} 1820 930 0 1 {name=l140 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1820 900 0 1 {name=l141 sig_type=std_logic lab=GND}
T {0.42/0.5: minimum} 1740 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 900 0 0 {name=M33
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2140 870 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 900 0 0 {name=l143 sig_type=std_logic lab=na}
C {lab_pin.sym} 2140 930 0 1 {name=l144 sig_type=std_logic lab=sva}
C {lab_pin.sym} 2140 900 0 1 {name=l145 sig_type=std_logic lab=VDD}
T {0.42/0.5: minimum} 2060 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2440 900 0 0 {name=M34
L=12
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
C {lab_pin.sym} 2460 870 0 1 {name=l146 sig_type=std_logic lab=sva}
C {lab_pin.sym} 2420 900 0 0 {name=l147 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2460 930 0 1 {name=l148 sig_type=std_logic lab=xpa}
C {lab_pin.sym} 2460 900 0 1 {name=l149 sig_type=std_logic lab=VDD}
T {0.42/12: holds PA high 3 ns after S2 falls} 2380 945 0 0 0.2 0.2 {}
T {phase a} 40 1130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1220 0 0 {name=M35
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
C {lab_pin.sym} 220 1190 0 1 {name=l150 sig_type=std_logic lab=xpa}
C {lab_pin.sym} 180 1220 0 0 {name=l151 sig_type=std_logic lab=na}
C {lab_pin.sym} 220 1250 0 1 {name=l152 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 1220 0 1 {name=l153 sig_type=std_logic lab=GND}
T {0.42/0.5: PA rises promptly} 140 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1220 0 0 {name=M36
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
C {lab_pin.sym} 540 1190 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1220 0 0 {name=l155 sig_type=std_logic lab=xpa}
C {lab_pin.sym} 540 1250 0 1 {name=l156 sig_type=std_logic lab=pa_i}
C {lab_pin.sym} 540 1220 0 1 {name=l157 sig_type=std_logic lab=VDD}
T {0.84/0.5: 50 fF in about 1 ns} 460 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1220 0 0 {name=M37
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
C {lab_pin.sym} 860 1190 0 1 {name=l158 sig_type=std_logic lab=pa_i}
C {lab_pin.sym} 820 1220 0 0 {name=l159 sig_type=std_logic lab=xpa}
C {lab_pin.sym} 860 1250 0 1 {name=l160 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 1220 0 1 {name=l161 sig_type=std_logic lab=GND}
T {0.42/0.5: as the pfet} 780 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 1220 0 0 {name=M38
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1180 1190 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 1220 0 0 {name=l163 sig_type=std_logic lab=na}
C {lab_pin.sym} 1180 1250 0 1 {name=l164 sig_type=std_logic lab=xsa}
C {lab_pin.sym} 1180 1220 0 1 {name=l165 sig_type=std_logic lab=VDD}
T {0.42/0.5: S2 falls as soon as the core does} 1100 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 1220 0 0 {name=M39
L=14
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
C {lab_pin.sym} 1500 1190 0 1 {name=l166 sig_type=std_logic lab=xsa}
C {lab_pin.sym} 1460 1220 0 0 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 1250 0 1 {name=l168 sig_type=std_logic lab=sga}
C {lab_pin.sym} 1500 1220 0 1 {name=l169 sig_type=std_logic lab=GND}
T {0.42/14: S2 rises 3 ns after PA} 1420 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1220 0 0 {name=M40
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
C {lab_pin.sym} 1820 1190 0 1 {name=l170 sig_type=std_logic lab=sga}
C {lab_pin.sym} 1780 1220 0 0 {name=l171 sig_type=std_logic lab=pa_i}
C {lab_pin.sym} 1820 1250 0 1 {name=l172 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1820 1220 0 1 {name=l173 sig_type=std_logic lab=GND}
T {0.42/0.5: S2 cannot rise before PA} 1740 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 1220 0 0 {name=M41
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
C {lab_pin.sym} 2140 1190 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 1220 0 0 {name=l175 sig_type=std_logic lab=xsa}
C {lab_pin.sym} 2140 1250 0 1 {name=l176 sig_type=std_logic lab=S2}
C {lab_pin.sym} 2140 1220 0 1 {name=l177 sig_type=std_logic lab=VDD}
T {0.84/0.5: 50 fF in about 1 ns} 2060 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2440 1220 0 0 {name=M42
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
C {lab_pin.sym} 2460 1190 0 1 {name=l178 sig_type=std_logic lab=S2}
C {lab_pin.sym} 2420 1220 0 0 {name=l179 sig_type=std_logic lab=xsa}
C {lab_pin.sym} 2460 1250 0 1 {name=l180 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2460 1220 0 1 {name=l181 sig_type=std_logic lab=GND}
T {0.42/0.5: as the pfet} 2380 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2760 1220 0 0 {name=M43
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2780 1190 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2740 1220 0 0 {name=l183 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2780 1250 0 1 {name=l184 sig_type=std_logic lab=svb}
C {lab_pin.sym} 2780 1220 0 1 {name=l185 sig_type=std_logic lab=VDD}
T {0.42/0.5: minimum} 2700 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3080 1220 0 0 {name=M44
L=12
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
C {lab_pin.sym} 3100 1190 0 1 {name=l186 sig_type=std_logic lab=svb}
C {lab_pin.sym} 3060 1220 0 0 {name=l187 sig_type=std_logic lab=GND}
C {lab_pin.sym} 3100 1250 0 1 {name=l188 sig_type=std_logic lab=xpb}
C {lab_pin.sym} 3100 1220 0 1 {name=l189 sig_type=std_logic lab=VDD}
T {0.42/12: holds PB high 3 ns after S1 falls} 3020 1265 0 0 0.2 0.2 {}
T {phase b} 40 1450 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1540 0 0 {name=M45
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
C {lab_pin.sym} 220 1510 0 1 {name=l190 sig_type=std_logic lab=xpb}
C {lab_pin.sym} 180 1540 0 0 {name=l191 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 1570 0 1 {name=l192 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 1540 0 1 {name=l193 sig_type=std_logic lab=GND}
T {0.42/0.5: PB rises promptly} 140 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1540 0 0 {name=M46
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
C {lab_pin.sym} 540 1510 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1540 0 0 {name=l195 sig_type=std_logic lab=xpb}
C {lab_pin.sym} 540 1570 0 1 {name=l196 sig_type=std_logic lab=pb_i}
C {lab_pin.sym} 540 1540 0 1 {name=l197 sig_type=std_logic lab=VDD}
T {0.84/0.5: 50 fF in about 1 ns} 460 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1540 0 0 {name=M47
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
C {lab_pin.sym} 860 1510 0 1 {name=l198 sig_type=std_logic lab=pb_i}
C {lab_pin.sym} 820 1540 0 0 {name=l199 sig_type=std_logic lab=xpb}
C {lab_pin.sym} 860 1570 0 1 {name=l200 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 1540 0 1 {name=l201 sig_type=std_logic lab=GND}
T {0.42/0.5: as the pfet} 780 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 1540 0 0 {name=M48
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1180 1510 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 1540 0 0 {name=l203 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1180 1570 0 1 {name=l204 sig_type=std_logic lab=xsb}
C {lab_pin.sym} 1180 1540 0 1 {name=l205 sig_type=std_logic lab=VDD}
T {0.42/0.5: S1 falls as soon as the core does} 1100 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 1540 0 0 {name=M49
L=14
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
C {lab_pin.sym} 1500 1510 0 1 {name=l206 sig_type=std_logic lab=xsb}
C {lab_pin.sym} 1460 1540 0 0 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 1570 0 1 {name=l208 sig_type=std_logic lab=sgb}
C {lab_pin.sym} 1500 1540 0 1 {name=l209 sig_type=std_logic lab=GND}
T {0.42/14: S1 rises 3 ns after PB} 1420 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1540 0 0 {name=M50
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
C {lab_pin.sym} 1820 1510 0 1 {name=l210 sig_type=std_logic lab=sgb}
C {lab_pin.sym} 1780 1540 0 0 {name=l211 sig_type=std_logic lab=pb_i}
C {lab_pin.sym} 1820 1570 0 1 {name=l212 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1820 1540 0 1 {name=l213 sig_type=std_logic lab=GND}
T {0.42/0.5: S1 cannot rise before PB} 1740 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 1540 0 0 {name=M51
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
C {lab_pin.sym} 2140 1510 0 1 {name=l214 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 1540 0 0 {name=l215 sig_type=std_logic lab=xsb}
C {lab_pin.sym} 2140 1570 0 1 {name=l216 sig_type=std_logic lab=S1}
C {lab_pin.sym} 2140 1540 0 1 {name=l217 sig_type=std_logic lab=VDD}
T {0.84/0.5: 50 fF in about 1 ns} 2060 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2440 1540 0 0 {name=M52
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
C {lab_pin.sym} 2460 1510 0 1 {name=l218 sig_type=std_logic lab=S1}
C {lab_pin.sym} 2420 1540 0 0 {name=l219 sig_type=std_logic lab=xsb}
C {lab_pin.sym} 2460 1570 0 1 {name=l220 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2460 1540 0 1 {name=l221 sig_type=std_logic lab=GND}
T {0.42/0.5: as the pfet} 2380 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2760 1540 0 0 {name=M53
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
C {lab_pin.sym} 2780 1510 0 1 {name=l222 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2740 1540 0 0 {name=l223 sig_type=std_logic lab=qa}
C {lab_pin.sym} 2780 1570 0 1 {name=l224 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 2780 1540 0 1 {name=l225 sig_type=std_logic lab=VDD}
T {0.84/0.5: RUN load about 40 fF} 2700 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3080 1540 0 0 {name=M54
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
C {lab_pin.sym} 3100 1510 0 1 {name=l226 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3060 1540 0 0 {name=l227 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3100 1570 0 1 {name=l228 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 3100 1540 0 1 {name=l229 sig_type=std_logic lab=VDD}
T {0.84/0.5: as M53} 3020 1585 0 0 0.2 0.2 {}
T {run} 40 1770 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1860 0 0 {name=M55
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 1830 0 1 {name=l230 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 180 1860 0 0 {name=l231 sig_type=std_logic lab=qa}
C {lab_pin.sym} 220 1890 0 1 {name=l232 sig_type=std_logic lab=kr}
C {lab_pin.sym} 220 1860 0 1 {name=l233 sig_type=std_logic lab=GND}
T {0.84/0.5: series pair} 140 1905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1860 0 0 {name=M56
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 540 1830 0 1 {name=l234 sig_type=std_logic lab=kr}
C {lab_pin.sym} 500 1860 0 0 {name=l235 sig_type=std_logic lab=qb}
C {lab_pin.sym} 540 1890 0 1 {name=l236 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 1860 0 1 {name=l237 sig_type=std_logic lab=GND}
T {0.84/0.5: series pair} 460 1905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 1860 0 0 {name=M57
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
C {lab_pin.sym} 860 1830 0 1 {name=l238 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1860 0 0 {name=l239 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 860 1890 0 1 {name=l240 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 860 1860 0 1 {name=l241 sig_type=std_logic lab=VDD}
T {0.84/0.5: RUNB load about 50 fF} 780 1905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 1860 0 0 {name=M58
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
C {lab_pin.sym} 1180 1830 0 1 {name=l242 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 1140 1860 0 0 {name=l243 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1180 1890 0 1 {name=l244 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 1860 0 1 {name=l245 sig_type=std_logic lab=GND}
T {0.42/0.5: as the pfet} 1100 1905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2000 0 0 {name=M59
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
C {lab_pin.sym} 220 2030 0 1 {name=lgo1 sig_type=std_logic lab=gob}
C {lab_pin.sym} 180 2000 0 0 {name=lgo2 sig_type=std_logic lab=GO}
C {lab_pin.sym} 220 1970 0 1 {name=lgo3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2000 0 1 {name=lgo4 sig_type=std_logic lab=VDD}
T {GO inverter} 140 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 2000 0 0 {name=M60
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
C {lab_pin.sym} 700 1970 0 1 {name=lgo5 sig_type=std_logic lab=gob}
C {lab_pin.sym} 660 2000 0 0 {name=lgo6 sig_type=std_logic lab=GO}
C {lab_pin.sym} 700 2030 0 1 {name=lgo7 sig_type=std_logic lab=GND}
C {lab_pin.sym} 700 2000 0 1 {name=lgo8 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 2000 0 0 {name=M61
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
C {lab_pin.sym} 1180 2030 0 1 {name=lgo9 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1140 2000 0 0 {name=lgo10 sig_type=std_logic lab=gob}
C {lab_pin.sym} 1180 1970 0 1 {name=lgo11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 2000 0 1 {name=lgo12 sig_type=std_logic lab=VDD}
T {no phase core runs until the pulldown releases the pump} 1100 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 2000 0 0 {name=M62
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
C {lab_pin.sym} 1660 2030 0 1 {name=lgo13 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1620 2000 0 0 {name=lgo14 sig_type=std_logic lab=gob}
C {lab_pin.sym} 1660 1970 0 1 {name=lgo15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 2000 0 1 {name=lgo16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 2000 0 0 {name=M63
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
C {lab_pin.sym} 2140 1970 0 1 {name=lgo17 sig_type=std_logic lab=na}
C {lab_pin.sym} 2100 2000 0 0 {name=lgo18 sig_type=std_logic lab=gob}
C {lab_pin.sym} 2140 2030 0 1 {name=lgo19 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2140 2000 0 1 {name=lgo20 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 2000 0 0 {name=M64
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
C {lab_pin.sym} 2620 1970 0 1 {name=lgo21 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2580 2000 0 0 {name=lgo22 sig_type=std_logic lab=gob}
C {lab_pin.sym} 2620 2030 0 1 {name=lgo23 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2620 2000 0 1 {name=lgo24 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2500 0 0 {name=M65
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
C {lab_pin.sym} 220 2530 0 1 {name=lgp1 sig_type=std_logic lab=PA}
C {lab_pin.sym} 180 2500 0 0 {name=lgp2 sig_type=std_logic lab=xpa}
C {lab_pin.sym} 220 2470 0 1 {name=lgp3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2500 0 1 {name=lgp4 sig_type=std_logic lab=VDD}
T {PA = NAND(xpa, GO): both bottom plates high until GO} 140 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 2500 0 0 {name=M66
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
C {lab_pin.sym} 700 2530 0 1 {name=lgp5 sig_type=std_logic lab=PA}
C {lab_pin.sym} 660 2500 0 0 {name=lgp6 sig_type=std_logic lab=GO}
C {lab_pin.sym} 700 2470 0 1 {name=lgp7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 2500 0 1 {name=lgp8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 2500 0 0 {name=M67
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1180 2470 0 1 {name=lgp9 sig_type=std_logic lab=PA}
C {lab_pin.sym} 1140 2500 0 0 {name=lgp10 sig_type=std_logic lab=xpa}
C {lab_pin.sym} 1180 2530 0 1 {name=lgp11 sig_type=std_logic lab=ka2}
C {lab_pin.sym} 1180 2500 0 1 {name=lgp12 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 2500 0 0 {name=M68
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1660 2470 0 1 {name=lgp13 sig_type=std_logic lab=ka2}
C {lab_pin.sym} 1620 2500 0 0 {name=lgp14 sig_type=std_logic lab=GO}
C {lab_pin.sym} 1660 2530 0 1 {name=lgp15 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1660 2500 0 1 {name=lgp16 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 2500 0 0 {name=M69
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
C {lab_pin.sym} 2140 2530 0 1 {name=lgp17 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2100 2500 0 0 {name=lgp18 sig_type=std_logic lab=xpb}
C {lab_pin.sym} 2140 2470 0 1 {name=lgp19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 2500 0 1 {name=lgp20 sig_type=std_logic lab=VDD}
T {PB likewise} 2060 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 2500 0 0 {name=M70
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
C {lab_pin.sym} 2620 2530 0 1 {name=lgp21 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2580 2500 0 0 {name=lgp22 sig_type=std_logic lab=GO}
C {lab_pin.sym} 2620 2470 0 1 {name=lgp23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 2500 0 1 {name=lgp24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 2720 0 0 {name=M71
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 2690 0 1 {name=lgp25 sig_type=std_logic lab=PB}
C {lab_pin.sym} 180 2720 0 0 {name=lgp26 sig_type=std_logic lab=xpb}
C {lab_pin.sym} 220 2750 0 1 {name=lgp27 sig_type=std_logic lab=kb2}
C {lab_pin.sym} 220 2720 0 1 {name=lgp28 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 2720 0 0 {name=M72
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 700 2690 0 1 {name=lgp29 sig_type=std_logic lab=kb2}
C {lab_pin.sym} 660 2720 0 0 {name=lgp30 sig_type=std_logic lab=GO}
C {lab_pin.sym} 700 2750 0 1 {name=lgp31 sig_type=std_logic lab=GND}
C {lab_pin.sym} 700 2720 0 1 {name=lgp32 sig_type=std_logic lab=GND}
