MIDCA loop stability: each OTA in each switch configuration, Tian probes

.param slow=0
.param ibias={5u/(1+3*slow)}

.include supplies.inc

* INPUT
vin_src in_src 0 {vcm}
rinp in_src vinp 1k
rinn in_src vinn 1k

* BIAS
iamp1 vdd ib1 {ibias}
iamp2 vdd ib2 {ibias}
ibcm vdd vbcm {ibias}
xbcm vbcm vbcm 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONTROLS
* Static levels, set for each switch state by the control section.
vtrk trk 0 0
vtrk_b trk_b 0 {vdd}
vrst1 rst1 0 0
vrst1_b rst1_b 0 {vdd}
vsmp1 smp1 0 0
vsmp1_b smp1_b 0 {vdd}
vfbc1 fbc1 0 0
vfbc1_b fbc1_b 0 {vdd}
vfbc2 fbc2 0 0
vfbc2_b fbc2_b 0 {vdd}
vc1a_up c1a_up 0 0
vc1a_up_b c1a_up_b 0 {vdd}
vc1b_dn c1b_dn 0 0
vc1b_dn_b c1b_dn_b 0 {vdd}
vc2a_up c2a_up 0 0
vc2a_up_b c2a_up_b 0 {vdd}
vc2b_dn c2b_dn 0 0
vc2b_dn_b c2b_dn_b 0 {vdd}
vrst2 rst2 0 0
vrst2_b rst2_b 0 {vdd}
vsmp2 smp2 0 0
vsmp2_b smp2_b 0 {vdd}
vfb4 fb4 0 0
vfb4_b fb4_b 0 {vdd}
vc3l c3l 0 0
vc3l_b c3l_b 0 {vdd}
vc3s c3s 0 0
vc3s_b c3s_b 0 {vdd}
vinit init 0 0
vinit_b init_b 0 {vdd}
voff off 0 0
von on 0 {vdd}

* X2 STAGE
xamp1 vdd 0 s1_n s1_p a1_p a1_n g1 ib1 ota
xcm1 vdd 0 v1_p v1_n k1 vcm vbcm off on on off off on cmfb
xsw1 vdd 0 vcm vrefp vrefn res_p res_n s1_p s1_n v1_p v1_n rst1 rst1_b smp1 smp1_b
+ fbc1 fbc1_b fbc2 fbc2_b c1a_up c1a_up_b off on c1b_dn c1b_dn_b off on
+ c2a_up c2a_up_b off on c2b_dn c2b_dn_b off on init init_b mdac_sw

* AVERAGING STAGE
xsampler vdd 0 vinp vinn c4_p c4_n trk trk_b sampler
xamp2 vdd 0 s2_n s2_p a2_p a2_n g2 ib2 ota
xcm2 vdd 0 res_p res_n k2 vcm vbcm off on on off off on cmfb
xsw2 vdd 0 vcm v1_p v1_n s2_p s2_n res_p res_n c4_p c4_n rst2 rst2_b smp2 smp2_b
+ fb4 fb4_b c3l c3l_b c3s c3s_b init init_b avg_sw

* COMPARATOR LOAD
* Both comparators sit on amp2's outputs in their reset state.
icmp_hi vdd ib_hi {ibias/2}
icmp_lo vdd ib_lo {ibias/2}
xladder vdd 0 vrefp vrefn tap_hi tap_lo refladder
xhi vdd 0 res_p res_n tap_hi tap_lo off hi hi_b ib_hi comparator
xlo vdd 0 res_p res_n tap_lo tap_hi off lo lo_b ib_lo comparator

* PROBES
* Each break holds a series voltage and a shunt current, both zero at DC and both
* driven from one source so that the two halves of a differential break are opposite.
vx_dm1 x_dm1 0 dc 0 ac 0
vy_dm1 y_dm1 0 dc 0 ac 0
epr_dm1_p v1_p a1_p x_dm1 0 1
epr_dm1_n v1_n a1_n x_dm1 0 -1
gpr_dm1_p 0 v1_p y_dm1 0 1
gpr_dm1_n 0 v1_n y_dm1 0 -1
vx_dm2 x_dm2 0 dc 0 ac 0
vy_dm2 y_dm2 0 dc 0 ac 0
epr_dm2_p res_p a2_p x_dm2 0 1
epr_dm2_n res_n a2_n x_dm2 0 -1
gpr_dm2_p 0 res_p y_dm2 0 1
gpr_dm2_n 0 res_n y_dm2 0 -1
vx_cm1 x_cm1 0 dc 0 ac 0
vy_cm1 y_cm1 0 dc 0 ac 0
epr_cm1 g1 k1 x_cm1 0 1
gpr_cm1 0 g1 y_cm1 0 1
vx_cm2 x_cm2 0 dc 0 ac 0
vy_cm2 y_cm2 0 dc 0 ac 0
epr_cm2 g2 k2 x_cm2 0 1
gpr_cm2 0 g2 y_cm2 0 1

