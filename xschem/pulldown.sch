v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -1000 0 0 {name=p_vout lab=VOUT}
C {ipin.sym} -200 -960 0 0 {name=p_run lab=RUN}
C {ipin.sym} -200 -920 0 0 {name=p_runb lab=RUNB}
C {iopin.sym} -200 -880 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -200 -840 0 0 {name=p_gnd lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -1000 0 0 {name=M1
L=0.5
W=10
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
C {lab_pin.sym} 220 -1030 0 1 {name=l1 sig_type=std_logic lab=GND}
C {lab_pin.sym} 180 -1000 0 0 {name=l2 sig_type=std_logic lab=g}
C {lab_pin.sym} 220 -970 0 1 {name=l3 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 220 -1000 0 1 {name=l4 sig_type=std_logic lab=VOUT}
T {10/0.5 nf=2: 0.4 kohm at 2.5 V gate, ss_cold} 140 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 520 -1000 0 0 {name=D1
model=model__parasitic__diode_pw2dn
area=200
perim=60
spiceprefix=X
}
C {lab_pin.sym} 520 -1030 0 1 {name=l5 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 520 -970 0 1 {name=l6 sig_type=std_logic lab=GND}
T {M1 p-well on its deep n-well} 460 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -1000 0 0 {name=M2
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
C {lab_pin.sym} 860 -970 0 1 {name=l7 sig_type=std_logic lab=pu}
C {lab_pin.sym} 820 -1000 0 0 {name=l8 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 860 -1030 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -1000 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {1/1: charges the gate in about 50 ns} 780 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 -1000 0 0 {name=M3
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
C {lab_pin.sym} 1180 -970 0 1 {name=l11 sig_type=std_logic lab=g}
C {lab_pin.sym} 1140 -1000 0 0 {name=l12 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 -1030 0 1 {name=l13 sig_type=std_logic lab=pu}
C {lab_pin.sym} 1180 -1000 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {1/1: cascode, keeps VDD - VOUT off one oxide} 1100 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 -1000 0 0 {name=R1
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1480 -1030 0 1 {name=l15 sig_type=std_logic lab=g}
C {lab_pin.sym} 1480 -970 0 1 {name=l16 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1460 -1000 0 0 {name=l17 sig_type=std_logic lab=GND}
T {0.35/100: 1 Mohm in all, gate follows VOUT in 50 ns} 1420 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -1000 0 0 {name=R2
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -1030 0 1 {name=l18 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1800 -970 0 1 {name=l19 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1780 -1000 0 0 {name=l20 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 200 -800 0 0 {name=R3
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -830 0 1 {name=l21 sig_type=std_logic lab=r2}
C {lab_pin.sym} 200 -770 0 1 {name=l22 sig_type=std_logic lab=r3}
C {lab_pin.sym} 180 -800 0 0 {name=l23 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 520 -800 0 0 {name=R4
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 -830 0 1 {name=l24 sig_type=std_logic lab=r3}
C {lab_pin.sym} 520 -770 0 1 {name=l25 sig_type=std_logic lab=r4}
C {lab_pin.sym} 500 -800 0 0 {name=l26 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 840 -800 0 0 {name=R5
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 -830 0 1 {name=l27 sig_type=std_logic lab=r4}
C {lab_pin.sym} 840 -770 0 1 {name=l28 sig_type=std_logic lab=r5}
C {lab_pin.sym} 820 -800 0 0 {name=l29 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1160 -800 0 0 {name=R6
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1160 -830 0 1 {name=l30 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1160 -770 0 1 {name=l31 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1140 -800 0 0 {name=l32 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1480 -800 0 0 {name=R7
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1480 -830 0 1 {name=l33 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1480 -770 0 1 {name=l34 sig_type=std_logic lab=r7}
C {lab_pin.sym} 1460 -800 0 0 {name=l35 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1800 -800 0 0 {name=R8
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -830 0 1 {name=l36 sig_type=std_logic lab=r7}
C {lab_pin.sym} 1800 -770 0 1 {name=l37 sig_type=std_logic lab=r8}
C {lab_pin.sym} 1780 -800 0 0 {name=l38 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 200 -600 0 0 {name=R9
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -630 0 1 {name=l39 sig_type=std_logic lab=r8}
C {lab_pin.sym} 200 -570 0 1 {name=l40 sig_type=std_logic lab=r9}
C {lab_pin.sym} 180 -600 0 0 {name=l41 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 520 -600 0 0 {name=R10
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 -630 0 1 {name=l42 sig_type=std_logic lab=r9}
C {lab_pin.sym} 520 -570 0 1 {name=l43 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 500 -600 0 0 {name=l44 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 -600 0 0 {name=M4
L=2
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
C {lab_pin.sym} 860 -630 0 1 {name=l45 sig_type=std_logic lab=g}
C {lab_pin.sym} 820 -600 0 0 {name=l46 sig_type=std_logic lab=g}
C {lab_pin.sym} 860 -570 0 1 {name=l47 sig_type=std_logic lab=k1}
C {lab_pin.sym} 860 -600 0 1 {name=l48 sig_type=std_logic lab=VOUT}
T {1/2: one of 4 diodes, gate at most about VOUT + 4 V} 780 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 -600 0 0 {name=M5
L=2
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
C {lab_pin.sym} 1180 -630 0 1 {name=l49 sig_type=std_logic lab=k1}
C {lab_pin.sym} 1140 -600 0 0 {name=l50 sig_type=std_logic lab=k1}
C {lab_pin.sym} 1180 -570 0 1 {name=l51 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1180 -600 0 1 {name=l52 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 -600 0 0 {name=M6
L=2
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
C {lab_pin.sym} 1500 -630 0 1 {name=l53 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1460 -600 0 0 {name=l54 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1500 -570 0 1 {name=l55 sig_type=std_logic lab=k3}
C {lab_pin.sym} 1500 -600 0 1 {name=l56 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -600 0 0 {name=M7
L=2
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
C {lab_pin.sym} 1820 -630 0 1 {name=l57 sig_type=std_logic lab=k3}
C {lab_pin.sym} 1780 -600 0 0 {name=l58 sig_type=std_logic lab=k3}
C {lab_pin.sym} 1820 -570 0 1 {name=l59 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1820 -600 0 1 {name=l60 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/diode.sym} 200 -400 0 0 {name=D2
model=model__parasitic__diode_pw2dn
area=100
perim=40
spiceprefix=X
}
C {lab_pin.sym} 200 -430 0 1 {name=l61 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 200 -370 0 1 {name=l62 sig_type=std_logic lab=GND}
T {clamp p-well on its deep n-well} 140 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 520 -400 0 0 {name=D3
model=model__parasitic__diode_ps2dn
area=1000
perim=130
spiceprefix=X
}
C {lab_pin.sym} 520 -430 0 1 {name=l63 sig_type=std_logic lab=GND}
C {lab_pin.sym} 520 -370 0 1 {name=l64 sig_type=std_logic lab=GND}
T {deep n-well on the substrate} 460 -355 0 0 0.2 0.2 {}
