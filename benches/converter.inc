* CLOCK
* 25.6 MHz with 0.7 ns edges through 50 ohm. A tanh of a sine has no
* breakpoints, so the solver does not cluster points at four pulse corners
* in every period. The step limit of the deck must stay well below a half
* period so that no edge is stepped over.
bclk clk_src 0 v = {vdd/2} * (1 + tanh(20 * sin(2 * pi * 25.6e6 * time)))
rclk clk_src clk 50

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

* RECORD
.control
* With any XSPICE A device in the circuit ngspice cuts the truncation error
* tolerance trtol from 7 to 1 for every device. The A devices here are the
* bridges and the sequencer, which hold no analog state, so the transistors
* keep the default of 7 that the stage and loop benches use. At 1 the first
* 10 us of the adc bench took 1.6 times as long (6730 against 3789 accepted
* points at tt).
set xtrtol=7
save v(vinp) v(vinn) v(track) v(valid) v(ovr) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) i(vdd)
run
let vin = v(vinp) - v(vinn)
let idd = -i(vdd)
wrdata adc.dat vin v(track) v(valid) v(ovr) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) idd
.endc
