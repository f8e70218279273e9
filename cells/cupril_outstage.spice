* Cupril output stage
.subckt cupril_outstage ce src src_b snk snk_b pd pd_b tp0 tp1 tp2 tp3 tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 tnb0 tnb1 tnb2 tnb3 source_reference sink_reference source_cascode sink_cascode ready vdd vss

* line switches close once the bias reports ready
xm_ready_invert_n_0 ready_b ready m_ready_invert_n_1 vss sg13_lv_nmos w=0.15u l=0.13u ; off in PD, stacked against leakage
xm_ready_invert_n_1 m_ready_invert_n_1 ready vss vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xp_ready_invert ready_b ready vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum

* Sink path
* sink trim, diode side
xm_sink_trim_diode0 sink_reference sink_reference vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; 4 LSB unit, 2.4 um2 an LSB for 1.4 mV sigma(Vth), L=16 for 2% off-state leakage at fast_hot
xm_sink_trim_diode1 sink_reference sink_reference vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_sink_trim_diode2 sink_reference sink_reference vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_sink_trim_diode3 sink_reference sink_reference vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_sink_trim_diode4 sink_reference sink_reference vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_sink_trim_diode5 sink_reference sink_reference vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_sink_trim_diode6 sink_reference sink_reference vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_sink_trim_diode7 sink_reference sink_reference vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_sink_trim_diode8 sink_reference sink_reference vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_sink_trim_diode_branch0 sink_reference sink_diode_gate0 vdd vdd sg13_lv_pmos w=0.15u l=16u ; 1 LSB, removed by bit 0
xm_sink_trim_diode_branch1 sink_reference sink_diode_gate1 vdd vdd sg13_lv_pmos w=0.3u l=16u ng=2 ; 2 LSB, removed by bit 1
xm_sink_trim_diode_branch2 sink_reference sink_diode_gate2 vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; 4 LSB, removed by bit 2
xm_sink_trim_diode_branch3 sink_reference sink_diode_gate3 vdd vdd sg13_lv_pmos w=1.2u l=16u ng=8 ; 8 LSB, removed by bit 3
* sink trim, output side
xm_sink_trim_output0 sink_trim_drain sink_trim_gate vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; matches the diode unit
xm_sink_trim_output1 sink_trim_drain sink_trim_gate vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_sink_trim_output2 sink_trim_drain sink_trim_gate vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_sink_trim_output3 sink_trim_drain sink_trim_gate vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_sink_trim_output4 sink_trim_drain sink_trim_gate vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_sink_trim_output5 sink_trim_drain sink_trim_gate vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_sink_trim_output6 sink_trim_drain sink_trim_gate vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_sink_trim_output7 sink_trim_drain sink_trim_gate vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_sink_trim_output8 sink_trim_drain sink_trim_gate vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_sink_trim_output_branch0 sink_trim_drain sink_output_gate0 vdd vdd sg13_lv_pmos w=0.15u l=16u ; 1 LSB, added by bit 0
xm_sink_trim_output_branch1 sink_trim_drain sink_output_gate1 vdd vdd sg13_lv_pmos w=0.3u l=16u ng=2 ; 2 LSB, added by bit 1
xm_sink_trim_output_branch2 sink_trim_drain sink_output_gate2 vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; 4 LSB, added by bit 2
xm_sink_trim_output_branch3 sink_trim_drain sink_output_gate3 vdd vdd sg13_lv_pmos w=1.2u l=16u ng=8 ; 8 LSB, added by bit 3
* sink trim branch gates
xs_sink_diode_pass_n0 sink_diode_gate0 tnb0 sink_reference vss sg13_lv_nmos w=0.3u l=0.13u ; passes the diode node when it sits low
xs_sink_diode_pass_p0 sink_diode_gate0 tn0 sink_reference vdd sg13_lv_pmos w=0.15u l=4u ; long, leaks into the diode node when off
xs_sink_diode_off0 sink_diode_gate0 tnb0 vdd vdd sg13_lv_pmos w=0.15u l=4u ; long, leaks into the branch gate when off
xs_sink_output_pass_n0 sink_output_gate0 tn0 sink_trim_gate vss sg13_lv_nmos w=0.3u l=0.13u ; as diode side
xs_sink_output_pass_p0 sink_output_gate0 tnb0 sink_trim_gate vdd sg13_lv_pmos w=0.15u l=4u ; as diode side
xs_sink_output_off0 sink_output_gate0 tn0 vdd vdd sg13_lv_pmos w=0.15u l=4u ; as diode side
xs_sink_diode_pass_n1 sink_diode_gate1 tnb1 sink_reference vss sg13_lv_nmos w=0.3u l=0.13u ; passes the diode node when it sits low
xs_sink_diode_pass_p1 sink_diode_gate1 tn1 sink_reference vdd sg13_lv_pmos w=0.15u l=4u ; long, leaks into the diode node when off
xs_sink_diode_off1 sink_diode_gate1 tnb1 vdd vdd sg13_lv_pmos w=0.15u l=4u ; long, leaks into the branch gate when off
xs_sink_output_pass_n1 sink_output_gate1 tn1 sink_trim_gate vss sg13_lv_nmos w=0.3u l=0.13u ; as diode side
xs_sink_output_pass_p1 sink_output_gate1 tnb1 sink_trim_gate vdd sg13_lv_pmos w=0.15u l=4u ; as diode side
xs_sink_output_off1 sink_output_gate1 tn1 vdd vdd sg13_lv_pmos w=0.15u l=4u ; as diode side
xs_sink_diode_pass_n2 sink_diode_gate2 tnb2 sink_reference vss sg13_lv_nmos w=0.3u l=0.13u ; passes the diode node when it sits low
xs_sink_diode_pass_p2 sink_diode_gate2 tn2 sink_reference vdd sg13_lv_pmos w=0.15u l=4u ; long, leaks into the diode node when off
xs_sink_diode_off2 sink_diode_gate2 tnb2 vdd vdd sg13_lv_pmos w=0.15u l=4u ; long, leaks into the branch gate when off
xs_sink_output_pass_n2 sink_output_gate2 tn2 sink_trim_gate vss sg13_lv_nmos w=0.3u l=0.13u ; as diode side
xs_sink_output_pass_p2 sink_output_gate2 tnb2 sink_trim_gate vdd sg13_lv_pmos w=0.15u l=4u ; as diode side
xs_sink_output_off2 sink_output_gate2 tn2 vdd vdd sg13_lv_pmos w=0.15u l=4u ; as diode side
xs_sink_diode_pass_n3 sink_diode_gate3 tnb3 sink_reference vss sg13_lv_nmos w=0.3u l=0.13u ; passes the diode node when it sits low
xs_sink_diode_pass_p3 sink_diode_gate3 tn3 sink_reference vdd sg13_lv_pmos w=0.15u l=4u ; long, leaks into the diode node when off
xs_sink_diode_off3 sink_diode_gate3 tnb3 vdd vdd sg13_lv_pmos w=0.15u l=4u ; long, leaks into the branch gate when off
xs_sink_output_pass_n3 sink_output_gate3 tn3 sink_trim_gate vss sg13_lv_nmos w=0.3u l=0.13u ; as diode side
xs_sink_output_pass_p3 sink_output_gate3 tnb3 sink_trim_gate vdd sg13_lv_pmos w=0.15u l=4u ; as diode side
xs_sink_output_off3 sink_output_gate3 tn3 vdd vdd sg13_lv_pmos w=0.15u l=4u ; as diode side
xs_sink_trim_hold_n sink_reference ready sink_trim_gate vss sg13_lv_nmos w=1u l=0.13u ; conducts while the line sits low, off at negative Vgs in PD
xs_sink_trim_hold_p sink_reference ready_b sink_trim_gate vdd sg13_lv_pmos w=0.15u l=1u ; conducts near VDD, long against leakage in PD
xs_sink_trim_stop_0 sink_trim_drain pd s_sink_trim_stop_1 vdd sg13_lv_pmos w=0.3u l=0.5u ; stops the stage current in PD on the drain side, so the channels stay at VDD and draw no gate current from the line
xs_sink_trim_stop_1 s_sink_trim_stop_1 pd sink_trim_out vdd sg13_lv_pmos w=0.3u l=0.5u ; in stack

