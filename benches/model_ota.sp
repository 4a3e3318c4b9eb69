MIDCA model characterisation: OTA open-loop gain for the settling time constant

.param slow=0
.param ibias={5u/(1+3*slow)}

.include supplies.inc

* BIAS
iota vdd ib {ibias}
ibcm vdd vbcm {ibias}
xbcm vbcm vbcm 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OTA WITH ITS CMFB
* As in the OTA gain bench: the CMFB in its phi_b state and 1 pF on each output.
voff off 0 0
von on 0 {vdd}
xota vdd 0 inp inn outp outn cmc ib ota
xcm vdd 0 outp outn cmc vcm vbcm off on on off off on cmfb
cloadp outp 0 1p
cloadn outn 0 1p

* DC FEEDBACK
* Holds the outputs at vcm through 1e12 H, so the loop is open from 10 Hz.
eip qp 0 vol='v(vcm) - (v(outp) - v(outn))/2'
ein qn 0 vol='v(vcm) + (v(outp) - v(outn))/2'
lip qp inp 1e12
lin qn inn 1e12
rsensep outp mid 1g
rsensen outn mid 1g
ecm qc 0 vol='v(vbcm) + 100*(v(mid) - v(vcm))'
lcm qc cmc 1e12

* DRIVE
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
cacp acp inp 1
cacn acn inn 1

.options rshunt=1e14

.control
op
let held = abs(v(outp) - v(outn)) lt 1m and abs((v(outp) + v(outn))/2 - v(vcm)) lt 10m
if held
  ac dec 20 10 10g
  wrdata model_ota_ac.dat real(v(outp) - v(outn)) imag(v(outp) - v(outn))
else
  echo output not held at vcm
end
.endc
.end