* OPERATING POINT
* Neither cmc nor a summing node in feedback has a DC path, and in unity gain the
* OTAs also hold a latched state with every node low. For the operating point only,
* each summing node follows its own output differentially around vcm, and each cmc
* is driven to put its outputs' common mode at vcm. Both act through 1e12 H, a short
* at DC and open from 10 Hz on.
esum1_p q1_p 0 vol='v(vcm) + (v(v1_p) - v(v1_n))/2'
esum1_n q1_n 0 vol='v(vcm) - (v(v1_p) - v(v1_n))/2'
lsum1_p s1_p q1_p 1e12
lsum1_n s1_n q1_n 1e12
esum2_p q2_p 0 vol='v(vcm) + (v(res_p) - v(res_n))/2'
esum2_n q2_n 0 vol='v(vcm) - (v(res_p) - v(res_n))/2'
lsum2_p s2_p q2_p 1e12
lsum2_n s2_n q2_n 1e12
rsense1_p v1_p m1 1g
rsense1_n v1_n m1 1g
ecm1 d1 0 vol='v(vbcm) + 100*(v(m1) - v(vcm))'
lcm1 d1 k1 1e12
rsense2_p res_p m2 1g
rsense2_n res_n m2 1g
ecm2 d2 0 vol='v(vbcm) + 100*(v(m2) - v(vcm))'
lcm2 d2 k2 1e12

.nodeset v(v1_p)={vcm} v(v1_n)={vcm} v(s1_p)={vcm} v(s1_n)={vcm}
.nodeset v(res_p)={vcm} v(res_n)={vcm} v(s2_p)={vcm} v(s2_n)={vcm}

* The OTAs' own nodes start near their bias points, which move with the bias
* setting (tt values at full and quarter bias). Without these guesses every
* operating point needs gmin stepping, and at quarter bias one can fail outright.
.nodeset v(xamp1.x1)={vdd-0.65+0.12*slow} v(xamp1.x2)={vdd-0.65+0.12*slow} v(xamp1.xref)={vdd-0.65+0.12*slow} v(xamp1.pb)={vdd-0.66+0.12*slow} v(xamp1.dx)={vdd-0.66+0.13*slow}
.nodeset v(xamp1.tail)={0.34+0.05*slow} v(xamp1.c1)=0.59 v(xamp1.c2)=0.59 v(xamp1.vcas)={1.21-0.08*slow} v(xamp1.vt)={0.635-0.065*slow} v(xamp1.vgz)={vdd-0.42+0.07*slow} v(xamp1.ta)={0.55+0.16*slow}
.nodeset v(xamp2.x1)={vdd-0.65+0.12*slow} v(xamp2.x2)={vdd-0.65+0.12*slow} v(xamp2.xref)={vdd-0.65+0.12*slow} v(xamp2.pb)={vdd-0.66+0.12*slow} v(xamp2.dx)={vdd-0.66+0.13*slow}
.nodeset v(xamp2.tail)={0.34+0.05*slow} v(xamp2.c1)=0.59 v(xamp2.c2)=0.59 v(xamp2.vcas)={1.21-0.08*slow} v(xamp2.vt)={0.635-0.065*slow} v(xamp2.vgz)={vdd-0.42+0.07*slow} v(xamp2.ta)={0.55+0.16*slow}

* The bias diodes start from their own currents too: from 0 V at quarter bias
* Newton does not reach them and every operating point falls back to gmin.
.nodeset v(ib1)={0.72-0.09*slow} v(ib2)={0.72-0.09*slow} v(vbcm)={0.72-0.09*slow}
.nodeset v(ib_hi)={0.73-0.09*slow} v(ib_lo)={0.73-0.09*slow}

* Capacitor plates between open switches have no DC path, and without one the
* operating point falls back to gmin and source stepping, which take minutes or
* fail. 1e14 ohm from every node gives them one and is far above any impedance
* the loop sees from 10 Hz up.
.options rshunt=1e14

* With the default sparse solver, a 0.2 fF coupling capacitor of the drawn cmfb
* (zero at DC) changed the pivot order enough that Newton failed at tt and gmin
* stepping ran past 10 minutes. KLU solves every operating point directly.
.options klu
.csparam supply={vdd}

.control
set num_threads=1