* sink mirror, 1:20
xm_sink_input_cascode_0 sink_trim_out sink_cascode_bias m_sink_input_cascode_1 vss sg13_lv_nmos w=0.15u l=0.13u ; one finger of the output cascode, equal drain voltages on both sides
xm_sink_input_cascode_1 m_sink_input_cascode_1 sink_cascode_bias sink_input_drain vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_mirror_diode_0 sink_input_drain sink_trim_out m_sink_mirror_diode_1 vss sg13_lv_nmos w=0.3u l=0.13u ; short channel, corner_current.csv fast_hot nmos Vgs=0: 2.8e-10 A/um at L=0.13, 2.6e-09 at L=0.5
xm_sink_mirror_diode_1 m_sink_mirror_diode_1 sink_trim_out vss vss sg13_lv_nmos w=0.3u l=0.13u ; in stack
xm_sink_mirror_output_0 sink_drain sink_mirror_gate m_sink_mirror_output_1 vss sg13_lv_nmos w=6u l=0.13u ng=20 ; 20 diode fingers, small channel charge against kickback
xm_sink_mirror_output_1 m_sink_mirror_output_1 sink_mirror_gate vss vss sg13_lv_nmos w=6u l=0.13u ng=20 ; in stack
xs_sink_mirror_hold_n_0 sink_trim_out ready s_sink_mirror_hold_n_1 vss sg13_lv_nmos w=0.15u l=0.13u ; stacked, its leakage drains the line in PD
xs_sink_mirror_hold_n_1 s_sink_mirror_hold_n_1 ready sink_mirror_gate vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xs_sink_mirror_hold_p sink_trim_out ready_b sink_mirror_gate vdd sg13_lv_pmos w=0.5u l=1u ; off at negative Vgs in PD
xc_sink_mirror sink_mirror_gate vss cap_cmim w=50u l=50u ; 3.8 pF keeps the kickback near 0.3%

