* vrefp is the worst mirror difference and comes before op
.subckt stage vdd vss vrefp op on vip vin sp sn
C1 sp vrefp 0.11f
C2 sn vrefp 0.2f
C3 sp op 2.06f
C4 sn on 2.0f
C5 sp vip 0.01f
C6 sn vin 0.01f
.ends
