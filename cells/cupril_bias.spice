* Cupril bias
.subckt cupril_bias pd pd_b source_reference sink_reference source_cascode sink_cascode ready ready_b vdd vss

* beta multiplier
xm_pair_diode bias_p bias_p vdd vdd sg13_lv_pmos w=1u l=20u
xm_pair_wide bias_n bias_p bias_r vdd sg13_lv_pmos w=8u l=20u ng=8
xr_bias vdd bias_r vss rhigh w=0.5u l=150u b=79
xm_mirror_diode bias_n bias_n vss vss sg13_lv_nmos w=4u l=50u ng=2
xm_mirror_out mirror_drain bias_n vss vss sg13_lv_nmos w=2u l=25u
xs_mirror_out bias_p pd_b mirror_drain vss sg13_lv_nmos w=0.3u l=0.13u

* output branches
xm_sink_reference sink_reference_drain bias_n vss vss sg13_lv_nmos w=4u l=50u ng=2
xs_sink_reference sink_reference pd_b sink_reference_drain vss sg13_lv_nmos w=0.3u l=0.13u
xm_source_reference source_reference_drain bias_n vss vss sg13_lv_nmos w=4u l=50u ng=2
xs_source_reference source_reference pd_b source_reference_drain vss sg13_lv_nmos w=0.3u l=0.13u
xm_source_cascode source_cascode_drain bias_n vss vss sg13_lv_nmos w=2u l=25u
xs_source_cascode source_cascode pd_b source_cascode_drain vss sg13_lv_nmos w=0.3u l=0.13u
xm_sink_cascode sink_cascode bias_p vdd vdd sg13_lv_pmos w=0.5u l=10u

* start-up
xm_sense startup_sense bias_p vdd vdd sg13_lv_pmos w=1u l=20u
xs_sense_reset startup_sense pd vss vss sg13_lv_nmos w=0.15u l=0.13u
xm_inject bias_p startup_done_b inject_source vss sg13_lv_nmos w=0.15u l=2u
xs_inject_gate inject_source pd_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xc_kick pd_b bias_n cap_cmim w=10.5u l=10.5u
xm_sense_invert_p startup_done_b startup_sense vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xm_sense_invert_n startup_done_b startup_sense vss vss sg13_lv_nmos w=0.15u l=0.13u
xm_done_p startup_done startup_done_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xm_done_n startup_done startup_done_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* power-down pulls
xs_pd_p bias_p pd_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xs_pd_n bias_n pd vss vss sg13_lv_nmos w=0.15u l=0.13u

* ready timer, precharged in power-down and discharged by a copy of the core current
xs_timer_reset timer pd_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xs_timer timer startup_done timer_drain vss sg13_lv_nmos w=0.15u l=0.13u
xm_timer timer_drain bias_n vss vss sg13_lv_nmos w=2u l=50u
xc_timer timer vss cap_cmim w=11.9u l=11.9u

* Schmitt trigger
xm_schmitt_p1 schmitt_p timer vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xm_schmitt_p2 ready timer schmitt_p vdd sg13_lv_pmos w=0.15u l=0.5u
xm_schmitt_pf schmitt_p ready vss vdd sg13_lv_pmos w=0.15u l=0.13u
xm_schmitt_n1 schmitt_n timer vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2
xm_schmitt_n2 ready timer schmitt_n vss sg13_lv_nmos w=0.6u l=0.13u ng=2
xm_schmitt_nf schmitt_n ready vdd vss sg13_lv_nmos w=0.15u l=0.13u

* ready driver
xm_ready_p ready_b ready vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm_ready_n ready_b ready vss vss sg13_lv_nmos w=0.15u l=0.13u

* wire estimates
cw_ready ready vss 2f
cw_ready_b ready_b vss 2f
cw_schmitt_p schmitt_p vss 1f
cw_schmitt_n schmitt_n vss 1f
cw_startup_sense startup_sense vss 2f
cw_startup_done startup_done vss 1f
cw_startup_done_b startup_done_b vss 1f

.ends cupril_bias
