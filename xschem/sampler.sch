v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vinp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vinn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=c4p}
C {iopin.sym} -400 200 0 0 {name=p6 lab=c4n}
C {iopin.sym} -400 240 0 0 {name=p7 lab=trk}
C {iopin.sym} -400 280 0 0 {name=p8 lab=trk_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=mpp
W=30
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
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=vinp}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=c4p}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {pfet carries mid-rail, under 1 kohm at ss_cold} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=mpn
W=10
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
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=trk}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=c4p}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=mnp
W=30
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
C {lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 860 -30 0 0 {name=l11 sig_type=std_logic lab=c4n}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 0 0 0 {name=mnn
W=10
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
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=c4n}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {no wire loads on vinp and vinn: the extracted layout carries them} 0 200 0 0 0.2 0.2 {}
