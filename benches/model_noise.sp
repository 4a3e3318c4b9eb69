MIDCA model characterisation: noise frozen by each sampling event

.param slow=0
.param ibias={5u/(1+3*slow)}

.include supplies.inc

* INPUT
vinp_src inp_src 0 {vcm} ac 1
vinn_src inn_src 0 {vcm}
rinp inp_src vinp 1k
rinn inn_src vinn 1k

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
xamp1 vdd 0 s1_n s1_p v1_p v1_n cmc1 ib1 ota
xcm1 vdd 0 v1_p v1_n cmc1 vcm vbcm off on on off off on cmfb
xsw1 vdd 0 vcm vrefp vrefn res_p res_n s1_p s1_n v1_p v1_n rst1 rst1_b smp1 smp1_b
+ fbc1 fbc1_b fbc2 fbc2_b c1a_up c1a_up_b off on c1b_dn c1b_dn_b off on
+ c2a_up c2a_up_b off on c2b_dn c2b_dn_b off on init init_b mdac_sw

* AVERAGING STAGE
xsampler vdd 0 vinp vinn c4_p c4_n trk trk_b sampler
xamp2 vdd 0 s2_n s2_p res_p res_n cmc2 ib2 ota
xcm2 vdd 0 res_p res_n cmc2 vcm vbcm off on on off off on cmfb
xsw2 vdd 0 vcm v1_p v1_n s2_p s2_n res_p res_n c4_p c4_n rst2 rst2_b smp2 smp2_b
+ fb4 fb4_b c3l c3l_b c3s c3s_b init init_b avg_sw

* COMPARATOR LOAD
icmp_hi vdd ib_hi {ibias/2}
icmp_lo vdd ib_lo {ibias/2}
xladder vdd 0 vrefp vrefn tap_hi tap_lo refladder
xhi vdd 0 res_p res_n tap_hi tap_lo off hi hi_b ib_hi comparator
xlo vdd 0 res_p res_n tap_lo tap_hi off lo lo_b ib_lo comparator

* OPERATING POINT
* As in the loop bench: a summing node in feedback and cmc have no DC path, so
* for the operating point only each summing node follows its own output
* differentially around vcm, and each cmc puts its outputs' common mode at
* vcm. Both act through 1e12 H, a short at DC and open from 10 Hz on.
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
lcm1 d1 cmc1 1e12
rsense2_p res_p m2 1g
rsense2_n res_n m2 1g
ecm2 d2 0 vol='v(vbcm) + 100*(v(m2) - v(vcm))'
lcm2 d2 cmc2 1e12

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

* FROZEN ERRORS
* The differential voltage that each opening switch leaves on its capacitors,
* as it reaches the held input or the residue.
* p1, as rst1 opens: across C1 and C2, amp2's output to amp1's summing node
esample sample 0 vol='v(res_p) - v(s1_p) - v(res_n) + v(s1_n)'
* track, as rst2 opens: across C4, the input to amp2's summing node
etrack track 0 vol='v(c4_p) - v(s2_p) - v(c4_n) + v(s2_n)'
* p2, as rst2 opens: the charge of amp2's summing node over C4, C3 being half of C4
erelease release 0 vol='v(s2_p) - v(c4_p) - v(s2_n) + v(c4_n) + 0.5*(v(xsw2.s3p) - v(xsw2.l3p) - v(xsw2.s3n) + v(xsw2.l3n))'
* p3, as c3s opens: across C3
ec3 c3 0 vol='v(xsw2.s3p) - v(xsw2.l3p) - v(xsw2.s3n) + v(xsw2.l3n)'

.options rshunt=1e14

.control
set supply = "$&supply"
* STATES
* 0: track, 1: p1, 2: p2, 3: p3, each with the error that its opening switch freezes
set errors = ( track sample release c3 )
foreach state 0 1 2 3
  foreach control trk rst1 smp1 fbc1 fbc2 c1a_up c1b_dn c2a_up c2b_dn rst2 smp2 fb4 c3l c3s
    alter v$control dc = 0
    alter v{$control}_b dc = $supply
  end
  if $state = 0
    set closed = ( trk rst1 smp1 rst2 )
    set error = track
  end
  if $state = 1
    set closed = ( rst1 smp1 fb4 )
    set error = sample
  end
  if $state = 2
    set closed = ( fbc2 c1a_up c1b_dn rst2 smp2 c3l c3s )
    set error = release
  end
  if $state = 3
    set closed = ( fbc1 c2a_up c2b_dn fb4 c3l c3s )
    set error = c3
  end
  foreach control $closed
    alter v$control dc = $supply
    alter v{$control}_b dc = 0
  end
  op
  * A latched or starved OTA shows as its outputs off vcm.
  if abs((v(v1_p) + v(v1_n))/2 - vcm) gt 0.05 or abs((v(res_p) + v(res_n))/2 - vcm) gt 0.05
    echo state $state: output common mode off vcm
  else
    * Each noise analysis leaves its integrated plot current.
    noise v($error) vinp_src dec 20 10 100g
    let {$error}_noise_v = onoise_total
    print {$error}_noise_v
  end
end
.endc
.csparam supply={vdd}
.end
