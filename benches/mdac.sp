MIDCA x2 stage alone: drawn mdac with forced digits

.param slow=0
.param ibias={5u/(1+3*slow)}

.include stage_controls.inc
.include supplies.inc

* INPUT
* The held inputs of the stage bench, here in place of amp2's outputs
vinp_src inp_src 0 pwl(0 {vcm+0.085} 4.375e-06 {vcm+0.085} 4.376e-06 {vcm+0.29}
+ 6.25e-06 {vcm+0.29} 6.251e-06 {vcm-0.07} 8.125e-06 {vcm-0.07}
+ 8.126e-06 {vcm+0.07} 1e-05 {vcm+0.07} 1.0001e-05 {vcm-0.29}
+ 1.1875e-05 {vcm-0.29} 1.1876e-05 {vcm-0.085})
vinn_src inn_src 0 pwl(0 {vcm-0.085} 4.375e-06 {vcm-0.085} 4.376e-06 {vcm-0.29}
+ 6.25e-06 {vcm-0.29} 6.251e-06 {vcm+0.07} 8.125e-06 {vcm+0.07}
+ 8.126e-06 {vcm-0.07} 1e-05 {vcm-0.07} 1.0001e-05 {vcm+0.29}
+ 1.1875e-05 {vcm+0.29} 1.1876e-05 {vcm+0.085})
rinp inp_src vip 1k
rinn inn_src vin 1k

* BIAS
iamp vdd ib {ibias}
ibcm vdd vbcm {ibias}
xbcm vbcm vbcm 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SWITCH DRIVERS
vinit s_init 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
xdrv_rst1 vdd 0 s_rst1 rst1 rst1_b clkdrv
xdrv_smp1 vdd 0 s_smp1 smp1 smp1_b clkdrv
xdrv_fbc1 vdd 0 s_fbc1 fbc1 fbc1_b clkdrv
xdrv_fbc2 vdd 0 s_fbc2 fbc2 fbc2_b clkdrv
xdrv_c1a_up vdd 0 s_c1a_up c1a_up c1a_up_b clkdrv
xdrv_c1a_dn vdd 0 s_c1a_dn c1a_dn c1a_dn_b clkdrv
xdrv_c1b_up vdd 0 s_c1b_up c1b_up c1b_up_b clkdrv
xdrv_c1b_dn vdd 0 s_c1b_dn c1b_dn c1b_dn_b clkdrv
xdrv_c2a_up vdd 0 s_c2a_up c2a_up c2a_up_b clkdrv
xdrv_c2a_dn vdd 0 s_c2a_dn c2a_dn c2a_dn_b clkdrv
xdrv_c2b_up vdd 0 s_c2b_up c2b_up c2b_up_b clkdrv
xdrv_c2b_dn vdd 0 s_c2b_dn c2b_dn c2b_dn_b clkdrv
xdrv_phi_a vdd 0 s_phi_a phi_a phi_a_b clkdrv
xdrv_phi_b vdd 0 s_phi_b phi_b phi_b_b clkdrv
xdrv_init vdd 0 s_init init init_b clkdrv

* STAGE
xmdac vdd 0 vcm vrefp vrefn vbcm ib vip vin op on
+ rst1 rst1_b smp1 smp1_b fbc1 fbc1_b fbc2 fbc2_b
+ c1a_up c1a_up_b c1a_dn c1a_dn_b c1b_up c1b_up_b c1b_dn c1b_dn_b
+ c2a_up c2a_up_b c2a_dn c2a_dn_b c2b_up c2b_up_b c2b_dn c2b_dn_b
+ init init_b phi_a phi_a_b phi_b phi_b_b mdac

* LOAD
* C3 and C4 of the averaging stage, 1.5 pF a side
xloadp op vcm sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2
xloadn on vcm sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2

.options reltol=1e-4 method=gear
.tran 0.2n 13.8u 0 10n

.control
save v(vip) v(vin) v(op) v(on) v(s_trk) v(smp1) v(fbc2) v(fbc1) v(c1a_dn) v(c1b_up)
run
wrdata mdac.dat v(vip)-v(vin) v(op)-v(on) v(s_trk) v(smp1) v(fbc2) v(fbc1) v(c1a_dn) v(c1b_up)
.endc
.end