* sink cascode
xm_sink_cascode_0 ce sink_cascode_gate m_sink_cascode_1 vss sg13_lv_nmos w=3u l=0.13u ng=20 ; stacked for output resistance, L=0.13 for the highest threshold
xm_sink_cascode_1 m_sink_cascode_1 sink_cascode_gate sink_drain vss sg13_lv_nmos w=3u l=0.13u ng=20 ; in stack
xs_sink_on_n_0 sink_cascode_bias snk s_sink_on_n_1 vss sg13_lv_nmos w=0.15u l=0.13u ; stacked, its leakage drains the bias line in PD
xs_sink_on_n_1 s_sink_on_n_1 snk sink_cascode_gate vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xs_sink_on_p sink_cascode_bias snk_b sink_cascode_gate vdd sg13_lv_pmos w=0.3u l=0.13u ; carries the bias line when it sits high
xs_sink_off_0 sink_cascode_gate snk_b s_sink_off_1 vss sg13_lv_nmos w=0.15u l=0.13u ; stacked against leakage into the bias line
xs_sink_off_1 s_sink_off_1 snk_b vss vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xs_sink_pd_0 sink_cascode_gate pd s_sink_pd_1 vss sg13_lv_nmos w=0.15u l=0.13u ; as above
xs_sink_pd_1 s_sink_pd_1 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xs_sink_clamp m_sink_cascode_1 snk sink_clamp vdd sg13_lv_pmos w=0.15u l=1u ; lifts the middle node between packets so the upper device blocks CE leakage
xs_sink_clamp_pd sink_clamp pd vdd vdd sg13_lv_pmos w=0.15u l=1u ; no clamp current in PD

