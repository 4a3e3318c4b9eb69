MIDCA model characterisation: kT/C of the input sampled onto C4

.include supplies.inc

* SOURCE
vinp_src inp_src 0 {vcm} ac 1
vinn_src inn_src 0 {vcm}
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* SAMPLER INTO C4
* Tracking, with amp2's summing nodes held at vcm; the reset's own noise is
* counted with the OTA.
vtrk trk 0 {vdd}
vtrk_b trk_b 0 0
xsampler vdd 0 vinp vinn c4p c4n trk trk_b sampler
xc41p vcm c4p sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
xc42p vcm c4p sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
xc41n vcm c4n sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
xc42n vcm c4n sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1

.control
noise v(c4p, c4n) vinp_src dec 20 1 100g
setplot noise2
let track_noise_v = onoise_total
print track_noise_v
.endc
.end
