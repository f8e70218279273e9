* Cupril bias
.subckt cupril_bias pd pd_b source_reference sink_reference source_cascode sink_cascode ready vdd vss

* beta multiplier, PMOS pair 1:8 on a common well
xm_pair_diode bias_p bias_p vdd vdd sg13_lv_pmos w=1u l=8u ng=5 ; 5 fingers of 0.5 nA, 8 um2 for 0.8 mV sigma(Vth)
xm_pair_wide bias_n bias_p bias_r vdd sg13_lv_pmos w=8u l=8u ng=40 ; 8 times the diode, well at VDD so IR = kT/q ln 8
xr_bias vdd bias_r vss rhigh w=0.5u l=200u b=36 ; 37 segments, about 24 MOhm for 2.3 nA at 27 C
xm_mirror_diode_0 bias_n bias_n m_mirror_diode_1 vss sg13_lv_nmos w=3u l=0.13u ng=5 ; short-channel stack: high threshold at fast_hot, low DIBL
xm_mirror_diode_1 m_mirror_diode_1 bias_n m_mirror_diode_2 vss sg13_lv_nmos w=3u l=0.13u ng=5 ; in stack
xm_mirror_diode_2 m_mirror_diode_2 bias_n m_mirror_diode_3 vss sg13_lv_nmos w=3u l=0.13u ng=5 ; in stack
xm_mirror_diode_3 m_mirror_diode_3 bias_n m_mirror_diode_4 vss sg13_lv_nmos w=3u l=0.13u ng=5 ; in stack
xm_mirror_diode_4 m_mirror_diode_4 bias_n m_mirror_diode_5 vss sg13_lv_nmos w=3u l=0.13u ng=5 ; in stack
xm_mirror_diode_5 m_mirror_diode_5 bias_n m_mirror_diode_6 vss sg13_lv_nmos w=3u l=0.13u ng=5 ; in stack
xm_mirror_diode_6 m_mirror_diode_6 bias_n m_mirror_diode_7 vss sg13_lv_nmos w=3u l=0.13u ng=5 ; in stack
xm_mirror_diode_7 m_mirror_diode_7 bias_n vss vss sg13_lv_nmos w=3u l=0.13u ng=5 ; in stack
xm_mirror_out_0 bias_p bias_n m_mirror_out_1 vss sg13_lv_nmos w=3u l=0.13u ng=5 ; matches the diode
xm_mirror_out_1 m_mirror_out_1 bias_n m_mirror_out_2 vss sg13_lv_nmos w=3u l=0.13u ng=5 ; in stack
xm_mirror_out_2 m_mirror_out_2 bias_n m_mirror_out_3 vss sg13_lv_nmos w=3u l=0.13u ng=5 ; in stack
xm_mirror_out_3 m_mirror_out_3 bias_n m_mirror_out_4 vss sg13_lv_nmos w=3u l=0.13u ng=5 ; in stack
xm_mirror_out_4 m_mirror_out_4 bias_n m_mirror_out_5 vss sg13_lv_nmos w=3u l=0.13u ng=5 ; in stack
xm_mirror_out_5 m_mirror_out_5 bias_n m_mirror_out_6 vss sg13_lv_nmos w=3u l=0.13u ng=5 ; in stack
xm_mirror_out_6 m_mirror_out_6 bias_n m_mirror_out_7 vss sg13_lv_nmos w=3u l=0.13u ng=5 ; in stack
xm_mirror_out_7 m_mirror_out_7 bias_n vss vss sg13_lv_nmos w=3u l=0.13u ng=5 ; in stack

* start-up
xm_sense startup_sense bias_p vdd vdd sg13_lv_pmos w=0.2u l=8u ; one finger, charges the sense node once the loop conducts
xc_sense startup_sense vss cap_cmim w=6u l=6u ; 54 fF holds the injector on for about 20 us
xs_sense_reset startup_sense pd vss vss sg13_lv_nmos w=0.15u l=0.13u ; empties the sense node in PD
xs_inject_gate_0 startup_supply pd s_inject_gate_1 vdd sg13_lv_pmos w=0.15u l=0.5u ; keeps the injector off in PD, stacked against leakage
xs_inject_gate_1 s_inject_gate_1 pd vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; in stack
xm_inject bias_n startup_sense startup_supply vdd sg13_lv_pmos w=0.15u l=20u ; limits the injected current to tens of nA

* ready, raised after the start-up overshoot so the output stage reconnects its lines to a settled reference
xm_sense_invert_n_0 sense_b startup_sense m_sense_invert_n_1 vss sg13_lv_nmos w=0.15u l=0.13u ; off in PD, stacked and short against leakage at fast_hot
xm_sense_invert_n_1 m_sense_invert_n_1 startup_sense vss vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xp_sense_invert sense_b startup_sense vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum
xm_ready_source ready_charge bias_p vdd vdd sg13_lv_pmos w=0.2u l=8u ; one pair-diode finger
xs_ready_enable ready_delay sense_b ready_charge vdd sg13_lv_pmos w=0.15u l=0.13u ; charges only once the start-up node is high
xc_ready ready_delay vss cap_cmim w=4u l=4u ; reaches the inverter threshold some 15 us after the loop runs
xs_ready_reset ready_delay pd vss vss sg13_lv_nmos w=0.15u l=0.13u ; empties the delay node in PD
xm_ready_invert_n_0 ready_b ready_delay m_ready_invert_n_1 vss sg13_lv_nmos w=0.15u l=0.13u ; off in PD, stacked against leakage
xm_ready_invert_n_1 m_ready_invert_n_1 ready_delay vss vss sg13_lv_nmos w=0.15u l=0.13u ; in stack
xp_ready_invert ready_b ready_delay vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum
xn_ready_drive ready ready_b vss vss sg13_lv_nmos w=0.15u l=0.13u ; drives the output stage switches
xm_ready_drive_p_0 ready ready_b m_ready_drive_p_1 vdd sg13_lv_pmos w=0.3u l=0.13u ; off in PD, stacked against leakage
xm_ready_drive_p_1 m_ready_drive_p_1 ready_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; in stack

