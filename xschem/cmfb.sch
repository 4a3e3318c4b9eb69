v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=cmc}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vcm}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vbcm}
C {iopin.sym} -400 280 0 0 {name=p8 lab=phi_a}
C {iopin.sym} -400 320 0 0 {name=p9 lab=phi_a_b}
C {iopin.sym} -400 360 0 0 {name=p10 lab=phi_b}
C {iopin.sym} -400 400 0 0 {name=p11 lab=phi_b_b}
C {iopin.sym} -400 440 0 0 {name=p12 lab=init}
C {iopin.sym} -400 480 0 0 {name=p13 lab=init_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=csp model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=outp}
T {sense caps, 0.1 pF, bottom plate on the output} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=csn model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l3 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 420 30 0 0 {name=l4 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=crp model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l5 sig_type=std_logic lab=rtp}
C {lab_pin.sym} 840 30 0 0 {name=l6 sig_type=std_logic lab=rbp}
T {refresh caps, 0.1 pF} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 0 0 0 {name=crn model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l7 sig_type=std_logic lab=rtn}
C {lab_pin.sym} 1260 30 0 0 {name=l8 sig_type=std_logic lab=rbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=ma1n
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 190 0 0 {name=l9 sig_type=std_logic lab=rtp}
C {lab_pin.sym} -20 220 0 1 {name=l10 sig_type=std_logic lab=phi_a}
C {lab_pin.sym} 20 250 0 0 {name=l11 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 20 220 0 0 {name=l12 sig_type=std_logic lab=vss}
T {refresh: top plates to vbcm} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 220 0 0 {name=ma1p
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 440 250 0 0 {name=l13 sig_type=std_logic lab=rtp}
C {lab_pin.sym} 400 220 0 1 {name=l14 sig_type=std_logic lab=phi_a_b}
C {lab_pin.sym} 440 190 0 0 {name=l15 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 440 220 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 220 0 0 {name=ma2n
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 860 190 0 0 {name=l17 sig_type=std_logic lab=rbp}
C {lab_pin.sym} 820 220 0 1 {name=l18 sig_type=std_logic lab=phi_a}
C {lab_pin.sym} 860 250 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 860 220 0 0 {name=l20 sig_type=std_logic lab=vss}
T {bottom plates to vcm} 900 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 220 0 0 {name=ma2p
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1280 250 0 0 {name=l21 sig_type=std_logic lab=rbp}
C {lab_pin.sym} 1240 220 0 1 {name=l22 sig_type=std_logic lab=phi_a_b}
C {lab_pin.sym} 1280 190 0 0 {name=l23 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1280 220 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=ma3n
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 410 0 0 {name=l25 sig_type=std_logic lab=rtn}
C {lab_pin.sym} -20 440 0 1 {name=l26 sig_type=std_logic lab=phi_a}
C {lab_pin.sym} 20 470 0 0 {name=l27 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 20 440 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 440 0 0 {name=ma3p
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 440 470 0 0 {name=l29 sig_type=std_logic lab=rtn}
C {lab_pin.sym} 400 440 0 1 {name=l30 sig_type=std_logic lab=phi_a_b}
C {lab_pin.sym} 440 410 0 0 {name=l31 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 440 440 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 440 0 0 {name=ma4n
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 860 410 0 0 {name=l33 sig_type=std_logic lab=rbn}
C {lab_pin.sym} 820 440 0 1 {name=l34 sig_type=std_logic lab=phi_a}
C {lab_pin.sym} 860 470 0 0 {name=l35 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 860 440 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 440 0 0 {name=ma4p
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1280 470 0 0 {name=l37 sig_type=std_logic lab=rbn}
C {lab_pin.sym} 1240 440 0 1 {name=l38 sig_type=std_logic lab=phi_a_b}
C {lab_pin.sym} 1280 410 0 0 {name=l39 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1280 440 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 660 0 0 {name=mb1n
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 0 {name=l41 sig_type=std_logic lab=rtp}
C {lab_pin.sym} -20 660 0 1 {name=l42 sig_type=std_logic lab=phi_b}
C {lab_pin.sym} 20 690 0 0 {name=l43 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 20 660 0 0 {name=l44 sig_type=std_logic lab=vss}
T {across the sense caps} 60 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 660 0 0 {name=mb1p
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 440 690 0 0 {name=l45 sig_type=std_logic lab=rtp}
C {lab_pin.sym} 400 660 0 1 {name=l46 sig_type=std_logic lab=phi_b_b}
C {lab_pin.sym} 440 630 0 0 {name=l47 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 440 660 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 660 0 0 {name=mb2n
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 860 630 0 0 {name=l49 sig_type=std_logic lab=rbp}
C {lab_pin.sym} 820 660 0 1 {name=l50 sig_type=std_logic lab=phi_b}
C {lab_pin.sym} 860 690 0 0 {name=l51 sig_type=std_logic lab=outp}
C {lab_pin.sym} 860 660 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 660 0 0 {name=mb2p
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1280 690 0 0 {name=l53 sig_type=std_logic lab=rbp}
C {lab_pin.sym} 1240 660 0 1 {name=l54 sig_type=std_logic lab=phi_b_b}
C {lab_pin.sym} 1280 630 0 0 {name=l55 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 660 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 880 0 0 {name=mb3n
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 850 0 0 {name=l57 sig_type=std_logic lab=rtn}
C {lab_pin.sym} -20 880 0 1 {name=l58 sig_type=std_logic lab=phi_b}
C {lab_pin.sym} 20 910 0 0 {name=l59 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 20 880 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 880 0 0 {name=mb3p
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 440 910 0 0 {name=l61 sig_type=std_logic lab=rtn}
C {lab_pin.sym} 400 880 0 1 {name=l62 sig_type=std_logic lab=phi_b_b}
C {lab_pin.sym} 440 850 0 0 {name=l63 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 440 880 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 880 0 0 {name=mb4n
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 860 850 0 0 {name=l65 sig_type=std_logic lab=rbn}
C {lab_pin.sym} 820 880 0 1 {name=l66 sig_type=std_logic lab=phi_b}
C {lab_pin.sym} 860 910 0 0 {name=l67 sig_type=std_logic lab=outn}
C {lab_pin.sym} 860 880 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 880 0 0 {name=mb4p
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1280 910 0 0 {name=l69 sig_type=std_logic lab=rbn}
C {lab_pin.sym} 1240 880 0 1 {name=l70 sig_type=std_logic lab=phi_b_b}
C {lab_pin.sym} 1280 850 0 0 {name=l71 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1280 880 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {capa.sym} 0 1100 0 0 {name=cwcmc m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1070 0 0 {name=l73 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 0 1130 0 0 {name=l74 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=mip
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 1430 0 0 {name=li1 sig_type=std_logic lab=cmc}
C {lab_pin.sym} -20 1400 0 1 {name=li2 sig_type=std_logic lab=init_b}
C {lab_pin.sym} 20 1370 0 0 {name=li3 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 20 1400 0 0 {name=li4 sig_type=std_logic lab=vdd}
T {cmc to vbcm in reset, so the sense caps start charged to vbcm - vcm} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1400 0 0 {name=min
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 440 1370 0 0 {name=li5 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 400 1400 0 1 {name=li6 sig_type=std_logic lab=init}
C {lab_pin.sym} 440 1430 0 0 {name=li7 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 440 1400 0 0 {name=li8 sig_type=std_logic lab=vss}
