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
T {load bias diode} 900 40 0 0 0.2 0.2 {}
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
T {2.5 uA into the cascode bias} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=mcy
W=0.5
L=5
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
C {lab_pin.sym} 20 250 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=vss}
T {cascode bias rides on the tail. It keeps about 0.2 V on the input pair from ss_cold to ff_hot, because it follows the input common mode} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=mt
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 190 0 0 {name=l21 sig_type=std_logic lab=tc}
C {lab_pin.sym} 400 220 0 1 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 250 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 220 0 0 {name=l24 sig_type=std_logic lab=vss}
T {31 uA tail} 480 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 220 0 0 {name=mtc
W=45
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
C {lab_pin.sym} 860 190 0 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 220 0 1 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 250 0 0 {name=l27 sig_type=std_logic lab=tc}
C {lab_pin.sym} 860 220 0 0 {name=l28 sig_type=std_logic lab=vss}
T {tail cascode. Its gate on ibias leaves the LVT threshold step across mt, and the high tail resistance keeps the reset common-mode loop through the inputs below 1} 900 260 0 0 0.2 0.2 {}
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
T {input pair, weak inversion} 1320 260 0 0 0.2 0.2 {}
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
T {cascode, Cc returns through it} 480 480 0 0 0.2 0.2 {}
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
W=5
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
T {fixed part of the load, 2 uA} 1320 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=m4f
W=5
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
C {sky130_fd_pr/pfet_01v8.sym} 420 660 0 0 {name=m3c
W=29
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
C {lab_pin.sym} 440 690 0 0 {name=l53 sig_type=std_logic lab=x1}
C {lab_pin.sym} 400 660 0 1 {name=l54 sig_type=std_logic lab=pd}
C {lab_pin.sym} 440 630 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 660 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {regulated part of the load} 480 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 660 0 0 {name=m4c
W=29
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
C {lab_pin.sym} 860 690 0 0 {name=l57 sig_type=std_logic lab=x2}
C {lab_pin.sym} 820 660 0 1 {name=l58 sig_type=std_logic lab=pd}
C {lab_pin.sym} 860 630 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 660 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 660 0 0 {name=msa
W=2.2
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
C {lab_pin.sym} 1280 690 0 0 {name=l61 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1240 660 0 1 {name=l62 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1280 630 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 660 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {first-stage common mode sense, replica of m6 at 1/29} 1320 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 880 0 0 {name=msb
W=2.2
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
C {lab_pin.sym} 20 910 0 0 {name=l65 sig_type=std_logic lab=sn}
C {lab_pin.sym} -20 880 0 1 {name=l66 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 850 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 880 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 880 0 0 {name=mnd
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
C {lab_pin.sym} 440 850 0 0 {name=l69 sig_type=std_logic lab=sn}
C {lab_pin.sym} 400 880 0 1 {name=l70 sig_type=std_logic lab=sn}
C {lab_pin.sym} 440 910 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 880 0 0 {name=l72 sig_type=std_logic lab=vss}
T {sense current diode} 480 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 880 0 0 {name=mnm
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
C {lab_pin.sym} 860 850 0 0 {name=l73 sig_type=std_logic lab=pd}
C {lab_pin.sym} 820 880 0 1 {name=l74 sig_type=std_logic lab=sn}
C {lab_pin.sym} 860 910 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 880 0 0 {name=l76 sig_type=std_logic lab=vss}
T {mirror into the load diode} 900 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 880 0 0 {name=mpd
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
C {lab_pin.sym} 1280 910 0 0 {name=l77 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1240 880 0 1 {name=l78 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1280 850 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 880 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {load diode, same density as m3c} 1320 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=cca model=cap_mim_m3_1 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l81 sig_type=std_logic lab=c1}
C {lab_pin.sym} 0 1130 0 0 {name=l82 sig_type=std_logic lab=outp}
T {Cc = 1.5 pF to the cascode source} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1100 0 0 {name=ccb model=cap_mim_m3_1 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l83 sig_type=std_logic lab=c2}
C {lab_pin.sym} 420 1130 0 0 {name=l84 sig_type=std_logic lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1100 0 0 {name=m6a
W=64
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
C {lab_pin.sym} 860 1130 0 0 {name=l85 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 1100 0 1 {name=l86 sig_type=std_logic lab=x1}
C {lab_pin.sym} 860 1070 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1100 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {output stage, about 60 uA} 900 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1100 0 0 {name=m6b
W=64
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
C {lab_pin.sym} 1280 1130 0 0 {name=l89 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1240 1100 0 1 {name=l90 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1280 1070 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1100 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=m7a
W=16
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
C {lab_pin.sym} 20 1290 0 0 {name=l93 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 1320 0 1 {name=l94 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1350 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1320 0 0 {name=l96 sig_type=std_logic lab=vss}
T {fixed output sink, 40 uA} 60 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1320 0 0 {name=m7b
W=16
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
C {lab_pin.sym} 440 1290 0 0 {name=l97 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 1320 0 1 {name=l98 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 1350 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1320 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1320 0 0 {name=m8a
W=8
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
C {lab_pin.sym} 860 1290 0 0 {name=l101 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 1320 0 1 {name=l102 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 860 1350 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1320 0 0 {name=l104 sig_type=std_logic lab=vss}
T {common-mode control, 2.5 uA/um like vbcm} 900 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1320 0 0 {name=m8b
W=8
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
C {lab_pin.sym} 1280 1290 0 0 {name=l105 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1240 1320 0 1 {name=l106 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1280 1350 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1320 0 0 {name=l108 sig_type=std_logic lab=vss}
C {capa.sym} 0 1540 0 0 {name=cwx1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1510 0 0 {name=l109 sig_type=std_logic lab=x1}
C {lab_pin.sym} 0 1570 0 0 {name=l110 sig_type=std_logic lab=vss}
C {capa.sym} 420 1540 0 0 {name=cwx2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 420 1510 0 0 {name=l111 sig_type=std_logic lab=x2}
C {lab_pin.sym} 420 1570 0 0 {name=l112 sig_type=std_logic lab=vss}
C {capa.sym} 840 1540 0 0 {name=cwc1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 840 1510 0 0 {name=l113 sig_type=std_logic lab=c1}
C {lab_pin.sym} 840 1570 0 0 {name=l114 sig_type=std_logic lab=vss}
C {capa.sym} 1260 1540 0 0 {name=cwc2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1260 1510 0 0 {name=l115 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1260 1570 0 0 {name=l116 sig_type=std_logic lab=vss}
C {capa.sym} 0 1760 0 0 {name=cwop m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1730 0 0 {name=l117 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 1790 0 0 {name=l118 sig_type=std_logic lab=vss}
C {capa.sym} 420 1760 0 0 {name=cwon m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 420 1730 0 0 {name=l119 sig_type=std_logic lab=outn}
C {lab_pin.sym} 420 1790 0 0 {name=l120 sig_type=std_logic lab=vss}
C {capa.sym} 840 1760 0 0 {name=cwcmc m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 840 1730 0 0 {name=l121 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 840 1790 0 0 {name=l122 sig_type=std_logic lab=vss}
