MIDCA switch resistance: unity-gain resets and sampler, closed, near vcm

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0

* RESETS AND SAMPLER
* 1 mV across each closed switch; the others are open
xmdac vdd 0 cm1 vdd 0 a1 a1 s1 s1 o1 o1
+ on off off vdd off vdd off vdd
+ off vdd off vdd off vdd off vdd off vdd off vdd off vdd off vdd off vdd mdac_sw
xavg vdd 0 cm2 a2 a2 s2 s2 o2 o2 c4a c4a on off off vdd off vdd off vdd off vdd off vdd avg_sw
xsampler vdd 0 vin vin c4s c4s on off sampler
vcm1 cm1 0 {vcm}
vcm2 cm2 0 {vcm}
va1 a1 0 {vcm}
va2 a2 0 {vcm}
vc4a c4a 0 {vcm}
vs1 s1 0 {level}
vo1 o1 0 {level+0.001}
vs2 s2 0 {level}
vo2 o2 0 {level+0.001}
vin vin 0 {level}
vc4s c4s 0 {level+0.001}
.param level=0.9

.control
let worst_rst = 0
let worst_sampler = 0
foreach point 0.9 0.6 0.65 0.7 0.75 0.8 0.85 0.95 1.0 1.05 1.1 1.15 1.2
  alterparam level = $point
  reset
  op
  let rst1 = 0.002/abs(i(vo1))
  let rst2 = 0.002/abs(i(vo2))
  let sampler = 0.002/abs(i(vc4s))
  if $point = 0.9
    echo r_rst1_mid_ohm = $&rst1
    echo r_rst2_mid_ohm = $&rst2
    echo r_sampler_mid_ohm = $&sampler
    let worst_rst = rst1
    if rst2 gt rst1
      let worst_rst = rst2
    end
  end
  if sampler gt worst_sampler
    let worst_sampler = sampler
  end
end
echo r_reset_ohm = $&worst_rst
echo r_sampler_ohm = $&worst_sampler
.endc
.end
