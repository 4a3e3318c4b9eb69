MIDCA stage gain: x2 stage and averaging stage with forced digits

.include ../spice/core.spice
.include stage_controls.inc

.include supplies.inc

* INPUT
* Two held inputs inside each digit's range, near its ends: +1, +1, 0, 0, -1, -1.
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

* KLU takes the same time points as the default solver, and 15 to 30% less
* time. The tolerance and the 10 ns limit stay, because trtol=20, a 50 ns
* limit and the trapezoidal method each moved a gain error by more than
* 0.001 percentage points.
.options reltol=1e-4 method=gear klu
.tran 0.2n 13.8u 0 10n

.control
save v(vinp) v(vinn) v(xcore.res_p) v(xcore.res_n) v(xcore.v1_p) v(xcore.v1_n) v(xcore.trk) v(xcore.smp1) v(xcore.fbc2) v(xcore.c1a_dn) v(xcore.c1b_up)
run
rusage totiter traniter tranpoints accept rejected trantime
wrdata stage.dat v(vinp)-v(vinn) v(xcore.res_p)-v(xcore.res_n) v(xcore.v1_p)-v(xcore.v1_n) v(xcore.trk) v(xcore.smp1) v(xcore.fbc2) v(xcore.c1a_dn) v(xcore.c1b_up)
.endc
.end