* sink cascode bias
xm_sink_bias_0 sink_cascode sink_cascode m_sink_bias_1 vss sg13_lv_nmos w=0.15u l=0.13u ; cascode finger replica at 14 times its density sets the mirror drain near 3.4 kT/q
xm_sink_bias_1 m_sink_bias_1 sink_cascode m_sink_bias_2 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_2 m_sink_bias_2 sink_cascode m_sink_bias_3 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_3 m_sink_bias_3 sink_cascode m_sink_bias_4 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_4 m_sink_bias_4 sink_cascode m_sink_bias_5 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_5 m_sink_bias_5 sink_cascode m_sink_bias_6 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_6 m_sink_bias_6 sink_cascode m_sink_bias_7 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_7 m_sink_bias_7 sink_cascode m_sink_bias_8 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_8 m_sink_bias_8 sink_cascode m_sink_bias_9 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_9 m_sink_bias_9 sink_cascode m_sink_bias_10 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_10 m_sink_bias_10 sink_cascode m_sink_bias_11 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_11 m_sink_bias_11 sink_cascode m_sink_bias_12 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_12 m_sink_bias_12 sink_cascode m_sink_bias_13 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_13 m_sink_bias_13 sink_cascode m_sink_bias_14 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_14 m_sink_bias_14 sink_cascode m_sink_bias_15 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_15 m_sink_bias_15 sink_cascode m_sink_bias_16 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_16 m_sink_bias_16 sink_cascode m_sink_bias_17 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_17 m_sink_bias_17 sink_cascode m_sink_bias_18 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_18 m_sink_bias_18 sink_cascode m_sink_bias_19 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_19 m_sink_bias_19 sink_cascode m_sink_bias_20 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_20 m_sink_bias_20 sink_cascode m_sink_bias_21 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_21 m_sink_bias_21 sink_cascode m_sink_bias_22 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_22 m_sink_bias_22 sink_cascode m_sink_bias_23 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_23 m_sink_bias_23 sink_cascode m_sink_bias_24 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_24 m_sink_bias_24 sink_cascode m_sink_bias_25 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_25 m_sink_bias_25 sink_cascode m_sink_bias_26 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_26 m_sink_bias_26 sink_cascode m_sink_bias_27 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_27 m_sink_bias_27 sink_cascode m_sink_bias_28 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_28 m_sink_bias_28 sink_cascode m_sink_bias_29 vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_sink_bias_29 m_sink_bias_29 sink_cascode vss vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xs_sink_bias_hold_n_0 sink_cascode ready s_sink_bias_hold_n_1 vss sg13_lv_nmos w=0.15u l=0.13u ; stacked, its leakage drains the line in PD
xs_sink_bias_hold_n_1 s_sink_bias_hold_n_1 ready sink_cascode_bias vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xs_sink_bias_hold_p sink_cascode ready_b sink_cascode_bias vdd sg13_lv_pmos w=0.5u l=1u ; off at negative Vgs in PD
xc_sink_cascode sink_cascode_bias vss cap_cmim w=35u l=35u ; 1.8 pF absorbs the cascode gate charge

