* Cupril output stage
.subckt cupril_outstage ce src src_b snk snk_b pd pd_b ready ready_b trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3
+ source_reference sink_reference source_cascode sink_cascode vdd vss

* supply of every PMOS branch, cut in PD because long NMOS sinks conduct at zero gate voltage
xs_stage_supply stage_supply pd vdd vdd sg13_lv_pmos w=2u l=0.3u

* source trim, (32 + code) / (47 - code) from 0.15/20 um unit fingers
xm_source_trim_diode source_reference source_reference stage_supply vdd sg13_lv_pmos w=4.8u l=20u ng=32 ; 32 units
xm_source_trim_output source_trim_out source_reference stage_supply vdd sg13_lv_pmos w=4.8u l=20u ng=32 ; 32 units
xm_source_branch0 source_branch0 source_reference stage_supply vdd sg13_lv_pmos w=0.15u l=20u ng=1 ; 1 units
xm_source_branch1 source_branch1 source_reference stage_supply vdd sg13_lv_pmos w=0.30u l=20u ng=2 ; 2 units
xm_source_branch2 source_branch2 source_reference stage_supply vdd sg13_lv_pmos w=0.60u l=20u ng=4 ; 4 units
xm_source_branch3 source_branch3 source_reference stage_supply vdd sg13_lv_pmos w=1.20u l=20u ng=8 ; 8 units

* steer each branch to the diode (bit clear) or to the output (bit set)
xs_source_to_diode0 source_reference trim_p0 source_branch0 vdd sg13_lv_pmos w=0.5u l=0.13u
xs_source_to_output0 source_branch0 trim_p0 source_trim_out vss sg13_lv_nmos w=0.15u l=0.13u
xs_source_to_diode1 source_reference trim_p1 source_branch1 vdd sg13_lv_pmos w=0.5u l=0.13u
xs_source_to_output1 source_branch1 trim_p1 source_trim_out vss sg13_lv_nmos w=0.15u l=0.13u
xs_source_to_diode2 source_reference trim_p2 source_branch2 vdd sg13_lv_pmos w=0.5u l=0.13u
xs_source_to_output2 source_branch2 trim_p2 source_trim_out vss sg13_lv_nmos w=0.15u l=0.13u
xs_source_to_diode3 source_reference trim_p3 source_branch3 vdd sg13_lv_pmos w=0.5u l=0.13u
xs_source_to_output3 source_branch3 trim_p3 source_trim_out vss sg13_lv_nmos w=0.15u l=0.13u

* seven more output units per unit until ready, so the next diode sees eight times its current
xm_source_refresh_output source_refresh source_reference stage_supply vdd sg13_lv_pmos w=33.6u l=20u ng=224 ; 7 x 32 units
xm_source_refresh_branch0 source_refresh_branch0 source_reference stage_supply vdd sg13_lv_pmos w=1.05u l=20u ng=7 ; 7 x 1 units
xm_source_refresh_branch1 source_refresh_branch1 source_reference stage_supply vdd sg13_lv_pmos w=2.10u l=20u ng=14 ; 7 x 2 units
xm_source_refresh_branch2 source_refresh_branch2 source_reference stage_supply vdd sg13_lv_pmos w=4.20u l=20u ng=28 ; 7 x 4 units
xm_source_refresh_branch3 source_refresh_branch3 source_reference stage_supply vdd sg13_lv_pmos w=8.40u l=20u ng=56 ; 7 x 8 units
xs_source_refresh_bit0 source_refresh_branch0 trim_p0 source_refresh vss sg13_lv_nmos w=0.15u l=0.13u
xs_source_refresh_bit1 source_refresh_branch1 trim_p1 source_refresh vss sg13_lv_nmos w=0.15u l=0.13u
xs_source_refresh_bit2 source_refresh_branch2 trim_p2 source_refresh vss sg13_lv_nmos w=0.15u l=0.13u
xs_source_refresh_bit3 source_refresh_branch3 trim_p3 source_refresh vss sg13_lv_nmos w=0.15u l=0.13u
xs_source_refresh source_refresh ready_b source_trim_out vss sg13_lv_nmos w=0.3u l=0.13u ; off at negative gate voltage after ready

