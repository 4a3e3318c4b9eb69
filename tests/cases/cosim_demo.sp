MIDCA sequencer in d_cosim (Icarus), driven through bridges

* SUPPLY AND STIMULUS
vclk clk_src 0 pulse(0 1.8 10n 0.5n 0.5n 19.03125n 39.0625n)
rclk clk_src clk 50
cclk clk 0 20f
vrst rst_n 0 pwl(0 0 200n 0 200.5n 1.8)
vspeed speed 0 0
vlo lo 0 1.8
* hi rises inside the second conversion, so its early digits are 0 and its late ones +1
vhi hi 0 pwl(0 0 15.4u 0 15.4005u 1.8)

* LOGIC
* One threshold, because a band between in_low and in_high gives x, and a clk
* that passes through x makes two posedges in Verilog.
.model to_logic adc_bridge in_low=0.9 in_high=0.9
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9
.model sequencer d_cosim simulation="ivlng" sim_args=["build/rtl/midca_seq_cosim.vvp"]

abridge_in [lo hi speed rst_n clk] [lo_d hi_d speed_d rst_n_d clk_d] to_logic
aseq [lo_d hi_d speed_d rst_n_d clk_d]
+ [dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+  ovr_d valid_d track_d slow_d init_d latch_d phi_b_d phi_a_d
+  c2b_dn_d c2b_up_d c2a_dn_d c2a_up_d c1b_dn_d c1b_up_d c1a_dn_d c1a_up_d
+  fbc2_d fbc1_d smp1_d rst1_d c3s_d c3l_d fb4_d smp2_d rst2_d trk_d] sequencer
abridge_out
+ [dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+  ovr_d valid_d slow_d init_d latch_d trk_d rst1_d smp1_d]
+ [dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+  ovr valid slow init latch trk rst1 smp1] to_analog

.control
save clk valid ovr slow init latch trk rst1 smp1 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
tran 0.5n 30u

* timing of the first conversion
meas tran t_init_low when v(init)=0.9 fall=1
meas tran t_first_latch when v(latch)=0.9 rise=1
meas tran t_trk_open when v(trk)=0.9 fall=1
meas tran t_rst1_open when v(rst1)=0.9 fall=1
meas tran t_smp1_open when v(smp1)=0.9 fall=1

* first valid strobe and the code it carries
meas tran t_valid when v(valid)=0.9 rise=1
meas tran t_valid_end when v(valid)=0.9 fall=1
let t_read = t_valid + 10n
meas tran v_dout9 find v(dout9) at=$&t_read
meas tran v_dout8 find v(dout8) at=$&t_read
meas tran v_dout7 find v(dout7) at=$&t_read
meas tran v_dout6 find v(dout6) at=$&t_read
meas tran v_dout5 find v(dout5) at=$&t_read
meas tran v_dout4 find v(dout4) at=$&t_read
meas tran v_dout3 find v(dout3) at=$&t_read
meas tran v_dout2 find v(dout2) at=$&t_read
meas tran v_dout1 find v(dout1) at=$&t_read
meas tran v_dout0 find v(dout0) at=$&t_read
meas tran v_ovr find v(ovr) at=$&t_read
meas tran v_slow find v(slow) at=$&t_read

let code = 512*(v_dout9 gt 0.9) + 256*(v_dout8 gt 0.9) + 128*(v_dout7 gt 0.9) + 64*(v_dout6 gt 0.9)
+ + 32*(v_dout5 gt 0.9) + 16*(v_dout4 gt 0.9) + 8*(v_dout3 gt 0.9) + 4*(v_dout2 gt 0.9)
+ + 2*(v_dout1 gt 0.9) + (v_dout0 gt 0.9)
let strobe_ns = (t_valid_end - t_valid)/1n
let early_ns = (t_smp1_open - t_rst1_open)/1n
echo "first valid at $&t_valid s, strobe $&strobe_ns ns"
echo "code at first valid $&code (expected 528), ovr $&v_ovr V, slow $&v_slow V"
echo "rst1 opens $&early_ns ns before smp1 (expected 39.06)"

* first valid is the second conversion, 512 clk after init falls
let valid_delay_clk = (t_valid - t_init_low)*25.6e6
echo "first valid $&valid_delay_clk clk after init falls (expected 512)"
if code = 528 & abs(valid_delay_clk - 512) lt 0.1 & abs(strobe_ns - 39.0625) lt 1 & abs(early_ns - 39.0625) lt 1
  echo "cosim demo: pass"
else
  echo "cosim demo: FAIL"
end
.endc

.end
