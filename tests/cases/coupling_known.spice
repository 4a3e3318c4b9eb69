* known couplings: sp to vip in two parts and both unit styles
.subckt stage vdd vss vip vin op on vrefp sp sn
C1 sp vip 0.2f
C2 vip sp 1.0e-16
C3 sp vin 0.05f
C4 sn vin 0.3f
C5 sn vip 100a
C6 sp op 2.0f
C7 sn on 1.94f
C8 sp vrefp 0.1f
C9 sn vrefp 0.02f
C10 sp vss 12.0f
C11 sn vss 9.0f
.ends
