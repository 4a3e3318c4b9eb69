MIDCA sampler switch resistance, closed, 0.6 to 1.2 V

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vtrk trk 0 {vdd}
vtrk_b trk_b 0 0

* SAMPLER
* tracking, with 1 mV across each half
xsampler vdd 0 vinp vinn c4p c4n trk trk_b sampler
vinp vinp 0 {level}
vinn vinn 0 {level}
vc4p c4p 0 {level+0.001}
vc4n c4n 0 {level+0.001}
.param level=0.9

.control
let worst = 0
foreach point 0.9 0.6 0.65 0.7 0.75 0.8 0.85 0.95 1.0 1.05 1.1 1.15 1.2
  alterparam level = $point
  reset
  op
  let r_p = 0.001/abs(i(vc4p))
  let r_n = 0.001/abs(i(vc4n))
  if $point = 0.9
    echo r_sampler_p_mid_ohm = $&r_p
    echo r_sampler_n_mid_ohm = $&r_n
  end
  if r_p gt worst
    let worst = r_p
  end
  if r_n gt worst
    let worst = r_n
  end
end
echo r_sampler_ohm = $&worst
.endc
.end
