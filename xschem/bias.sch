v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=slow}
C {iopin.sym} -400 120 0 0 {name=p4 lab=ib_amp1}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ib_amp2}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ib_hi}
C {iopin.sym} -400 240 0 0 {name=p7 lab=ib_lo}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vbcm}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MI1
W=0.42
L=0.15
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=slowb}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=slow}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {slow complement for the resistor switch} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MI2
W=0.84
L=0.15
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
C {lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=slowb}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=slow}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=MPA1
W=24
L=3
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
C {lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=a1}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {mirror unit, 2.5 uA. LVT because a standard pfet needs 1.19 V at ss_cold and leaves no room for the cascode} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=MPA2
W=24
L=3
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
C {lab_pin.sym} 1280 30 0 0 {name=l13 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=MCA
W=32
L=2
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
C {lab_pin.sym} 20 250 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 220 0 1 {name=l18 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 190 0 0 {name=l19 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {cascodes hold every mirror unit at the same drain voltage} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=MN1
W=1
L=4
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
C {lab_pin.sym} 440 190 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 400 220 0 1 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 250 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 220 0 0 {name=l24 sig_type=std_logic lab=vss}
T {strong inversion, so 2R gives close to a quarter of the current} 480 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 220 0 0 {name=MPB1
W=24
L=3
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
C {lab_pin.sym} 860 250 0 0 {name=l25 sig_type=std_logic lab=a2}
C {lab_pin.sym} 820 220 0 1 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 190 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 220 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 220 0 0 {name=MPB2
W=24
L=3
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
C {lab_pin.sym} 1280 250 0 0 {name=l29 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1240 220 0 1 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 190 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 220 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 440 0 0 {name=MCB
W=32
L=2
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
C {lab_pin.sym} 20 470 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 440 0 1 {name=l34 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 410 0 0 {name=l35 sig_type=std_logic lab=a2}
C {lab_pin.sym} 20 440 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 440 0 0 {name=MNC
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
C {lab_pin.sym} 440 410 0 0 {name=l37 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 400 440 0 1 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 470 0 0 {name=l39 sig_type=std_logic lab=d2}
C {lab_pin.sym} 440 440 0 0 {name=l40 sig_type=std_logic lab=vss}
T {LVT cascode at vbn keeps MN2 saturated down to 1.62 V} 480 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 440 0 0 {name=MN21
W=1
L=4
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
C {lab_pin.sym} 860 410 0 0 {name=l41 sig_type=std_logic lab=d2}
C {lab_pin.sym} 820 440 0 1 {name=l42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 470 0 0 {name=l43 sig_type=std_logic lab=s2}
C {lab_pin.sym} 860 440 0 0 {name=l44 sig_type=std_logic lab=vss}
T {K = 4} 900 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 440 0 0 {name=MN22
W=1
L=4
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
C {lab_pin.sym} 1280 410 0 0 {name=l45 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1240 440 0 1 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 470 0 0 {name=l47 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1280 440 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MN23
W=1
L=4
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
C {lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=d2}
C {lab_pin.sym} -20 660 0 1 {name=l50 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 690 0 0 {name=l51 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 660 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 660 0 0 {name=MN24
W=1
L=4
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
C {lab_pin.sym} 440 630 0 0 {name=l53 sig_type=std_logic lab=d2}
C {lab_pin.sym} 400 660 0 1 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 690 0 0 {name=l55 sig_type=std_logic lab=s2}
C {lab_pin.sym} 440 660 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 660 0 0 {name=R1 W=1 L=54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 630 0 0 {name=l57 sig_type=std_logic lab=s2}
C {lab_pin.sym} 840 690 0 0 {name=l58 sig_type=std_logic lab=r1}
C {lab_pin.sym} 820 660 0 1 {name=l59 sig_type=std_logic lab=vss}
T {R = 35.9 kohm sets 5 uA a branch} 900 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 660 0 0 {name=R2 W=1 L=54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 630 0 0 {name=l60 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1260 690 0 0 {name=l61 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1240 660 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 880 0 0 {name=R3 W=1 L=54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 850 0 0 {name=l63 sig_type=std_logic lab=s3}
C {lab_pin.sym} 0 910 0 0 {name=l64 sig_type=std_logic lab=r3}
C {lab_pin.sym} -20 880 0 1 {name=l65 sig_type=std_logic lab=vss}
T {second R, shorted at 100 kS/s} 60 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 880 0 0 {name=R4 W=1 L=54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 850 0 0 {name=l66 sig_type=std_logic lab=r3}
C {lab_pin.sym} 420 910 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 880 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 880 0 0 {name=MSW
W=20
L=0.15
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
C {lab_pin.sym} 860 850 0 0 {name=l69 sig_type=std_logic lab=s3}
C {lab_pin.sym} 820 880 0 1 {name=l70 sig_type=std_logic lab=slowb}
C {lab_pin.sym} 860 910 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 880 0 0 {name=l72 sig_type=std_logic lab=vss}
T {45 ohm, 0.1% of R, so its change with the supply is negligible} 900 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 880 0 0 {name=MP4
W=1
L=2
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
C {lab_pin.sym} 1280 910 0 0 {name=l73 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1240 880 0 1 {name=l74 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1280 850 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 880 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {vcp 0.3 V below vbp leaves each mirror unit 0.26 V at tt} 1320 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MN4
W=0.5
L=4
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
C {lab_pin.sym} 20 1070 0 0 {name=l77 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -20 1100 0 1 {name=l78 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1130 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 1100 0 0 {name=MSU
W=0.42
L=4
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
C {lab_pin.sym} 440 1130 0 0 {name=l81 sig_type=std_logic lab=st}
C {lab_pin.sym} 400 1100 0 1 {name=l82 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 1070 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1100 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {pulls st up only while vbn is low} 480 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=MSD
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 1070 0 0 {name=l85 sig_type=std_logic lab=st}
C {lab_pin.sym} 820 1100 0 1 {name=l86 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 1130 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1100 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1100 0 0 {name=MS1
W=0.42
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
C {lab_pin.sym} 1280 1070 0 0 {name=l89 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1240 1100 0 1 {name=l90 sig_type=std_logic lab=st}
C {lab_pin.sym} 1280 1130 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1100 0 0 {name=l92 sig_type=std_logic lab=vss}
T {off once the core runs} 1320 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MS2
W=0.42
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
C {lab_pin.sym} 20 1290 0 0 {name=l93 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -20 1320 0 1 {name=l94 sig_type=std_logic lab=st}
C {lab_pin.sym} 20 1350 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1320 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1320 0 0 {name=MPC1
W=24
L=3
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
C {lab_pin.sym} 440 1350 0 0 {name=l97 sig_type=std_logic lab=oc}
C {lab_pin.sym} 400 1320 0 1 {name=l98 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 1290 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1320 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1320 0 0 {name=MPC2
W=24
L=3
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
C {lab_pin.sym} 860 1350 0 0 {name=l101 sig_type=std_logic lab=oc}
C {lab_pin.sym} 820 1320 0 1 {name=l102 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 1290 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1320 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1320 0 0 {name=MCC
W=32
L=2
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
C {lab_pin.sym} 1280 1350 0 0 {name=l105 sig_type=std_logic lab=ib_amp1}
C {lab_pin.sym} 1240 1320 0 1 {name=l106 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1280 1290 0 0 {name=l107 sig_type=std_logic lab=oc}
C {lab_pin.sym} 1280 1320 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1540 0 0 {name=MPD1
W=24
L=3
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
C {lab_pin.sym} 20 1570 0 0 {name=l109 sig_type=std_logic lab=od}
C {lab_pin.sym} -20 1540 0 1 {name=l110 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1510 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1540 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1540 0 0 {name=MPD2
W=24
L=3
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
C {lab_pin.sym} 440 1570 0 0 {name=l113 sig_type=std_logic lab=od}
C {lab_pin.sym} 400 1540 0 1 {name=l114 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 1510 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1540 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1540 0 0 {name=MCD
W=32
L=2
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
C {lab_pin.sym} 860 1570 0 0 {name=l117 sig_type=std_logic lab=ib_amp2}
C {lab_pin.sym} 820 1540 0 1 {name=l118 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 860 1510 0 0 {name=l119 sig_type=std_logic lab=od}
C {lab_pin.sym} 860 1540 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1540 0 0 {name=MPE1
W=24
L=3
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
C {lab_pin.sym} 1280 1570 0 0 {name=l121 sig_type=std_logic lab=oe}
C {lab_pin.sym} 1240 1540 0 1 {name=l122 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 1510 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1540 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1760 0 0 {name=MCE
W=16
L=2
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
C {lab_pin.sym} 20 1790 0 0 {name=l125 sig_type=std_logic lab=ib_hi}
C {lab_pin.sym} -20 1760 0 1 {name=l126 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 1730 0 0 {name=l127 sig_type=std_logic lab=oe}
C {lab_pin.sym} 20 1760 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1760 0 0 {name=MPF1
W=24
L=3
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
C {lab_pin.sym} 440 1790 0 0 {name=l129 sig_type=std_logic lab=of}
C {lab_pin.sym} 400 1760 0 1 {name=l130 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 1730 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1760 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1760 0 0 {name=MCF
W=16
L=2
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
C {lab_pin.sym} 860 1790 0 0 {name=l133 sig_type=std_logic lab=ib_lo}
C {lab_pin.sym} 820 1760 0 1 {name=l134 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 860 1730 0 0 {name=l135 sig_type=std_logic lab=of}
C {lab_pin.sym} 860 1760 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1760 0 0 {name=MPG1
W=24
L=3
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
C {lab_pin.sym} 1280 1790 0 0 {name=l137 sig_type=std_logic lab=og}
C {lab_pin.sym} 1240 1760 0 1 {name=l138 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 1730 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1760 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1980 0 0 {name=MPG2
W=24
L=3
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
C {lab_pin.sym} 20 2010 0 0 {name=l141 sig_type=std_logic lab=og}
C {lab_pin.sym} -20 1980 0 1 {name=l142 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1950 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1980 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1980 0 0 {name=MCG
W=32
L=2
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
C {lab_pin.sym} 440 2010 0 0 {name=l145 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 400 1980 0 1 {name=l146 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 440 1950 0 0 {name=l147 sig_type=std_logic lab=og}
C {lab_pin.sym} 440 1980 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 1980 0 0 {name=MBCM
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
C {lab_pin.sym} 860 1950 0 0 {name=l149 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 820 1980 0 1 {name=l150 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 860 2010 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1980 0 0 {name=l152 sig_type=std_logic lab=vss}
T {vbcm replica, 2.5 uA/um} 900 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1980 0 0 {name=CBCM model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1950 0 0 {name=l153 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1260 2010 0 0 {name=l154 sig_type=std_logic lab=vss}
T {holds vbcm against the CMFB refresh caps} 1320 2020 0 0 0.2 0.2 {}
C {capa.sym} 0 2200 0 0 {name=CW1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2170 0 0 {name=l155 sig_type=std_logic lab=ib_amp1}
C {lab_pin.sym} 0 2230 0 0 {name=l156 sig_type=std_logic lab=vss}
T {routes to the users} 60 2240 0 0 0.2 0.2 {}
C {capa.sym} 420 2200 0 0 {name=CW2 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 420 2170 0 0 {name=l157 sig_type=std_logic lab=ib_amp2}
C {lab_pin.sym} 420 2230 0 0 {name=l158 sig_type=std_logic lab=vss}
C {capa.sym} 840 2200 0 0 {name=CW3 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 840 2170 0 0 {name=l159 sig_type=std_logic lab=ib_hi}
C {lab_pin.sym} 840 2230 0 0 {name=l160 sig_type=std_logic lab=vss}
C {capa.sym} 1260 2200 0 0 {name=CW4 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1260 2170 0 0 {name=l161 sig_type=std_logic lab=ib_lo}
C {lab_pin.sym} 1260 2230 0 0 {name=l162 sig_type=std_logic lab=vss}
C {capa.sym} 0 2420 0 0 {name=CW5 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2390 0 0 {name=l163 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 0 2450 0 0 {name=l164 sig_type=std_logic lab=vss}
C {capa.sym} 420 2420 0 0 {name=CW6 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 420 2390 0 0 {name=l165 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 2450 0 0 {name=l166 sig_type=std_logic lab=vss}
C {capa.sym} 840 2420 0 0 {name=CW7 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 840 2390 0 0 {name=l167 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 840 2450 0 0 {name=l168 sig_type=std_logic lab=vss}
