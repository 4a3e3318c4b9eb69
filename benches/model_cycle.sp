MIDCA model characterisation: track and cycle transfer with forced digits

.include ../spice/core.spice
.include model_controls.inc

.include supplies.inc

* INPUT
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

* KLU takes the same time points as the default solver in less time.
.options reltol=1e-4 method=gear klu
.tran 0.2n 15.7u 0 10n

.control
save v(vinp) v(vinn) v(xcore.res_p) v(xcore.res_n) v(xcore.trk) v(xcore.smp1) v(xcore.fbc2) v(xcore.c1a_dn) v(xcore.c1b_up)
run
wrdata model_cycle.dat v(vinp)-v(vinn) v(xcore.res_p)-v(xcore.res_n) v(xcore.trk) v(xcore.smp1) v(xcore.fbc2) v(xcore.c1a_dn) v(xcore.c1b_up)
.endc
.end
