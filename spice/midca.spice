* MIDCA top level: analog core, sequencer in d_cosim, switch drivers

.subckt midca vdd vss vinp vinn vrefp vrefn vcm clk rst_n speed
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid ovr track

* SEQUENCER
* Equal bridge thresholds: a clk edge through an unknown level would give
* the logic a second posedge. The d_cosim shim lists the top bit first.
abridge_in [lo hi speed rst_n clk] [lo_d hi_d speed_d rst_n_d clk_d] midca_to_logic
aseq [lo_d hi_d speed_d rst_n_d clk_d]
+ [
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d
+ dout0_d ovr_d valid_d track_d slow_d init_d latch_d phi_b_d phi_a_d
+ c2b_dn_d c2b_up_d c2a_dn_d c2a_up_d c1b_dn_d c1b_up_d c1a_dn_d c1a_up_d fbc2_d
+ fbc1_d smp1_d rst1_d c3s_d c3l_d fb4_d smp2_d rst2_d trk_d
+ ] midca_logic
abridge_out [
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d
+ dout0_d ovr_d valid_d track_d slow_d init_d latch_d phi_b_d phi_a_d
+ c2b_dn_d c2b_up_d c2a_dn_d c2a_up_d c1b_dn_d c1b_up_d c1a_dn_d c1a_up_d fbc2_d
+ fbc1_d smp1_d rst1_d c3s_d c3l_d fb4_d smp2_d rst2_d trk_d
+ ] [
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1
+ dout0 ovr valid track s_slow s_init s_latch s_phi_b s_phi_a
+ s_c2b_dn s_c2b_up s_c2a_dn s_c2a_up s_c1b_dn s_c1b_up s_c1a_dn s_c1a_up s_fbc2
+ s_fbc1 s_smp1 s_rst1 s_c3s s_c3l s_fb4 s_smp2 s_rst2 s_trk
+ ] midca_to_analog
.model midca_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/midca_seq_cosim.vvp"]
.model midca_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model midca_to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

* SWITCH DRIVERS
xdrv_trk vdd vss s_trk trk trk_b clkdrv
xdrv_rst2 vdd vss s_rst2 rst2 rst2_b clkdrv
xdrv_smp2 vdd vss s_smp2 smp2 smp2_b clkdrv
xdrv_fb4 vdd vss s_fb4 fb4 fb4_b clkdrv
xdrv_c3l vdd vss s_c3l c3l c3l_b clkdrv
xdrv_c3s vdd vss s_c3s c3s c3s_b clkdrv
xdrv_rst1 vdd vss s_rst1 rst1 rst1_b clkdrv
xdrv_smp1 vdd vss s_smp1 smp1 smp1_b clkdrv
xdrv_fbc1 vdd vss s_fbc1 fbc1 fbc1_b clkdrv
xdrv_fbc2 vdd vss s_fbc2 fbc2 fbc2_b clkdrv
xdrv_c1a_up vdd vss s_c1a_up c1a_up c1a_up_b clkdrv
xdrv_c1a_dn vdd vss s_c1a_dn c1a_dn c1a_dn_b clkdrv
xdrv_c1b_up vdd vss s_c1b_up c1b_up c1b_up_b clkdrv
xdrv_c1b_dn vdd vss s_c1b_dn c1b_dn c1b_dn_b clkdrv
xdrv_c2a_up vdd vss s_c2a_up c2a_up c2a_up_b clkdrv
xdrv_c2a_dn vdd vss s_c2a_dn c2a_dn c2a_dn_b clkdrv
xdrv_c2b_up vdd vss s_c2b_up c2b_up c2b_up_b clkdrv
xdrv_c2b_dn vdd vss s_c2b_dn c2b_dn c2b_dn_b clkdrv
xdrv_phi_a vdd vss s_phi_a phi_a phi_a_b clkdrv
xdrv_phi_b vdd vss s_phi_b phi_b phi_b_b clkdrv
xdrv_latch vdd vss s_latch latch latch_b clkdrv
xdrv_init vdd vss s_init init init_b clkdrv
xdrv_slow vdd vss s_slow slow slow_b clkdrv

* BIAS AND THRESHOLD TAPS
xbias vdd vss slow ib_amp1 ib_amp2 ib_hi ib_lo vbcm bias
xladder vdd vss vrefp vrefn tap_hi tap_lo refladder

* CELL
xsampler vdd vss vinp vinn c4p c4n trk trk_b sampler
xmdac vdd vss vcm vrefp vrefn vbcm ib_amp1 res_p res_n v1_p v1_n
+ rst1 rst1_b smp1 smp1_b fbc1 fbc1_b fbc2 fbc2_b
+ c1a_up c1a_up_b c1a_dn c1a_dn_b c1b_up c1b_up_b c1b_dn c1b_dn_b
+ c2a_up c2a_up_b c2a_dn c2a_dn_b c2b_up c2b_up_b c2b_dn c2b_dn_b
+ init init_b phi_a phi_a_b phi_b phi_b_b mdac
xavg vdd vss vcm vbcm ib_amp2 v1_p v1_n res_p res_n c4p c4n
+ rst2 rst2_b smp2 smp2_b fb4 fb4_b c3l c3l_b c3s c3s_b init init_b
+ phi_a phi_a_b phi_b phi_b_b avg

* COMPARATORS
* lo sees the taps swapped, so its threshold is -Vref/4
xhi vdd vss res_p res_n tap_hi tap_lo latch hi hi_b ib_hi comparator
xlo vdd vss res_p res_n tap_lo tap_hi latch lo lo_b ib_lo comparator
.ends midca