* Source path
* source trim, diode side
xm_source_trim_diode0 source_reference source_reference vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; 4 LSB unit, 2.4 um2 an LSB for 1.4 mV sigma(Vth), L=16 for 2% off-state leakage at fast_hot
xm_source_trim_diode1 source_reference source_reference vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_source_trim_diode2 source_reference source_reference vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_source_trim_diode3 source_reference source_reference vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_source_trim_diode4 source_reference source_reference vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_source_trim_diode5 source_reference source_reference vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_source_trim_diode6 source_reference source_reference vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_source_trim_diode7 source_reference source_reference vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_source_trim_diode8 source_reference source_reference vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_source_trim_diode_branch0 source_reference source_diode_gate0 vdd vdd sg13_lv_pmos w=0.15u l=16u ; 1 LSB, removed by bit 0
xm_source_trim_diode_branch1 source_reference source_diode_gate1 vdd vdd sg13_lv_pmos w=0.3u l=16u ng=2 ; 2 LSB, removed by bit 1
xm_source_trim_diode_branch2 source_reference source_diode_gate2 vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; 4 LSB, removed by bit 2
xm_source_trim_diode_branch3 source_reference source_diode_gate3 vdd vdd sg13_lv_pmos w=1.2u l=16u ng=8 ; 8 LSB, removed by bit 3
* source trim, output side
xm_source_trim_output0 source_trim_drain source_trim_gate vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; matches the diode unit
xm_source_trim_output1 source_trim_drain source_trim_gate vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_source_trim_output2 source_trim_drain source_trim_gate vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_source_trim_output3 source_trim_drain source_trim_gate vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_source_trim_output4 source_trim_drain source_trim_gate vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_source_trim_output5 source_trim_drain source_trim_gate vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_source_trim_output6 source_trim_drain source_trim_gate vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_source_trim_output7 source_trim_drain source_trim_gate vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_source_trim_output8 source_trim_drain source_trim_gate vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; base unit
xm_source_trim_output_branch0 source_trim_drain source_output_gate0 vdd vdd sg13_lv_pmos w=0.15u l=16u ; 1 LSB, added by bit 0
xm_source_trim_output_branch1 source_trim_drain source_output_gate1 vdd vdd sg13_lv_pmos w=0.3u l=16u ng=2 ; 2 LSB, added by bit 1
xm_source_trim_output_branch2 source_trim_drain source_output_gate2 vdd vdd sg13_lv_pmos w=0.6u l=16u ng=4 ; 4 LSB, added by bit 2
xm_source_trim_output_branch3 source_trim_drain source_output_gate3 vdd vdd sg13_lv_pmos w=1.2u l=16u ng=8 ; 8 LSB, added by bit 3
* source trim branch gates
xs_source_diode_pass_n0 source_diode_gate0 tpb0 source_reference vss sg13_lv_nmos w=0.3u l=0.13u ; passes the diode node when it sits low
xs_source_diode_pass_p0 source_diode_gate0 tp0 source_reference vdd sg13_lv_pmos w=0.15u l=4u ; long, leaks into the diode node when off
xs_source_diode_off0 source_diode_gate0 tpb0 vdd vdd sg13_lv_pmos w=0.15u l=4u ; long, leaks into the branch gate when off
xs_source_output_pass_n0 source_output_gate0 tp0 source_trim_gate vss sg13_lv_nmos w=0.3u l=0.13u ; as diode side
xs_source_output_pass_p0 source_output_gate0 tpb0 source_trim_gate vdd sg13_lv_pmos w=0.15u l=4u ; as diode side
xs_source_output_off0 source_output_gate0 tp0 vdd vdd sg13_lv_pmos w=0.15u l=4u ; as diode side
xs_source_diode_pass_n1 source_diode_gate1 tpb1 source_reference vss sg13_lv_nmos w=0.3u l=0.13u ; passes the diode node when it sits low
xs_source_diode_pass_p1 source_diode_gate1 tp1 source_reference vdd sg13_lv_pmos w=0.15u l=4u ; long, leaks into the diode node when off
xs_source_diode_off1 source_diode_gate1 tpb1 vdd vdd sg13_lv_pmos w=0.15u l=4u ; long, leaks into the branch gate when off
xs_source_output_pass_n1 source_output_gate1 tp1 source_trim_gate vss sg13_lv_nmos w=0.3u l=0.13u ; as diode side
xs_source_output_pass_p1 source_output_gate1 tpb1 source_trim_gate vdd sg13_lv_pmos w=0.15u l=4u ; as diode side
xs_source_output_off1 source_output_gate1 tp1 vdd vdd sg13_lv_pmos w=0.15u l=4u ; as diode side
xs_source_diode_pass_n2 source_diode_gate2 tpb2 source_reference vss sg13_lv_nmos w=0.3u l=0.13u ; passes the diode node when it sits low
xs_source_diode_pass_p2 source_diode_gate2 tp2 source_reference vdd sg13_lv_pmos w=0.15u l=4u ; long, leaks into the diode node when off
xs_source_diode_off2 source_diode_gate2 tpb2 vdd vdd sg13_lv_pmos w=0.15u l=4u ; long, leaks into the branch gate when off
xs_source_output_pass_n2 source_output_gate2 tp2 source_trim_gate vss sg13_lv_nmos w=0.3u l=0.13u ; as diode side
xs_source_output_pass_p2 source_output_gate2 tpb2 source_trim_gate vdd sg13_lv_pmos w=0.15u l=4u ; as diode side
xs_source_output_off2 source_output_gate2 tp2 vdd vdd sg13_lv_pmos w=0.15u l=4u ; as diode side
xs_source_diode_pass_n3 source_diode_gate3 tpb3 source_reference vss sg13_lv_nmos w=0.3u l=0.13u ; passes the diode node when it sits low
xs_source_diode_pass_p3 source_diode_gate3 tp3 source_reference vdd sg13_lv_pmos w=0.15u l=4u ; long, leaks into the diode node when off
xs_source_diode_off3 source_diode_gate3 tpb3 vdd vdd sg13_lv_pmos w=0.15u l=4u ; long, leaks into the branch gate when off
xs_source_output_pass_n3 source_output_gate3 tp3 source_trim_gate vss sg13_lv_nmos w=0.3u l=0.13u ; as diode side
xs_source_output_pass_p3 source_output_gate3 tpb3 source_trim_gate vdd sg13_lv_pmos w=0.15u l=4u ; as diode side
xs_source_output_off3 source_output_gate3 tp3 vdd vdd sg13_lv_pmos w=0.15u l=4u ; as diode side
xs_source_trim_hold_n source_reference ready source_trim_gate vss sg13_lv_nmos w=1u l=0.13u ; conducts while the line sits low, off at negative Vgs in PD
xs_source_trim_hold_p source_reference ready_b source_trim_gate vdd sg13_lv_pmos w=0.15u l=1u ; conducts near VDD, long against leakage in PD
xs_source_trim_stop_0 source_trim_drain pd s_source_trim_stop_1 vdd sg13_lv_pmos w=0.3u l=0.5u ; as sink
xs_source_trim_stop_1 s_source_trim_stop_1 pd source_trim_out vdd sg13_lv_pmos w=0.3u l=0.5u ; in stack

