v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 200 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 240 0 0 {name=p7 lab=cmc}
C {iopin.sym} -400 280 0 0 {name=p8 lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=mb0
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {bias input diode, 2.5 uA/um like vbcm} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=mb1
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {5 uA into the load bias} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=mpb
W=12
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 860 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {load bias diode, low density for headroom at ss_cold} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=mcs
W=6
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 30 0 0 {name=l13 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {2.5 uA into the cascode bias stack} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=mcy
W=2.5
L=0.5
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
C {lab_pin.sym} 20 190 0 0 {name=l17 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -20 220 0 1 {name=l18 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 250 0 0 {name=l19 sig_type=std_logic lab=cy}
C {lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=vss}
T {cascode replica, same density as m1c} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 220 0 0 {name=mcx
W=1
L=1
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
C {lab_pin.sym} 440 190 0 0 {name=l21 sig_type=std_logic lab=cy}
C {lab_pin.sym} 400 220 0 1 {name=l22 sig_type=std_logic lab=cy}
C {lab_pin.sym} 440 250 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 220 0 0 {name=l24 sig_type=std_logic lab=vss}
T {sets the input pair drains about 0.3 V above the tail} 480 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=m5
W=11
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 190 0 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 220 0 1 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 250 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 220 0 0 {name=l28 sig_type=std_logic lab=vss}
T {28 uA tail, slew 18 V/us into Cc} 900 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 220 0 0 {name=m1
W=20
L=1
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
C {lab_pin.sym} 1280 190 0 0 {name=l29 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1240 220 0 1 {name=l30 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1280 250 0 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 220 0 0 {name=l32 sig_type=std_logic lab=vss}
T {LVT pair in weak inversion: tail headroom at ss_cold} 1320 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=m2
W=20
L=1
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
C {lab_pin.sym} 20 410 0 0 {name=l33 sig_type=std_logic lab=c2}
C {lab_pin.sym} -20 440 0 1 {name=l34 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 470 0 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 440 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 440 0 0 {name=m1c
W=20
L=0.5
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
C {lab_pin.sym} 440 410 0 0 {name=l37 sig_type=std_logic lab=x1}
C {lab_pin.sym} 400 440 0 1 {name=l38 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 440 470 0 0 {name=l39 sig_type=std_logic lab=c1}
C {lab_pin.sym} 440 440 0 0 {name=l40 sig_type=std_logic lab=vss}
T {cascode for first-stage gain, Cc returns through it} 480 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 440 0 0 {name=m2c
W=20
L=0.5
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
C {lab_pin.sym} 860 410 0 0 {name=l41 sig_type=std_logic lab=x2}
C {lab_pin.sym} 820 440 0 1 {name=l42 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 860 470 0 0 {name=l43 sig_type=std_logic lab=c2}
C {lab_pin.sym} 860 440 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 440 0 0 {name=m3f
W=15
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 470 0 0 {name=l45 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1240 440 0 1 {name=l46 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1280 410 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 440 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {fixed part of the load, long for output resistance} 1320 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=m4f
W=15
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 690 0 0 {name=l49 sig_type=std_logic lab=x2}
C {lab_pin.sym} -20 660 0 1 {name=l50 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 630 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 660 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 660 0 0 {name=mc
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 630 0 0 {name=l53 sig_type=std_logic lab=pd}
C {lab_pin.sym} 400 660 0 1 {name=l54 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 440 690 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 660 0 0 {name=l56 sig_type=std_logic lab=vss}
T {common-mode control, 10 uA at 2.5 uA/um} 480 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 660 0 0 {name=mpd
W=24
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 690 0 0 {name=l57 sig_type=std_logic lab=pd}
C {lab_pin.sym} 820 660 0 1 {name=l58 sig_type=std_logic lab=pd}
C {lab_pin.sym} 860 630 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 660 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 660 0 0 {name=m3c
W=18
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 690 0 0 {name=l61 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1240 660 0 1 {name=l62 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1280 630 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 660 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {controlled part of the load, 7.5 uA} 1320 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=m4c
W=18
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 910 0 0 {name=l65 sig_type=std_logic lab=x2}
C {lab_pin.sym} -20 880 0 1 {name=l66 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 850 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 880 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 880 0 0 {name=cca model=cap_mim_m3_1 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 850 0 0 {name=l69 sig_type=std_logic lab=c1}
C {lab_pin.sym} 420 910 0 0 {name=l70 sig_type=std_logic lab=outp}
T {Cc = 1.5 pF to the cascode source (indirect compensation)} 480 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 880 0 0 {name=ccb model=cap_mim_m3_1 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 850 0 0 {name=l71 sig_type=std_logic lab=c2}
C {lab_pin.sym} 840 910 0 0 {name=l72 sig_type=std_logic lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 880 0 0 {name=m6a
W=48
L=1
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
C {lab_pin.sym} 1280 910 0 0 {name=l73 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1240 880 0 1 {name=l74 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1280 850 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 880 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {LVT keeps x1 high enough for the cascode at ss_cold} 1320 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=m6b
W=48
L=1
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
C {lab_pin.sym} 20 1130 0 0 {name=l77 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 1100 0 1 {name=l78 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 1070 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1100 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 1100 0 0 {name=m7a
W=22
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 1070 0 0 {name=l81 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 1100 0 1 {name=l82 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 1130 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1100 0 0 {name=l84 sig_type=std_logic lab=vss}
T {62 uA output sink} 480 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=m7b
W=22
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 1070 0 0 {name=l85 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 1100 0 1 {name=l86 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 1130 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1100 0 0 {name=l88 sig_type=std_logic lab=vss}
C {capa.sym} 1260 1100 0 0 {name=cwx1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1260 1070 0 0 {name=l89 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1260 1130 0 0 {name=l90 sig_type=std_logic lab=vss}
C {capa.sym} 0 1320 0 0 {name=cwx2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1290 0 0 {name=l91 sig_type=std_logic lab=x2}
C {lab_pin.sym} 0 1350 0 0 {name=l92 sig_type=std_logic lab=vss}
C {capa.sym} 420 1320 0 0 {name=cwc1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 420 1290 0 0 {name=l93 sig_type=std_logic lab=c1}
C {lab_pin.sym} 420 1350 0 0 {name=l94 sig_type=std_logic lab=vss}
C {capa.sym} 840 1320 0 0 {name=cwc2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 840 1290 0 0 {name=l95 sig_type=std_logic lab=c2}
C {lab_pin.sym} 840 1350 0 0 {name=l96 sig_type=std_logic lab=vss}
C {capa.sym} 1260 1320 0 0 {name=cwop m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1260 1290 0 0 {name=l97 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1260 1350 0 0 {name=l98 sig_type=std_logic lab=vss}
C {capa.sym} 0 1540 0 0 {name=cwon m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1510 0 0 {name=l99 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 1570 0 0 {name=l100 sig_type=std_logic lab=vss}
C {capa.sym} 420 1540 0 0 {name=cwcmc m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 420 1510 0 0 {name=l101 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 420 1570 0 0 {name=l102 sig_type=std_logic lab=vss}
