MIDCA model characterisation: comparator trip points with the reference ladder

.include supplies.inc

* BIAS
* The OTA and CMFB bias outputs end in diodes like the OTAs' own.
vslow slow 0 0
xbias vdd 0 slow ib_amp1 ib_amp2 ib_hi ib_lo vbcm bias
xd1 ib_amp1 ib_amp1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2 ib_amp2 ib_amp2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3 vbcm vbcm 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LATCH STROBE
* One clk high in two, through the latch's own driver
vstrobe strobe 0 pulse(0 {vdd} 500n 0.2n 0.2n 38.8625n 78.125n)
xdrv vdd 0 strobe latch latch_b clkdrv

* INPUT
* A rising ramp of 30 mV through each threshold, 6 us each, from amp2's
* output impedance
vres_src res_src 0 pwl(0 {vref/4-0.015} 0.5u {vref/4-0.015} 6.5u {vref/4+0.015}
+ 6.6u {-vref/4-0.015} 7u {-vref/4-0.015} 13u {-vref/4+0.015})
eresp resp_src 0 vol='v(vcm) + v(res_src)/2'
eresn resn_src 0 vol='v(vcm) - v(res_src)/2'
rresp resp_src res_p 100
rresn resn_src res_n 100

* COMPARATORS
xladder vdd 0 vrefp vrefn tap_hi tap_lo refladder
xhi vdd 0 res_p res_n tap_hi tap_lo latch hi hi_b ib_hi comparator
xlo vdd 0 res_p res_n tap_lo tap_hi latch lo lo_b ib_lo comparator

.options method=gear klu
.tran 0.1n 13u 0 2n

.control
save v(res_p) v(res_n) v(latch) v(hi) v(lo)
run
wrdata model_comparator.dat v(res_p)-v(res_n) v(latch) v(hi) v(lo)
.endc
.end
