MIDCA averaging stage alone: amp2 with C3 and C4 fed from a stand-in for amp1

.include stage_controls.inc
.include avg_inputs.inc

.include supplies.inc

* HELD INPUT
* The held inputs of the stage bench, onto C4 through the sampler
vinp_src inp_src 0 pwl(0 {vcm+0.085} 4.375e-06 {vcm+0.085} 4.376e-06 {vcm+0.29}
+ 6.25e-06 {vcm+0.29} 6.251e-06 {vcm-0.07} 8.125e-06 {vcm-0.07}
+ 8.126e-06 {vcm+0.07} 1e-05 {vcm+0.07} 1.0001e-05 {vcm-0.29}
+ 1.1875e-05 {vcm-0.29} 1.1876e-05 {vcm-0.085})
vinn_src inn_src 0 pwl(0 {vcm-0.085} 4.375e-06 {vcm-0.085} 4.376e-06 {vcm-0.29}
+ 6.25e-06 {vcm-0.29} 6.251e-06 {vcm+0.07} 8.125e-06 {vcm+0.07}
+ 8.126e-06 {vcm-0.07} 1e-05 {vcm-0.07} 1.0001e-05 {vcm+0.29}
+ 1.1875e-05 {vcm+0.29} 1.1876e-05 {vcm+0.085})
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* AMP1 OUTPUTS
rv1p v1p_src v1p 200
rv1n v1n_src v1n 200

* BIAS
iamp vdd ib 5u
ibcm vdd vbcm 5u
xbcm vbcm vbcm 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SWITCH DRIVERS
* init as the sequencer drives it in reset, so the OTA starts from vcm
vinit s_init 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
xdrv_trk vdd 0 s_trk trk trk_b clkdrv
xdrv_rst2 vdd 0 s_rst2 rst2 rst2_b clkdrv
xdrv_smp2 vdd 0 s_smp2 smp2 smp2_b clkdrv
xdrv_fb4 vdd 0 s_fb4 fb4 fb4_b clkdrv
xdrv_c3l vdd 0 s_c3l c3l c3l_b clkdrv
xdrv_c3s vdd 0 s_c3s c3s c3s_b clkdrv
xdrv_phi_a vdd 0 s_phi_a phi_a phi_a_b clkdrv
xdrv_phi_b vdd 0 s_phi_b phi_b phi_b_b clkdrv
xdrv_init vdd 0 s_init init init_b clkdrv

* STAGE
xsampler vdd 0 vinp vinn c4p c4n trk trk_b sampler
xavg vdd 0 vcm vbcm ib v1p v1n op on c4p c4n
+ rst2 rst2_b smp2 smp2_b fb4 fb4_b c3l c3l_b c3s c3s_b init init_b
+ phi_a phi_a_b phi_b phi_b_b avg

* NEXT STAGE
* C1 and C2 of amp1, 0.5 pF each, on either output
xc1p op vcm sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xc2p op vcm sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xc1n on vcm sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xc2n on vcm sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66

.options reltol=1e-4 method=gear
.tran 0.2n 13.8u 0 10n

.control
save v(op) v(on) v(v1p_src) v(v1n_src) v(s_trk) v(s_smp1) v(s_smp2) v(s_c3l)
run
wrdata avg.dat v(op)-v(on) v(v1p_src)-v(v1n_src) v(s_trk) v(s_smp1) v(s_smp2) v(s_c3l)
.endc
.end
