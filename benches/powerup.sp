MIDCA power-up: supply ramp from 0 V with no initial conditions, then one code

.include ../spice/mdac.spice
.include ../spice/avg.spice
.include ../spice/midca.spice

* SUPPLIES AND REFERENCE
* The reference is up before the supply, as the chip's would be.
vdd vdd_src 0 pwl(0 0 10u {vdd})
rdd vdd_src vdd 1
vrefp_src refp_src 0 {vcm+vref/2}
vrefn_src refn_src 0 {vcm-vref/2}
vcm_src cm_src 0 {vcm}
rrefp refp_src vrefp 50
rrefn refn_src vrefn 50
rcm cm_src vcm 50
cdecp vrefp 0 100p
cdecn vrefn 0 100p
cdecm vcm 0 100p

* CLOCK, RESET AND SPEED
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n 19.03125n 39.0625n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 15u 0 15.001u {vdd})
rrst rst_src rst_n 1k
vspeed speed_src 0 0
rspeed speed_src speed 1k

* INPUT
vinp_src inp_src 0 {vcm+0.1}
vinn_src inn_src 0 {vcm-0.1}
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* CONVERTER
xadc vdd 0 vinp vinn vrefp vrefn vcm clk rst_n speed
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid ovr track midca

* OUTPUT LOADS
cl9 dout9 0 10f
cl8 dout8 0 10f
cl7 dout7 0 10f
cl6 dout6 0 10f
cl5 dout5 0 10f
cl4 dout4 0 10f
cl3 dout3 0 10f
cl2 dout2 0 10f
cl1 dout1 0 10f
cl0 dout0 0 10f
clv valid 0 10f
clo ovr 0 10f
clt track 0 10f

* No operating point: every node starts at 0 V.
.options method=gear
.tran 1n 36.5u 0 40n uic

.control
save v(vinp) v(vinn) v(track) v(valid) v(ovr) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) i(vdd)
run
let vin = v(vinp) - v(vinn)
let idd = -i(vdd)
wrdata adc.dat vin v(track) v(valid) v(ovr) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) idd
.endc
.end
