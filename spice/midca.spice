* MIDCA top level: analog core, sequencer in d_cosim, drivers

.subckt midca vdd vss vinp vinn vrefp vrefn vcm clk rst_n speed
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid ovr track

* SEQUENCER
* The bridges' thresholds follow the supply, because vdd moves with the corner.
abridge_in [clk rst_n speed hi lo] [d_clk d_rst_n d_speed d_hi d_lo] bridge_in
.model bridge_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=50p fall_delay=50p
aseq [d_clk d_rst_n d_speed d_hi d_lo]
+ [d_trk d_rst2 d_smp2 d_fb4 d_c3l d_c3s d_rst1 d_smp1 d_fbc1 d_fbc2 d_c1a_up d_c1a_dn d_c1b_up d_c1b_dn d_c2a_up d_c2a_dn d_c2b_up d_c2b_dn d_phi_a d_phi_b d_latch d_init d_slow d_track d_valid d_ovr d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7 d_dout8 d_dout9] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/midca_seq_cosim"]
abridge_out [d_trk d_rst2 d_smp2 d_fb4 d_c3l d_c3s d_rst1 d_smp1 d_fbc1 d_fbc2 d_c1a_up d_c1a_dn d_c1b_up d_c1b_dn d_c2a_up d_c2a_dn d_c2b_up d_c2b_dn d_phi_a d_phi_b d_latch d_init d_slow d_track d_valid d_ovr d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7 d_dout8 d_dout9]
+ [s_trk s_rst2 s_smp2 s_fb4 s_c3l s_c3s s_rst1 s_smp1 s_fbc1 s_fbc2 s_c1a_up s_c1a_dn s_c1b_up s_c1b_dn s_c2a_up s_c2a_dn s_c2b_up s_c2b_dn s_phi_a s_phi_b s_latch s_init s_slow track valid ovr dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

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

* BIAS AND REFERENCE TAPS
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
* lo compares against the swapped taps, so its threshold is -Vref/4
xhi vdd vss res_p res_n tap_hi tap_lo latch hi hi_b ib_hi comparator
xlo vdd vss res_p res_n tap_lo tap_hi latch lo lo_b ib_lo comparator
.ends midca