* STATES
* 0: track (both resets, C4 on the input), 1: p1 (amp1 samples, amp2 holds),
* 2: p2 (amp1 amplifies, amp2 resets on C3 and C4), 3: p3 (exchanged, amp2 averages)
set supply = "$&supply"
foreach state 0 1 2 3
  foreach control trk rst1 smp1 fbc1 fbc2 c1a_up c1b_dn c2a_up c2b_dn rst2 smp2 fb4 c3l c3s
    alter v$control dc = 0
    alter v{$control}_b dc = $supply
  end
  if $state = 0
    set closed = ( trk rst1 smp1 rst2 )
  end
  if $state = 1
    set closed = ( rst1 smp1 fb4 )
  end
  if $state = 2
    set closed = ( fbc2 c1a_up c1b_dn rst2 smp2 c3l c3s )
  end
  if $state = 3
    set closed = ( fbc1 c2a_up c2b_dn fb4 c3l c3s )
  end
  foreach control $closed
    alter v$control dc = $supply
    alter v{$control}_b dc = 0
  end

  op
  let cm1 = (v(v1_p) + v(v1_n))/2
  let cm2 = (v(res_p) + v(res_n))/2
  * The cmc drive forces the output common mode, so a latched or starved OTA
  * shows as cmc far from vbcm.
  set op_ok = 1
  if abs(cm1 - vcm) > 0.05 or abs(cm2 - vcm) > 0.05
    echo state $state: output common mode off vcm
    set op_ok = 0
  end
  if abs(v(k1) - v(vbcm)) > 0.1 or abs(v(k2) - v(vbcm)) > 0.1
    echo state $state: cmc off vbcm
    set op_ok = 0
  end

  foreach loop dm1 dm2 cm1 cm2
    * voltage injection
    alter vx_$loop ac = 1
    ac dec 20 10 1g
    alter vx_$loop ac = 0
    let v_dm1 = v(v1_p)
    let i_dm1 = i(epr_dm1_p)
    let v_dm2 = v(res_p)
    let i_dm2 = i(epr_dm2_p)
    let v_cm1 = v(g1)
    let i_cm1 = i(epr_cm1)
    let v_cm2 = v(g2)
    let i_cm2 = i(epr_cm2)
    let v_inj = v_$loop
    let i_inj = i_$loop
    set first = $curplot

    * current injection
    alter vy_$loop ac = 1
    ac dec 20 10 1g
    alter vy_$loop ac = 0
    let v_dm1 = v(v1_p)
    let i_dm1 = i(epr_dm1_p)
    let v_dm2 = v(res_p)
    let i_dm2 = i(epr_dm2_p)
    let v_cm1 = v(g1)
    let i_cm1 = i(epr_cm1)
    let v_cm2 = v(g2)
    let i_cm2 = i(epr_cm2)
    let v2 = v_$loop
    let i2 = i_$loop
    let v1 = {$first}.v_inj
    let i1 = {$first}.i_inj

    * Tian's loop gain, positive for negative feedback
    let t = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
    let tm = mag(t)
    let tp = 180/pi*cph(t)
    * loop gain for the datasheet's plot
    wrdata loop_{$state}_{$loop}.dat tm tp

    * The loop must be in phase at DC and cross unity exactly once, so the points
    * above unity must be the first ones of the sweep. The margin is read at that
    * crossing from the unwrapped phase.
    let fc = -1
    let pm = -1000
    let above = tm gt 1
    let points = length(above)
    let count = mean(above)*points
    let spread = mean(above*vector(points))*points
    if real(t[0]) > 0 and count > 0 and count < points and abs(spread - count*(count - 1)/2) < 0.5
      meas ac fc when tm=1 fall=1
      meas ac phase_c find tp when tm=1 fall=1
      let pm = 180 + phase_c
    end
    if $op_ok = 0
      let pm = -1000
    end
    set pm_{$state}_{$loop} = $&pm
    echo state $state loop $loop: crossover $&fc Hz, margin $&pm deg
  end
end

* FIGURES
* A figure covers two states and keeps the worse. A missing margin prints nothing.
compose sample1 values $pm_0_dm1 $pm_1_dm1
compose amplify1 values $pm_2_dm1 $pm_3_dm1
compose common1 values $pm_0_cm1 $pm_1_cm1 $pm_2_cm1 $pm_3_cm1
compose sample2 values $pm_0_dm2 $pm_2_dm2
compose average2 values $pm_1_dm2 $pm_3_dm2
compose common2 values $pm_0_cm2 $pm_1_cm2 $pm_2_cm2 $pm_3_cm2
let worst = vecmin(sample1)
if worst > -900
  let pm_amp1_sample_deg = worst
  print pm_amp1_sample_deg
else
  echo no margin for amp1_sample
end
let worst = vecmin(amplify1)
if worst > -900
  let pm_amp1_amplify_deg = worst
  print pm_amp1_amplify_deg
else
  echo no margin for amp1_amplify
end
let worst = vecmin(common1)
if worst > -900
  let pm_amp1_cm_deg = worst
  print pm_amp1_cm_deg
else
  echo no margin for amp1_cm
end
let worst = vecmin(sample2)
if worst > -900
  let pm_amp2_sample_deg = worst
  print pm_amp2_sample_deg
else
  echo no margin for amp2_sample
end
let worst = vecmin(average2)
if worst > -900
  let pm_amp2_average_deg = worst
  print pm_amp2_average_deg
else
  echo no margin for amp2_average
end
let worst = vecmin(common2)
if worst > -900
  let pm_amp2_cm_deg = worst
  print pm_amp2_cm_deg
else
  echo no margin for amp2_cm
end
.endc
.end
