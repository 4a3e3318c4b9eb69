v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vcm}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vip}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vin}
C {iopin.sym} -400 200 0 0 {name=p6 lab=sp}
C {iopin.sym} -400 240 0 0 {name=p7 lab=sn}
C {iopin.sym} -400 280 0 0 {name=p8 lab=op}
C {iopin.sym} -400 320 0 0 {name=p9 lab=on}
C {iopin.sym} -400 360 0 0 {name=p10 lab=c4p}
C {iopin.sym} -400 400 0 0 {name=p11 lab=c4n}
C {iopin.sym} -400 440 0 0 {name=p12 lab=rst}
C {iopin.sym} -400 480 0 0 {name=p13 lab=rst_b}
C {iopin.sym} -400 520 0 0 {name=p14 lab=smp}
C {iopin.sym} -400 560 0 0 {name=p15 lab=smp_b}
C {iopin.sym} -400 600 0 0 {name=p16 lab=fb4}
C {iopin.sym} -400 640 0 0 {name=p17 lab=fb4_b}
C {iopin.sym} -400 680 0 0 {name=p18 lab=c3l}
C {iopin.sym} -400 720 0 0 {name=p19 lab=c3l_b}
C {iopin.sym} -400 760 0 0 {name=p20 lab=c3s}
C {iopin.sym} -400 800 0 0 {name=p21 lab=c3s_b}
C {iopin.sym} -400 840 0 0 {name=p22 lab=init}
C {iopin.sym} -400 880 0 0 {name=p23 lab=init_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=cc41p model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=sp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=c4p}
T {C4 = 2 Cu as two 0.5 pF units} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=cc42p model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l3 sig_type=std_logic lab=sp}
C {lab_pin.sym} 420 30 0 0 {name=l4 sig_type=std_logic lab=c4p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=cc3p model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l5 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 840 30 0 0 {name=l6 sig_type=std_logic lab=l3p}
T {C3 = Cu, left plate on the opposite output of amp1} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=mrstpp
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
C {lab_pin.sym} 1280 30 0 0 {name=l7 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1240 0 0 1 {name=l8 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1280 -30 0 0 {name=l9 sig_type=std_logic lab=op}
C {lab_pin.sym} 1280 0 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {unity-gain reset: 1 kohm at ss_cold} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=mrstpn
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
C {lab_pin.sym} 20 190 0 0 {name=l11 sig_type=std_logic lab=sp}
C {lab_pin.sym} -20 220 0 1 {name=l12 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 250 0 0 {name=l13 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 220 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 220 0 0 {name=minitpp
W=8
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
C {lab_pin.sym} 440 250 0 0 {name=l15 sig_type=std_logic lab=sp}
C {lab_pin.sym} 400 220 0 1 {name=l16 sig_type=std_logic lab=init_b}
C {lab_pin.sym} 440 190 0 0 {name=l17 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 440 220 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 220 0 0 {name=minitpn
W=4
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
C {lab_pin.sym} 860 190 0 0 {name=l19 sig_type=std_logic lab=sp}
C {lab_pin.sym} 820 220 0 1 {name=l20 sig_type=std_logic lab=init}
C {lab_pin.sym} 860 250 0 0 {name=l21 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 860 220 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 220 0 0 {name=msmppp
W=16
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
C {lab_pin.sym} 1280 250 0 0 {name=l23 sig_type=std_logic lab=c4p}
C {lab_pin.sym} 1240 220 0 1 {name=l24 sig_type=std_logic lab=smp_b}
C {lab_pin.sym} 1280 190 0 0 {name=l25 sig_type=std_logic lab=vip}
C {lab_pin.sym} 1280 220 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {C4 onto amp1, 1.5 kohm into 1 pF} 1320 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=msmppn
W=8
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
C {lab_pin.sym} 20 410 0 0 {name=l27 sig_type=std_logic lab=c4p}
C {lab_pin.sym} -20 440 0 1 {name=l28 sig_type=std_logic lab=smp}
C {lab_pin.sym} 20 470 0 0 {name=l29 sig_type=std_logic lab=vip}
C {lab_pin.sym} 20 440 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 440 0 0 {name=mfbpp
W=16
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
C {lab_pin.sym} 440 470 0 0 {name=l31 sig_type=std_logic lab=c4p}
C {lab_pin.sym} 400 440 0 1 {name=l32 sig_type=std_logic lab=fb4_b}
C {lab_pin.sym} 440 410 0 0 {name=l33 sig_type=std_logic lab=op}
C {lab_pin.sym} 440 440 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 440 0 0 {name=mfbpn
W=8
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
C {lab_pin.sym} 860 410 0 0 {name=l35 sig_type=std_logic lab=c4p}
C {lab_pin.sym} 820 440 0 1 {name=l36 sig_type=std_logic lab=fb4}
C {lab_pin.sym} 860 470 0 0 {name=l37 sig_type=std_logic lab=op}
C {lab_pin.sym} 860 440 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 440 0 0 {name=mc3lpp
W=12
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
C {lab_pin.sym} 1280 470 0 0 {name=l39 sig_type=std_logic lab=l3p}
C {lab_pin.sym} 1240 440 0 1 {name=l40 sig_type=std_logic lab=c3l_b}
C {lab_pin.sym} 1280 410 0 0 {name=l41 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1280 440 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {crossed: p half of C3 on amp1 outn} 1320 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 660 0 0 {name=mc3lpn
W=6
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
C {lab_pin.sym} 20 630 0 0 {name=l43 sig_type=std_logic lab=l3p}
C {lab_pin.sym} -20 660 0 1 {name=l44 sig_type=std_logic lab=c3l}
C {lab_pin.sym} 20 690 0 0 {name=l45 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 660 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 660 0 0 {name=mc3spp
W=3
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
C {lab_pin.sym} 440 690 0 0 {name=l47 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 400 660 0 1 {name=l48 sig_type=std_logic lab=c3s_b}
C {lab_pin.sym} 440 630 0 0 {name=l49 sig_type=std_logic lab=sp}
C {lab_pin.sym} 440 660 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {released 1 clk before the left plate; a quarter size, its channel charge lands on the held residue} 480 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 660 0 0 {name=mc3spn
W=1.5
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
C {lab_pin.sym} 860 630 0 0 {name=l51 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 820 660 0 1 {name=l52 sig_type=std_logic lab=c3s}
C {lab_pin.sym} 860 690 0 0 {name=l53 sig_type=std_logic lab=sp}
C {lab_pin.sym} 860 660 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 660 0 0 {name=cc41n model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 630 0 0 {name=l55 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1260 690 0 0 {name=l56 sig_type=std_logic lab=c4n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 880 0 0 {name=cc42n model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 850 0 0 {name=l57 sig_type=std_logic lab=sn}
C {lab_pin.sym} 0 910 0 0 {name=l58 sig_type=std_logic lab=c4n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 880 0 0 {name=cc3n model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 850 0 0 {name=l59 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 420 910 0 0 {name=l60 sig_type=std_logic lab=l3n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 880 0 0 {name=mrstnp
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
C {lab_pin.sym} 860 910 0 0 {name=l61 sig_type=std_logic lab=sn}
C {lab_pin.sym} 820 880 0 1 {name=l62 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 860 850 0 0 {name=l63 sig_type=std_logic lab=on}
C {lab_pin.sym} 860 880 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 880 0 0 {name=mrstnn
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
C {lab_pin.sym} 1280 850 0 0 {name=l65 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1240 880 0 1 {name=l66 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1280 910 0 0 {name=l67 sig_type=std_logic lab=on}
C {lab_pin.sym} 1280 880 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=minitnp
W=8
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
C {lab_pin.sym} 20 1130 0 0 {name=l69 sig_type=std_logic lab=sn}
C {lab_pin.sym} -20 1100 0 1 {name=l70 sig_type=std_logic lab=init_b}
C {lab_pin.sym} 20 1070 0 0 {name=l71 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 1100 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1100 0 0 {name=minitnn
W=4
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
C {lab_pin.sym} 440 1070 0 0 {name=l73 sig_type=std_logic lab=sn}
C {lab_pin.sym} 400 1100 0 1 {name=l74 sig_type=std_logic lab=init}
C {lab_pin.sym} 440 1130 0 0 {name=l75 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 440 1100 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1100 0 0 {name=msmpnp
W=16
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
C {lab_pin.sym} 860 1130 0 0 {name=l77 sig_type=std_logic lab=c4n}
C {lab_pin.sym} 820 1100 0 1 {name=l78 sig_type=std_logic lab=smp_b}
C {lab_pin.sym} 860 1070 0 0 {name=l79 sig_type=std_logic lab=vin}
C {lab_pin.sym} 860 1100 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1100 0 0 {name=msmpnn
W=8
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
C {lab_pin.sym} 1280 1070 0 0 {name=l81 sig_type=std_logic lab=c4n}
C {lab_pin.sym} 1240 1100 0 1 {name=l82 sig_type=std_logic lab=smp}
C {lab_pin.sym} 1280 1130 0 0 {name=l83 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1280 1100 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1320 0 0 {name=mfbnp
W=16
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
C {lab_pin.sym} 20 1350 0 0 {name=l85 sig_type=std_logic lab=c4n}
C {lab_pin.sym} -20 1320 0 1 {name=l86 sig_type=std_logic lab=fb4_b}
C {lab_pin.sym} 20 1290 0 0 {name=l87 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 1320 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1320 0 0 {name=mfbnn
W=8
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
C {lab_pin.sym} 440 1290 0 0 {name=l89 sig_type=std_logic lab=c4n}
C {lab_pin.sym} 400 1320 0 1 {name=l90 sig_type=std_logic lab=fb4}
C {lab_pin.sym} 440 1350 0 0 {name=l91 sig_type=std_logic lab=on}
C {lab_pin.sym} 440 1320 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1320 0 0 {name=mc3lnp
W=12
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
C {lab_pin.sym} 860 1350 0 0 {name=l93 sig_type=std_logic lab=l3n}
C {lab_pin.sym} 820 1320 0 1 {name=l94 sig_type=std_logic lab=c3l_b}
C {lab_pin.sym} 860 1290 0 0 {name=l95 sig_type=std_logic lab=vip}
C {lab_pin.sym} 860 1320 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1320 0 0 {name=mc3lnn
W=6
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
C {lab_pin.sym} 1280 1290 0 0 {name=l97 sig_type=std_logic lab=l3n}
C {lab_pin.sym} 1240 1320 0 1 {name=l98 sig_type=std_logic lab=c3l}
C {lab_pin.sym} 1280 1350 0 0 {name=l99 sig_type=std_logic lab=vip}
C {lab_pin.sym} 1280 1320 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1540 0 0 {name=mc3snp
W=3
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
C {lab_pin.sym} 20 1570 0 0 {name=l101 sig_type=std_logic lab=s3n}
C {lab_pin.sym} -20 1540 0 1 {name=l102 sig_type=std_logic lab=c3s_b}
C {lab_pin.sym} 20 1510 0 0 {name=l103 sig_type=std_logic lab=sn}
C {lab_pin.sym} 20 1540 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1540 0 0 {name=mc3snn
W=1.5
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
C {lab_pin.sym} 440 1510 0 0 {name=l105 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 400 1540 0 1 {name=l106 sig_type=std_logic lab=c3s}
C {lab_pin.sym} 440 1570 0 0 {name=l107 sig_type=std_logic lab=sn}
C {lab_pin.sym} 440 1540 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1540 0 0 {name=mrstxpp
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
C {lab_pin.sym} 860 1510 0 0 {name=l109 sig_type=std_logic lab=on}
C {lab_pin.sym} 820 1540 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1570 0 0 {name=l111 sig_type=std_logic lab=sp}
C {lab_pin.sym} 860 1540 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {size of the reset switch, always off: cancels its drain-source coupling} 880 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1540 0 0 {name=mrstxpn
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
C {lab_pin.sym} 1280 1510 0 0 {name=l113 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1240 1540 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1570 0 0 {name=l115 sig_type=std_logic lab=on}
C {lab_pin.sym} 1280 1540 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1760 0 0 {name=mrstxnp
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
C {lab_pin.sym} 20 1730 0 0 {name=l117 sig_type=std_logic lab=op}
C {lab_pin.sym} -20 1760 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1790 0 0 {name=l119 sig_type=std_logic lab=sn}
C {lab_pin.sym} 20 1760 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {size of the reset switch, always off: cancels its drain-source coupling} 40 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1760 0 0 {name=mrstxnn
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
C {lab_pin.sym} 440 1730 0 0 {name=l121 sig_type=std_logic lab=sn}
C {lab_pin.sym} 400 1760 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1790 0 0 {name=l123 sig_type=std_logic lab=op}
C {lab_pin.sym} 440 1760 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1760 0 0 {name=mc3sxpp
W=3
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
C {lab_pin.sym} 860 1730 0 0 {name=l125 sig_type=std_logic lab=sp}
C {lab_pin.sym} 820 1760 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1790 0 0 {name=l127 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 860 1760 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {size of the c3s switch, always off: cancels its drain-source coupling} 880 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1760 0 0 {name=mc3sxpn
W=1.5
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
C {lab_pin.sym} 1280 1730 0 0 {name=l129 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 1240 1760 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1790 0 0 {name=l131 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1280 1760 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1980 0 0 {name=mc3sxnp
W=3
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
C {lab_pin.sym} 20 1950 0 0 {name=l133 sig_type=std_logic lab=sn}
C {lab_pin.sym} -20 1980 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2010 0 0 {name=l135 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 20 1980 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {size of the c3s switch, always off: cancels its drain-source coupling} 40 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1980 0 0 {name=mc3sxnn
W=1.5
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
C {lab_pin.sym} 440 1950 0 0 {name=l137 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 400 1980 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2010 0 0 {name=l139 sig_type=std_logic lab=sn}
C {lab_pin.sym} 440 1980 0 0 {name=l140 sig_type=std_logic lab=vss}
