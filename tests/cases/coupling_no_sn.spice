* the negative summing node is missing
.subckt stage vdd vss vip vin sp
C1 sp vip 0.2f
C2 sp vin 0.2f
.ends