* power-down pulls
xs_pd_p bias_p pd_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; PMOS gates to VDD
xs_pd_n bias_n pd vss vss sg13_lv_nmos w=0.15u l=0.13u ; NMOS gates to VSS

* output branches, 3/5 of a multiplier branch
xm_source_reference_0 source_reference bias_n m_source_reference_1 vss sg13_lv_nmos w=1.8u l=0.13u ng=3 ; 3 mirror fingers
xm_source_reference_1 m_source_reference_1 bias_n m_source_reference_2 vss sg13_lv_nmos w=1.8u l=0.13u ng=3 ; in stack
xm_source_reference_2 m_source_reference_2 bias_n m_source_reference_3 vss sg13_lv_nmos w=1.8u l=0.13u ng=3 ; in stack
xm_source_reference_3 m_source_reference_3 bias_n m_source_reference_4 vss sg13_lv_nmos w=1.8u l=0.13u ng=3 ; in stack
xm_source_reference_4 m_source_reference_4 bias_n m_source_reference_5 vss sg13_lv_nmos w=1.8u l=0.13u ng=3 ; in stack
xm_source_reference_5 m_source_reference_5 bias_n m_source_reference_6 vss sg13_lv_nmos w=1.8u l=0.13u ng=3 ; in stack
xm_source_reference_6 m_source_reference_6 bias_n m_source_reference_7 vss sg13_lv_nmos w=1.8u l=0.13u ng=3 ; in stack
xm_source_reference_7 m_source_reference_7 bias_n vss vss sg13_lv_nmos w=1.8u l=0.13u ng=3 ; in stack
xm_sink_reference_0 sink_reference bias_n m_sink_reference_1 vss sg13_lv_nmos w=1.8u l=0.13u ng=3 ; 3 mirror fingers
xm_sink_reference_1 m_sink_reference_1 bias_n m_sink_reference_2 vss sg13_lv_nmos w=1.8u l=0.13u ng=3 ; in stack
xm_sink_reference_2 m_sink_reference_2 bias_n m_sink_reference_3 vss sg13_lv_nmos w=1.8u l=0.13u ng=3 ; in stack
xm_sink_reference_3 m_sink_reference_3 bias_n m_sink_reference_4 vss sg13_lv_nmos w=1.8u l=0.13u ng=3 ; in stack
xm_sink_reference_4 m_sink_reference_4 bias_n m_sink_reference_5 vss sg13_lv_nmos w=1.8u l=0.13u ng=3 ; in stack
xm_sink_reference_5 m_sink_reference_5 bias_n m_sink_reference_6 vss sg13_lv_nmos w=1.8u l=0.13u ng=3 ; in stack
xm_sink_reference_6 m_sink_reference_6 bias_n m_sink_reference_7 vss sg13_lv_nmos w=1.8u l=0.13u ng=3 ; in stack
xm_sink_reference_7 m_sink_reference_7 bias_n vss vss sg13_lv_nmos w=1.8u l=0.13u ng=3 ; in stack
xm_source_cascode_0 source_cascode bias_n m_source_cascode_1 vss sg13_lv_nmos w=1.8u l=0.13u ng=3 ; 3 mirror fingers
xm_source_cascode_1 m_source_cascode_1 bias_n m_source_cascode_2 vss sg13_lv_nmos w=1.8u l=0.13u ng=3 ; in stack
xm_source_cascode_2 m_source_cascode_2 bias_n m_source_cascode_3 vss sg13_lv_nmos w=1.8u l=0.13u ng=3 ; in stack
xm_source_cascode_3 m_source_cascode_3 bias_n m_source_cascode_4 vss sg13_lv_nmos w=1.8u l=0.13u ng=3 ; in stack
xm_source_cascode_4 m_source_cascode_4 bias_n m_source_cascode_5 vss sg13_lv_nmos w=1.8u l=0.13u ng=3 ; in stack
xm_source_cascode_5 m_source_cascode_5 bias_n m_source_cascode_6 vss sg13_lv_nmos w=1.8u l=0.13u ng=3 ; in stack
xm_source_cascode_6 m_source_cascode_6 bias_n m_source_cascode_7 vss sg13_lv_nmos w=1.8u l=0.13u ng=3 ; in stack
xm_source_cascode_7 m_source_cascode_7 bias_n vss vss sg13_lv_nmos w=1.8u l=0.13u ng=3 ; in stack
xm_sink_cascode sink_cascode bias_p vdd vdd sg13_lv_pmos w=0.6u l=8u ng=3 ; 3 pair-diode fingers

* wire estimates
cw_bias_n bias_n vss 1f ; wire estimate
cw_bias_p bias_p vss 1f ; wire estimate
cw_ready_b ready_b vss 1f ; wire estimate
cw_ready_delay ready_delay vss 1f ; wire estimate
cw_sense_b sense_b vss 1f ; wire estimate
cw_startup_sense startup_sense vss 1f ; wire estimate

.ends cupril_bias
