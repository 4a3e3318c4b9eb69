* a capacitor value that is no number
.subckt stage vdd vss vip vin sp sn
C1 sp vip 0.2f
C2 sn vin lots
.ends