* source turn mirror, 1:1, built like the sink mirror
xm_source_turn_input_cascode_0 source_trim_out sink_cascode_bias m_source_turn_input_cascode_1 vss sg13_lv_nmos w=0.15u l=0.13u ; as sink input cascode
xm_source_turn_input_cascode_1 m_source_turn_input_cascode_1 sink_cascode_bias source_turn_input_drain vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_source_turn_diode_0 source_turn_input_drain source_trim_out m_source_turn_diode_1 vss sg13_lv_nmos w=0.3u l=0.13u ; sink mirror unit
xm_source_turn_diode_1 m_source_turn_diode_1 source_trim_out vss vss sg13_lv_nmos w=0.3u l=0.13u ; in stack
xs_source_turn_hold_n_0 source_trim_out ready s_source_turn_hold_n_1 vss sg13_lv_nmos w=0.15u l=0.13u ; stacked, its leakage drains the line in PD
xs_source_turn_hold_n_1 s_source_turn_hold_n_1 ready source_turn_gate vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xs_source_turn_hold_p source_trim_out ready_b source_turn_gate vdd sg13_lv_pmos w=0.5u l=1u ; off at negative Vgs in PD
xs_source_turn_stop_0 source_mirror_diode pd_b s_source_turn_stop_1 vss sg13_lv_nmos w=0.3u l=0.13u ; stops the current in PD on the drain side
xs_source_turn_stop_1 s_source_turn_stop_1 pd_b source_turn_top vss sg13_lv_nmos w=0.3u l=0.13u ; in stack
xm_source_turn_cascode_0 source_turn_top sink_cascode_bias m_source_turn_cascode_1 vss sg13_lv_nmos w=0.15u l=0.13u ; as input cascode
xm_source_turn_cascode_1 m_source_turn_cascode_1 sink_cascode_bias source_turn_drain vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xm_source_turn_output_0 source_turn_drain source_turn_gate m_source_turn_output_1 vss sg13_lv_nmos w=0.3u l=0.13u ; sink mirror unit
xm_source_turn_output_1 m_source_turn_output_1 source_turn_gate vss vss sg13_lv_nmos w=0.3u l=0.13u ; in stack
xc_source_turn source_turn_gate vss cap_cmim w=16u l=16u ; damps the line

