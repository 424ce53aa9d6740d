.subckt encoder_cosim C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 Z
+ K OU DCLK RST_N D0 D1 D2 D3 D4 D5 OVR UNR VDDL VSS

* INPUT BRIDGES
Ain [ %vd(C0 VSS) %vd(C1 VSS) %vd(C2 VSS) %vd(C3 VSS) %vd(C4 VSS) %vd(C5 VSS)
+ %vd(C6 VSS) %vd(C7 VSS) %vd(C8 VSS) %vd(C9 VSS) %vd(C10 VSS) %vd(C11 VSS)
+ %vd(C12 VSS) %vd(C13 VSS) %vd(C14 VSS) %vd(C15 VSS) %vd(Z VSS) %vd(K VSS)
+ %vd(OU VSS) %vd(DCLK VSS) %vd(RST_N VSS) ]
+ [ c0_dig c1_dig c2_dig c3_dig c4_dig c5_dig c6_dig c7_dig c8_dig c9_dig
+ c10_dig c11_dig c12_dig c13_dig c14_dig c15_dig z_dig k_dig ou_dig dclk_dig
+ rst_n_dig ] encoder_sense
.model encoder_sense adc_bridge in_low={vddl/2} in_high={vddl/2}
+ rise_delay=10p fall_delay=10p

* flop pin and route from each converter, estimated
Cw_c0 C0 VSS 10f
Cw_c1 C1 VSS 10f
Cw_c2 C2 VSS 10f
Cw_c3 C3 VSS 10f
Cw_c4 C4 VSS 10f
Cw_c5 C5 VSS 10f
Cw_c6 C6 VSS 10f
Cw_c7 C7 VSS 10f
Cw_c8 C8 VSS 10f
Cw_c9 C9 VSS 10f
Cw_c10 C10 VSS 10f
Cw_c11 C11 VSS 10f
Cw_c12 C12 VSS 10f
Cw_c13 C13 VSS 10f
Cw_c14 C14 VSS 10f
Cw_c15 C15 VSS 10f
Cw_z Z VSS 10f
Cw_k K VSS 10f
Cw_ou OU VSS 10f
Cw_dclk DCLK VSS 10f
Cw_rst_n RST_N VSS 10f

* ENCODER
* The vvp file is built by make rtl. The 100 ps delay stands in for the
* output flops' clock to Q, and d_cosim would otherwise use 1 ns.
Aencoder [ c0_dig c1_dig c2_dig c3_dig c4_dig c5_dig c6_dig c7_dig c8_dig
+ c9_dig c10_dig c11_dig c12_dig c13_dig c14_dig c15_dig z_dig k_dig ou_dig
+ dclk_dig rst_n_dig ]
+ [ d0_dig d1_dig d2_dig d3_dig d4_dig d5_dig ovr_dig unr_dig ] encoder_rtl
.model encoder_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/encoder/quafold_encoder_cosim.vvp"] delay=100p

* OUTPUT BRIDGES
Aout [ d0_dig d1_dig d2_dig d3_dig d4_dig d5_dig ovr_dig unr_dig ]
+ [ %vd(D0 VSS) %vd(D1 VSS) %vd(D2 VSS) %vd(D3 VSS) %vd(D4 VSS) %vd(D5 VSS)
+ %vd(OVR VSS) %vd(UNR VSS) ] encoder_drive
.model encoder_drive dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2}
+ t_rise=30p t_fall=30p

.ends encoder_cosim
