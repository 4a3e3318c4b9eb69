MIDCA channel change: an overloaded channel selected while the sampler holds

.include ../spice/core.spice
.include channel_controls.inc

.include supplies.inc

* INPUT
* Three trials track +0.57 V. The first only settles the stages after init.
* In the third the multiplexer selects an overloaded channel (-1.0 V,
* vinp = 0.4 V) 50 ns after track falls.
vinp_src inp_src 0 pwl(0 {vcm+0.285} 6.925u {vcm+0.285} 6.926u {vcm-0.5})
vinn_src inn_src 0 pwl(0 {vcm-0.285} 6.925u {vcm-0.285} 6.926u {vcm+0.5})
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* CONTROLS
* full bias
vslow s_slow 0 0
* init as the sequencer drives it in reset, so the OTAs start from vcm
vinit s_init 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)

* CORE
xcore vdd 0 vinp vinn vrefp vrefn vcm
+ s_trk s_rst2 s_smp2 s_fb4 s_c3l s_c3s s_rst1 s_smp1 s_fbc1 s_fbc2
+ s_c1a_up s_c1a_dn s_c1b_up s_c1b_dn s_c2a_up s_c2a_dn s_c2b_up s_c2b_dn
+ s_phi_a s_phi_b s_latch s_init s_slow hi lo core

* KLU takes the same time points as the default solver in less time. acct
* prints the time points and iterations in the log.
.options reltol=1e-4 method=gear klu acct
.tran 0.2n 8.2u 0 10n

* held input at the end of p1, when amp1's sample is taken
.meas tran held_clean find par('v(xcore.res_p)-v(xcore.res_n)') at=5.305u
.meas tran held_changed find par('v(xcore.res_p)-v(xcore.res_n)') at=7.18u
.meas tran hold_shift_lsb param='abs(held_changed - held_clean) / 1.171875m'
.end