* sink trim, (32 + code) / (47 - code) from 0.15/20 um unit fingers
xm_sink_trim_diode sink_reference sink_reference stage_supply vdd sg13_lv_pmos w=4.8u l=20u ng=32 ; 32 units
xm_sink_trim_output sink_trim_out sink_reference stage_supply vdd sg13_lv_pmos w=4.8u l=20u ng=32 ; 32 units
xm_sink_branch0 sink_branch0 sink_reference stage_supply vdd sg13_lv_pmos w=0.15u l=20u ng=1 ; 1 units
xm_sink_branch1 sink_branch1 sink_reference stage_supply vdd sg13_lv_pmos w=0.30u l=20u ng=2 ; 2 units
xm_sink_branch2 sink_branch2 sink_reference stage_supply vdd sg13_lv_pmos w=0.60u l=20u ng=4 ; 4 units
xm_sink_branch3 sink_branch3 sink_reference stage_supply vdd sg13_lv_pmos w=1.20u l=20u ng=8 ; 8 units

* steer each branch to the diode (bit clear) or to the output (bit set)
xs_sink_to_diode0 sink_reference trim_n0 sink_branch0 vdd sg13_lv_pmos w=0.5u l=0.13u
xs_sink_to_output0 sink_branch0 trim_n0 sink_trim_out vss sg13_lv_nmos w=0.15u l=0.13u
xs_sink_to_diode1 sink_reference trim_n1 sink_branch1 vdd sg13_lv_pmos w=0.5u l=0.13u
xs_sink_to_output1 sink_branch1 trim_n1 sink_trim_out vss sg13_lv_nmos w=0.15u l=0.13u
xs_sink_to_diode2 sink_reference trim_n2 sink_branch2 vdd sg13_lv_pmos w=0.5u l=0.13u
xs_sink_to_output2 sink_branch2 trim_n2 sink_trim_out vss sg13_lv_nmos w=0.15u l=0.13u
xs_sink_to_diode3 sink_reference trim_n3 sink_branch3 vdd sg13_lv_pmos w=0.5u l=0.13u
xs_sink_to_output3 sink_branch3 trim_n3 sink_trim_out vss sg13_lv_nmos w=0.15u l=0.13u

* seven more output units per unit until ready, so the next diode sees eight times its current
xm_sink_refresh_output sink_refresh sink_reference stage_supply vdd sg13_lv_pmos w=33.6u l=20u ng=224 ; 7 x 32 units
xm_sink_refresh_branch0 sink_refresh_branch0 sink_reference stage_supply vdd sg13_lv_pmos w=1.05u l=20u ng=7 ; 7 x 1 units
xm_sink_refresh_branch1 sink_refresh_branch1 sink_reference stage_supply vdd sg13_lv_pmos w=2.10u l=20u ng=14 ; 7 x 2 units
xm_sink_refresh_branch2 sink_refresh_branch2 sink_reference stage_supply vdd sg13_lv_pmos w=4.20u l=20u ng=28 ; 7 x 4 units
xm_sink_refresh_branch3 sink_refresh_branch3 sink_reference stage_supply vdd sg13_lv_pmos w=8.40u l=20u ng=56 ; 7 x 8 units
xs_sink_refresh_bit0 sink_refresh_branch0 trim_n0 sink_refresh vss sg13_lv_nmos w=0.15u l=0.13u
xs_sink_refresh_bit1 sink_refresh_branch1 trim_n1 sink_refresh vss sg13_lv_nmos w=0.15u l=0.13u
xs_sink_refresh_bit2 sink_refresh_branch2 trim_n2 sink_refresh vss sg13_lv_nmos w=0.15u l=0.13u
xs_sink_refresh_bit3 sink_refresh_branch3 trim_n3 sink_refresh vss sg13_lv_nmos w=0.15u l=0.13u
xs_sink_refresh sink_refresh ready_b sink_trim_out vss sg13_lv_nmos w=0.3u l=0.13u ; off at negative gate voltage after ready

* source turn mirror, 1:1 from 0.3/96 um NMOS units, eight times until ready
xm_turn_diode source_trim_out source_trim_out vss vss sg13_lv_nmos w=1.2u l=96u ng=4 ; 115 um2, long for a gate voltage that keeps the diode saturated
xm_turn_diode_refresh turn_diode_copy source_trim_out vss vss sg13_lv_nmos w=8.4u l=96u ng=28
xs_turn_diode_refresh0 turn_diode_middle ready_b turn_diode_copy vss sg13_lv_nmos w=0.3u l=0.13u ; stacked against leakage after ready
xs_turn_diode_refresh1 source_trim_out ready_b turn_diode_middle vss sg13_lv_nmos w=0.3u l=0.13u
xm_turn_output source_mirror source_trim_out vss vss sg13_lv_nmos w=1.2u l=96u ng=4 ; matches the diode
xm_turn_output_refresh turn_output_copy source_trim_out vss vss sg13_lv_nmos w=8.4u l=96u ng=28
xs_turn_output_refresh0 turn_output_middle ready_b turn_output_copy vss sg13_lv_nmos w=0.3u l=0.13u
xs_turn_output_refresh1 source_mirror ready_b turn_output_middle vss sg13_lv_nmos w=0.3u l=0.13u

