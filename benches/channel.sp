MIDCA channel change: an overloaded channel selected while the sampler holds

.include ../spice/mdac.spice
.include ../spice/avg.spice
.include channel_controls.inc

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vrefp_src refp_src 0 {vcm+vref/2}
vrefn_src refn_src 0 {vcm-vref/2}
vcm_src cm_src 0 {vcm}
rrefp refp_src vrefp 50
rrefn refn_src vrefn 50
rcm cm_src vcm 50
cdecp vrefp 0 100p
cdecn vrefn 0 100p
cdecm vcm 0 100p

* INPUT
* Three trials track +0.57 V. The first only settles the stages after init.
* In the third the multiplexer selects an overloaded channel (-1.0 V,
* vinp = 0.4 V) 50 ns after track falls.
vinp_src inp_src 0 pwl(0 {vcm+0.285} 6.925u {vcm+0.285} 6.926u {vcm-0.5})
vinn_src inn_src 0 pwl(0 {vcm-0.285} 6.925u {vcm-0.285} 6.926u {vcm+0.5})
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* BIAS
vslow slow_src 0 0
rslow slow_src slow 1k
xbias vdd 0 slow ib_amp1 ib_amp2 ib_hi ib_lo vbcm bias

* DRIVERS
xd_trk vdd 0 s_trk trk trk_b clkdrv
xd_rst2 vdd 0 s_rst2 rst2 rst2_b clkdrv
xd_smp2 vdd 0 s_smp2 smp2 smp2_b clkdrv
xd_fb4 vdd 0 s_fb4 fb4 fb4_b clkdrv
xd_c3l vdd 0 s_c3l c3l c3l_b clkdrv
xd_c3s vdd 0 s_c3s c3s c3s_b clkdrv
xd_rst1 vdd 0 s_rst1 rst1 rst1_b clkdrv
xd_smp1 vdd 0 s_smp1 smp1 smp1_b clkdrv
xd_fbc1 vdd 0 s_fbc1 fbc1 fbc1_b clkdrv
xd_fbc2 vdd 0 s_fbc2 fbc2 fbc2_b clkdrv
xd_c1a_up vdd 0 s_c1a_up c1a_up c1a_up_b clkdrv
xd_c1a_dn vdd 0 s_c1a_dn c1a_dn c1a_dn_b clkdrv
xd_c1b_up vdd 0 s_c1b_up c1b_up c1b_up_b clkdrv
xd_c1b_dn vdd 0 s_c1b_dn c1b_dn c1b_dn_b clkdrv
xd_c2a_up vdd 0 s_c2a_up c2a_up c2a_up_b clkdrv
xd_c2a_dn vdd 0 s_c2a_dn c2a_dn c2a_dn_b clkdrv
xd_c2b_up vdd 0 s_c2b_up c2b_up c2b_up_b clkdrv
xd_c2b_dn vdd 0 s_c2b_dn c2b_dn c2b_dn_b clkdrv
xd_phi_a vdd 0 s_phi_a phi_a phi_a_b clkdrv
xd_phi_b vdd 0 s_phi_b phi_b phi_b_b clkdrv
* init as the sequencer drives it in reset, so the OTAs start from vcm
vinit s_init 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
xd_init vdd 0 s_init init init_b clkdrv

* CELL
xsampler vdd 0 vinp vinn c4p c4n trk trk_b sampler
xmdac vdd 0 vcm vrefp vrefn vbcm ib_amp1 res_p res_n v1_p v1_n
+ rst1 rst1_b smp1 smp1_b fbc1 fbc1_b fbc2 fbc2_b
+ c1a_up c1a_up_b c1a_dn c1a_dn_b c1b_up c1b_up_b c1b_dn c1b_dn_b
+ c2a_up c2a_up_b c2a_dn c2a_dn_b c2b_up c2b_up_b c2b_dn c2b_dn_b
+ init init_b phi_a phi_a_b phi_b phi_b_b mdac
xavg vdd 0 vcm vbcm ib_amp2 v1_p v1_n res_p res_n c4p c4n
+ rst2 rst2_b smp2 smp2_b fb4 fb4_b c3l c3l_b c3s c3s_b init init_b
+ phi_a phi_a_b phi_b phi_b_b avg

* COMPARATOR LOAD
vlatch latch 0 0
xladder vdd 0 vrefp vrefn tap_hi tap_lo refladder
xhi vdd 0 res_p res_n tap_hi tap_lo latch hi hi_b ib_hi comparator
xlo vdd 0 res_p res_n tap_lo tap_hi latch lo lo_b ib_lo comparator

.options reltol=1e-4 method=gear
.tran 0.2n 8.2u 0 10n

* held input at the end of p1, when amp1's sample is taken
.meas tran held_clean find par('v(res_p)-v(res_n)') at=5.305u
.meas tran held_changed find par('v(res_p)-v(res_n)') at=7.18u
.meas tran hold_shift_lsb param='abs(held_changed - held_clean) / 1.171875m'
.end
