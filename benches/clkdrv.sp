MIDCA switch driver edges and skew into the amp2 reset switch

* SUPPLY AND INPUT
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vin drive 0 pulse(0 {vdd} 2n 0.2n 0.2n 20n 40n)
rin drive in 1k

xdrv vdd 0 in out out_b clkdrv

* LOAD
* gates of one amp2 reset switch as avg_sw draws it, channel at vcm
xn cm out cm 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xp cm out_b cm vdd sky130_fd_pr__pfet_01v8_lvt W=30 L=0.35 nf=2
+ ad=4.35 as=8.7 pd=30.58 ps=61.16

.control
save in out out_b vdd
tran 2p 45n

* MEASUREMENTS
* A failed meas keeps the value it had, so each starts negative and is
* checked afterwards. meas prints its result in the form of a figure, so
* its output goes to /dev/null.
let supply = v(vdd)[0]
let low = 0.1*supply
let mid = 0.5*supply
let high = 0.9*supply
let rise_out = -1
let fall_out = -1
let rise_out_b = -1
let fall_out_b = -1
let t_rise_out = -1
let t_fall_out = -1
let t_rise_out_b = -1
let t_fall_out_b = -1
meas tran rise_out trig v(out) val=$&low rise=1 targ v(out) val=$&high rise=1 > /dev/null
meas tran fall_out trig v(out) val=$&high fall=1 targ v(out) val=$&low fall=1 > /dev/null
meas tran rise_out_b trig v(out_b) val=$&low rise=1 targ v(out_b) val=$&high rise=1 > /dev/null
meas tran fall_out_b trig v(out_b) val=$&high fall=1 targ v(out_b) val=$&low fall=1 > /dev/null
meas tran t_rise_out when v(out)=$&mid rise=1 > /dev/null
meas tran t_fall_out when v(out)=$&mid fall=1 > /dev/null
meas tran t_rise_out_b when v(out_b)=$&mid rise=1 > /dev/null
meas tran t_fall_out_b when v(out_b)=$&mid fall=1 > /dev/null

* FIGURES
compose edges values $&rise_out $&fall_out $&rise_out_b $&fall_out_b
compose crossings values $&t_rise_out $&t_fall_out $&t_rise_out_b $&t_fall_out_b
if vecmin(edges) > 0 and vecmin(crossings) > 0
  let edge_ns = 1e9*vecmax(edges)
  compose first values $&t_rise_out $&t_fall_out
  compose second values $&t_fall_out_b $&t_rise_out_b
  let skews = 1e12*abs(first - second)
  let skew_ps = vecmax(skews)
  let edges = 1e9*edges
  echo edges in ns, out rise fall, out_b rise fall: $&edges
  echo skews in ps, input rise fall: $&skews
  echo edge_ns = $&edge_ns
  echo skew_ps = $&skew_ps
else
  echo a measurement failed, no figures
end
.endc
.end