* source mirror, 1:20 from 1/30 um PMOS units, eight times on the diode until ready
xm_source_diode source_mirror source_mirror stage_supply vdd sg13_lv_pmos w=1u l=30u ; 30 um2, 0.41 mV sigma
xm_source_diode_refresh source_copy source_mirror stage_supply vdd sg13_lv_pmos w=7u l=30u ng=7
xs_source_refresh0 source_copy_middle ready source_copy vdd sg13_lv_pmos w=1u l=0.13u ; stacked against leakage after ready
xs_source_refresh1 source_mirror ready source_copy_middle vdd sg13_lv_pmos w=1u l=0.13u
xm_source_output source_drain source_mirror stage_supply vdd sg13_lv_pmos w=20u l=30u ng=20 ; 20 units
xm_source_cascode ce source_cascode_gate source_drain vdd sg13_lv_pmos w=8u l=0.5u ; low VSG keeps the mirror saturated

* source cascode gate: bias line during a packet, VDD otherwise
xm_source_cascode_diode source_cascode source_cascode stage_supply vdd sg13_lv_pmos w=0.15u l=8u
xs_source_on source_cascode src source_cascode_gate vss sg13_lv_nmos w=0.3u l=0.13u
xs_source_off source_cascode_gate src vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc_source_cascode vdd source_cascode cap_cmim w=14u l=14u ; absorbs the cascode gate charge

* sink mirror, 1:20 from 0.6/48 um NMOS units, eight times on the diode until ready
xm_sink_diode sink_trim_out sink_trim_out vss vss sg13_lv_nmos w=1.2u l=48u ng=2 ; 58 um2, 0.51 mV sigma
xm_sink_diode_refresh sink_copy sink_trim_out vss vss sg13_lv_nmos w=8.4u l=48u ng=14
xs_sink_refresh0 sink_copy_middle ready_b sink_copy vss sg13_lv_nmos w=0.3u l=0.13u ; stacked against leakage after ready
xs_sink_refresh1 sink_trim_out ready_b sink_copy_middle vss sg13_lv_nmos w=0.3u l=0.13u
xm_sink_output sink_drain sink_trim_out sink_foot vss sg13_lv_nmos w=24u l=48u ng=40 ; 40 units
xs_sink_foot sink_foot pd_b vss vss sg13_lv_nmos w=1u l=0.13u ; stops the output in PD
xm_sink_cascode ce sink_cascode_gate sink_drain vss sg13_lv_nmos w=20u l=0.13u ; short against leakage at zero gate voltage, wide for a low VGS

* sink cascode gate: bias line during a packet, VSS otherwise
xm_sink_cascode_diode sink_cascode sink_cascode vss vss sg13_lv_nmos w=0.15u l=0.13u ; seven times the cascode density
xs_sink_on sink_cascode snk_b sink_cascode_gate vdd sg13_lv_pmos w=0.3u l=0.13u
xs_sink_off sink_cascode_gate snk_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xc_sink_cascode sink_cascode vss cap_cmim w=14u l=14u ; absorbs the cascode gate charge

* wire estimates
cw_stage_supply stage_supply vss 2f
cw_source_reference source_reference vss 2f
cw_sink_reference sink_reference vss 2f
cw_source_trim_out source_trim_out vss 2f
cw_sink_trim_out sink_trim_out vss 2f
cw_source_refresh source_refresh vss 2f
cw_sink_refresh sink_refresh vss 2f
cw_source_mirror source_mirror vss 2f
cw_source_drain source_drain vss 2f
cw_sink_drain sink_drain vss 2f
cw_source_cascode_gate source_cascode_gate vss 2f
cw_sink_cascode_gate sink_cascode_gate vss 2f
cw_turn_diode_copy turn_diode_copy vss 2f
cw_turn_output_copy turn_output_copy vss 2f
cw_source_copy source_copy vss 2f
cw_sink_copy sink_copy vss 2f
cw_sink_foot sink_foot vss 2f
cw_source_branch0 source_branch0 vss 1f
cw_source_branch1 source_branch1 vss 1f
cw_source_branch2 source_branch2 vss 1f
cw_source_branch3 source_branch3 vss 1f
cw_sink_branch0 sink_branch0 vss 1f
cw_sink_branch1 sink_branch1 vss 1f
cw_sink_branch2 sink_branch2 vss 1f
cw_sink_branch3 sink_branch3 vss 1f

.ends cupril_outstage
