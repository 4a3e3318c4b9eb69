MIDCA whole converter: six DC inputs at 100 kS/s and 25 kS/s

.include ../spice/mdac.spice
.include ../spice/avg.spice
.include ../spice/midca.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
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
* speed rises in the middle of the fourth conversion, so that conversion
* must finish at 100 kS/s on the full bias.
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n 19.03125n 39.0625n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 1u 0 1.001u {vdd})
rrst rst_src rst_n 1k
vspeed speed_src 0 pwl(0 0 46.1u 0 46.101u {vdd})
rspeed speed_src speed 1k

* INPUT
* Each input is applied half a conversion before the conversion that samples it.
vinp_src inp_src 0 pwl(0 {vcm-0.28525}
+ 16.1u {vcm-0.28525} 16.101u {vcm-0.10565}
+ 26.1u {vcm-0.10565} 26.101u {vcm+0.06685}
+ 36.1u {vcm+0.06685} 36.101u {vcm+0.28525}
+ 46.1u {vcm+0.28525} 46.101u {vcm-0.19855}
+ 111.1u {vcm-0.19855} 111.101u {vcm+0.17615})
vinn_src inn_src 0 pwl(0 {vcm+0.28525}
+ 16.1u {vcm+0.28525} 16.101u {vcm+0.10565}
+ 26.1u {vcm+0.10565} 26.101u {vcm-0.06685}
+ 36.1u {vcm-0.06685} 36.101u {vcm-0.28525}
+ 46.1u {vcm-0.28525} 46.101u {vcm+0.19855}
+ 111.1u {vcm+0.19855} 111.101u {vcm-0.17615})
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

* A 40 ns step limit: the clk edges are breakpoints of their own, so none is missed.
.options method=gear
.tran 1n 172.5u 0 40n

.control
save v(vinp) v(vinn) v(track) v(valid) v(ovr) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) i(vdd)
run
let vin = v(vinp) - v(vinn)
let idd = -i(vdd)
wrdata adc.dat vin v(track) v(valid) v(ovr) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) idd
.endc
.end