* source mirror, 1:20
xm_source_input_cascode_0 source_mirror_diode source_cascode_bias m_source_input_cascode_1 vdd sg13_lv_pmos w=0.15u l=0.3u ; one finger of the output cascode
xm_source_input_cascode_1 m_source_input_cascode_1 source_cascode_bias source_input_drain vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_mirror_diode source_input_drain source_mirror_diode vdd vdd sg13_lv_pmos w=0.5u l=1u ; L=1 keeps channel charge small, gmid_pmos.csv L=1 Vgs=0.25: 31 /V
xm_source_mirror_output source_drain source_mirror_gate vdd vdd sg13_lv_pmos w=10u l=1u ng=20 ; 20 diode fingers
xs_source_mirror_hold_n source_mirror_diode ready source_mirror_gate vss sg13_lv_nmos w=1u l=0.13u ; conducts while the line sits low, off at negative Vgs in PD
xs_source_mirror_hold_p source_mirror_diode ready_b source_mirror_gate vdd sg13_lv_pmos w=0.15u l=1u ; conducts near VDD, long against leakage in PD
xc_source_mirror vdd source_mirror_gate cap_cmim w=50u l=50u ; 3.8 pF keeps the kickback near 0.3%

* source cascode
xm_source_cascode_0 ce source_cascode_gate m_source_cascode_1 vdd sg13_lv_pmos w=3u l=0.3u ng=20 ; L=0.3 between leakage (corner_current.csv fast_hot pmos Vgs=0: 7.7e-10 A/um at L=0.13, 1.1e-10 at L=0.5) and gate drive at slow_cold
xm_source_cascode_1 m_source_cascode_1 source_cascode_gate source_drain vdd sg13_lv_pmos w=3u l=0.3u ng=20 ; in stack
xs_source_on_n source_cascode_bias src source_cascode_gate vss sg13_lv_nmos w=0.3u l=0.13u ; carries the bias line when it sits low
xs_source_on_p source_cascode_bias src_b source_cascode_gate vdd sg13_lv_pmos w=0.15u l=0.5u ; long against leakage into the bias line
xs_source_off source_cascode_gate src vdd vdd sg13_lv_pmos w=0.15u l=1u ; long against leakage into the bias line
xs_source_pd source_cascode_gate pd_b vdd vdd sg13_lv_pmos w=0.15u l=1u ; as above
xs_source_clamp m_source_cascode_1 src_b source_clamp vss sg13_lv_nmos w=0.15u l=0.13u ; pulls the middle node down between packets so the upper device blocks CE leakage
xs_source_clamp_pd source_clamp pd_b vss vss sg13_lv_nmos w=0.15u l=0.13u ; no clamp current in PD

* source cascode bias
xm_source_bias_0 source_cascode source_cascode m_source_bias_1 vdd sg13_lv_pmos w=0.15u l=0.3u ; cascode finger replica at 14 times its density
xm_source_bias_1 m_source_bias_1 source_cascode m_source_bias_2 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_2 m_source_bias_2 source_cascode m_source_bias_3 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_3 m_source_bias_3 source_cascode m_source_bias_4 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_4 m_source_bias_4 source_cascode m_source_bias_5 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_5 m_source_bias_5 source_cascode m_source_bias_6 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_6 m_source_bias_6 source_cascode m_source_bias_7 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_7 m_source_bias_7 source_cascode m_source_bias_8 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_8 m_source_bias_8 source_cascode m_source_bias_9 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_9 m_source_bias_9 source_cascode m_source_bias_10 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_10 m_source_bias_10 source_cascode m_source_bias_11 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_11 m_source_bias_11 source_cascode m_source_bias_12 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_12 m_source_bias_12 source_cascode m_source_bias_13 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_13 m_source_bias_13 source_cascode m_source_bias_14 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_14 m_source_bias_14 source_cascode m_source_bias_15 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_15 m_source_bias_15 source_cascode m_source_bias_16 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_16 m_source_bias_16 source_cascode m_source_bias_17 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_17 m_source_bias_17 source_cascode m_source_bias_18 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_18 m_source_bias_18 source_cascode m_source_bias_19 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_19 m_source_bias_19 source_cascode m_source_bias_20 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_20 m_source_bias_20 source_cascode m_source_bias_21 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_21 m_source_bias_21 source_cascode m_source_bias_22 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_22 m_source_bias_22 source_cascode m_source_bias_23 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_23 m_source_bias_23 source_cascode m_source_bias_24 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_24 m_source_bias_24 source_cascode m_source_bias_25 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_25 m_source_bias_25 source_cascode m_source_bias_26 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_26 m_source_bias_26 source_cascode m_source_bias_27 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_27 m_source_bias_27 source_cascode m_source_bias_28 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_28 m_source_bias_28 source_cascode m_source_bias_29 vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xm_source_bias_29 m_source_bias_29 source_cascode vdd vdd sg13_lv_pmos w=0.15u l=0.3u ; in stack
xs_source_bias_hold_n source_cascode ready source_cascode_bias vss sg13_lv_nmos w=1u l=0.13u ; conducts while the line sits low, off at negative Vgs in PD
xs_source_bias_hold_p source_cascode ready_b source_cascode_bias vdd sg13_lv_pmos w=0.15u l=1u ; conducts near VDD, long against leakage in PD
xc_source_cascode vdd source_cascode_bias cap_cmim w=35u l=35u ; 1.8 pF absorbs the cascode gate charge

