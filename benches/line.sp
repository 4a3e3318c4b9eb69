MIDCA bias line sensitivity from 1.62 to 1.98 V
.param slow=0

* SUPPLY AND SPEED PIN
vsup vdd 0 {vdd}
eslow slow_src 0 vdd 0 {slow}
rslow slow_src slow 1k

xbias vdd 0 slow ib_amp1 ib_amp2 ib_hi ib_lo vbcm bias

* USER LOADS
vamp1 ib_amp1 amp1_d 0
xdamp1 amp1_d amp1_d 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vamp2 ib_amp2 amp2_d 0
xdamp2 amp2_d amp2_d 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhi ib_hi hi_d 0
xdhi hi_d hi_d 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vlo ib_lo lo_d 0
xdlo lo_d lo_d 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbcm is read as the current of a CMFB control device biased from it
vcm_src bcm_s 0 {vcm}
vbcm bcm_s bcm_d 0
xmbcm bcm_d vbcm 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
dc vsup 1.62 1.98 0.01
let worst = 0
foreach branch vamp1 vamp2 vhi vlo vbcm
  let current = abs(i($branch))
  let spread = (vecmax(current) - vecmin(current)) / mean(current) * 100
  if spread gt worst
    let worst = spread
  end
end
echo line_pct = $&worst
.endc
.end
