MIDCA power-up: supply ramp from 0 V with no initial conditions, then one code

.include ../spice/core.spice
.include ../spice/midca.spice

* SUPPLIES AND REFERENCE
* The reference is up before the supply, as the chip's would be.
vdd vdd_src 0 pwl(0 0 10u {vdd})
rdd vdd_src vdd 1
.include reference.inc
.include converter.inc

* RESET AND SPEED
vrst rst_src 0 pwl(0 0 15u 0 15.001u {vdd})
rrst rst_src rst_n 1k
vspeed speed_src 0 0
rspeed speed_src speed 1k

* INPUT
vinp_src inp_src 0 {vcm+0.1}
vinn_src inn_src 0 {vcm-0.1}
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* No operating point: every node starts at 0 V.
.options method=gear klu
.tran 1n 36.5u 0 4n uic

.end