* wire estimates
cw_m_sink_cascode_1 m_sink_cascode_1 vss 1f ; wire estimate
cw_m_source_cascode_1 m_source_cascode_1 vss 1f ; wire estimate
cw_ready_b ready_b vss 1f ; wire estimate
cw_sink_cascode_bias sink_cascode_bias vss 1f ; wire estimate
cw_sink_cascode_gate sink_cascode_gate vss 1f ; wire estimate
cw_sink_diode_gate0 sink_diode_gate0 vss 1f ; wire estimate
cw_sink_diode_gate1 sink_diode_gate1 vss 1f ; wire estimate
cw_sink_diode_gate2 sink_diode_gate2 vss 1f ; wire estimate
cw_sink_diode_gate3 sink_diode_gate3 vss 1f ; wire estimate
cw_sink_mirror_gate sink_mirror_gate vss 1f ; wire estimate
cw_sink_output_gate0 sink_output_gate0 vss 1f ; wire estimate
cw_sink_output_gate1 sink_output_gate1 vss 1f ; wire estimate
cw_sink_output_gate2 sink_output_gate2 vss 1f ; wire estimate
cw_sink_output_gate3 sink_output_gate3 vss 1f ; wire estimate
cw_sink_trim_drain sink_trim_drain vss 1f ; wire estimate
cw_sink_trim_gate sink_trim_gate vss 1f ; wire estimate
cw_sink_trim_out sink_trim_out vss 1f ; wire estimate
cw_source_cascode_bias source_cascode_bias vss 1f ; wire estimate
cw_source_cascode_gate source_cascode_gate vss 1f ; wire estimate
cw_source_diode_gate0 source_diode_gate0 vss 1f ; wire estimate
cw_source_diode_gate1 source_diode_gate1 vss 1f ; wire estimate
cw_source_diode_gate2 source_diode_gate2 vss 1f ; wire estimate
cw_source_diode_gate3 source_diode_gate3 vss 1f ; wire estimate
cw_source_mirror_diode source_mirror_diode vss 1f ; wire estimate
cw_source_mirror_gate source_mirror_gate vss 1f ; wire estimate
cw_source_output_gate0 source_output_gate0 vss 1f ; wire estimate
cw_source_output_gate1 source_output_gate1 vss 1f ; wire estimate
cw_source_output_gate2 source_output_gate2 vss 1f ; wire estimate
cw_source_output_gate3 source_output_gate3 vss 1f ; wire estimate
cw_source_trim_drain source_trim_drain vss 1f ; wire estimate
cw_source_trim_gate source_trim_gate vss 1f ; wire estimate
cw_source_trim_out source_trim_out vss 1f ; wire estimate
cw_source_turn_gate source_turn_gate vss 1f ; wire estimate

.ends cupril_outstage
