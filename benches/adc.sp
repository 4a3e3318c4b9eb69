MIDCA whole converter: six DC inputs at 100 kS/s and 25 kS/s

.include ../spice/core.spice
.include ../spice/midca.spice

.include supplies.inc
.include converter.inc

* RESET AND SPEED
* speed rises in the middle of the fourth conversion, so that conversion
* must finish at 100 kS/s on the full bias.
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

* KLU is faster here than the default solver. An 8 ns step limit samples
* every half period of clk at least twice, so no edge is lost. 4 ns gave the
* same codes and figures with 27% more time points.
.options method=gear klu
.tran 1n 172.5u 0 8n

.end
