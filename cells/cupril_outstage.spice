* Cupril output stage
.subckt cupril_outstage ce src src_b snk snk_b pd pd_b ready ready_b trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3
+ source_reference sink_reference source_cascode sink_cascode vdd vss

* supply of every PMOS branch, cut in PD because the long NMOS sinks conduct at zero gate voltage
xs_stage_supply stage_supply pd vdd vdd sg13_lv_pmos w=2u l=0.3u

* source trim, (32 + code) / (47 - code) from 0.15/20 um unit fingers
xm_source_trim_diode source_reference source_reference stage_supply vdd sg13_lv_pmos w=4.8u l=20u ng=32 ; 32 units, 96 um2
xm_source_trim_output source_trim_out source_reference stage_supply vdd sg13_lv_pmos w=4.8u l=20u ng=32 ; 32 units
xm_source_branch0 source_branch0 source_reference stage_supply vdd sg13_lv_pmos w=0.15u l=20u ng=1 ; 1 units
xm_source_branch1 source_branch1 source_reference stage_supply vdd sg13_lv_pmos w=0.30u l=20u ng=2 ; 2 units
xm_source_branch2 source_branch2 source_reference stage_supply vdd sg13_lv_pmos w=0.60u l=20u ng=4 ; 4 units
xm_source_branch3 source_branch3 source_reference stage_supply vdd sg13_lv_pmos w=1.20u l=20u ng=8 ; 8 units

* steer each branch to the diode (bit clear) or to the output (bit set)
xs_source_to_diode0 source_reference trim_p0 source_branch0 vdd sg13_lv_pmos w=0.5u l=0.13u ; wide, its source sits mid-rail
xs_source_to_output0 source_branch0 trim_p0 source_trim_out vss sg13_lv_nmos w=0.15u l=0.13u ; off at a negative gate-source voltage
xs_source_to_diode1 source_reference trim_p1 source_branch1 vdd sg13_lv_pmos w=0.5u l=0.13u ; wide, its source sits mid-rail
xs_source_to_output1 source_branch1 trim_p1 source_trim_out vss sg13_lv_nmos w=0.15u l=0.13u ; off at a negative gate-source voltage
xs_source_to_diode2 source_reference trim_p2 source_branch2 vdd sg13_lv_pmos w=0.5u l=0.13u ; wide, its source sits mid-rail
xs_source_to_output2 source_branch2 trim_p2 source_trim_out vss sg13_lv_nmos w=0.15u l=0.13u ; off at a negative gate-source voltage
xs_source_to_diode3 source_reference trim_p3 source_branch3 vdd sg13_lv_pmos w=0.5u l=0.13u ; wide, its source sits mid-rail
xs_source_to_output3 source_branch3 trim_p3 source_trim_out vss sg13_lv_nmos w=0.15u l=0.13u ; off at a negative gate-source voltage

* sink trim, (32 + code) / (47 - code) from 0.15/20 um unit fingers
xm_sink_trim_diode sink_reference sink_reference stage_supply vdd sg13_lv_pmos w=4.8u l=20u ng=32 ; 32 units, 96 um2
xm_sink_trim_output sink_trim_out sink_reference stage_supply vdd sg13_lv_pmos w=4.8u l=20u ng=32 ; 32 units
xm_sink_branch0 sink_branch0 sink_reference stage_supply vdd sg13_lv_pmos w=0.15u l=20u ng=1 ; 1 units
xm_sink_branch1 sink_branch1 sink_reference stage_supply vdd sg13_lv_pmos w=0.30u l=20u ng=2 ; 2 units
xm_sink_branch2 sink_branch2 sink_reference stage_supply vdd sg13_lv_pmos w=0.60u l=20u ng=4 ; 4 units
xm_sink_branch3 sink_branch3 sink_reference stage_supply vdd sg13_lv_pmos w=1.20u l=20u ng=8 ; 8 units

* steer each branch to the diode (bit clear) or to the output (bit set)
xs_sink_to_diode0 sink_reference trim_n0 sink_branch0 vdd sg13_lv_pmos w=0.5u l=0.13u ; wide, its source sits mid-rail
xs_sink_to_output0 sink_branch0 trim_n0 sink_trim_out vss sg13_lv_nmos w=0.15u l=0.13u ; off at a negative gate-source voltage
xs_sink_to_diode1 sink_reference trim_n1 sink_branch1 vdd sg13_lv_pmos w=0.5u l=0.13u ; wide, its source sits mid-rail
xs_sink_to_output1 sink_branch1 trim_n1 sink_trim_out vss sg13_lv_nmos w=0.15u l=0.13u ; off at a negative gate-source voltage
xs_sink_to_diode2 sink_reference trim_n2 sink_branch2 vdd sg13_lv_pmos w=0.5u l=0.13u ; wide, its source sits mid-rail
xs_sink_to_output2 sink_branch2 trim_n2 sink_trim_out vss sg13_lv_nmos w=0.15u l=0.13u ; off at a negative gate-source voltage
xs_sink_to_diode3 sink_reference trim_n3 sink_branch3 vdd sg13_lv_pmos w=0.5u l=0.13u ; wide, its source sits mid-rail
xs_sink_to_output3 sink_branch3 trim_n3 sink_trim_out vss sg13_lv_nmos w=0.15u l=0.13u ; off at a negative gate-source voltage

* source turn mirror, 1:1 from 10/2 um thick-oxide NMOS fingers, which stay saturated as diodes
xm_turn_diode source_trim_out source_trim_out vss vss sg13_hv_nmos w=100u l=2u ng=10 ; 200 um2, 0.5 mV sigma
xm_turn_output source_mirror source_trim_out vss vss sg13_hv_nmos w=100u l=2u ng=10 ; matches the diode

* source mirror, 1:20 from 0.15/4 um PMOS fingers. The short channel keeps the channel charge,
* which the output gives back to its gate line when its drain collapses between packets, near 0.5 fC.
xm_source_diode source_mirror source_mirror stage_supply vdd sg13_lv_pmos w=4.5u l=4u ng=30 ; 18 um2, 0.52 mV sigma
xm_source_output source_drain source_mirror stage_supply vdd sg13_lv_pmos w=90u l=4u ng=600 ; 20 diodes
xc_source_mirror vdd source_mirror cap_cmim w=30u l=30u ; 1.4 pF against the kick
xm_source_cascode ce source_cascode_gate source_drain vdd sg13_lv_pmos w=2u l=0.5u ; 15 nA/um, as its replica

* source cascode bias: a cascode replica on a mirror unit, so the mirror keeps the diode's drain voltage
xm_source_bias_unit source_bias_middle source_bias_middle stage_supply vdd sg13_lv_pmos w=1.5u l=4u ng=10 ; a third of the diode
xm_source_bias_replica source_cascode source_cascode source_bias_middle vdd sg13_lv_pmos w=0.15u l=0.5u ; 8 nA/um
xc_source_cascode vdd source_cascode cap_cmim w=14u l=14u ; 0.3 pF against the cascode gate charge

* source cascode gate: bias line during a packet, VDD otherwise
xs_source_on source_cascode src source_cascode_gate vss sg13_lv_nmos w=0.3u l=0.13u
xs_source_off source_cascode_gate src vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* sink mirror, 1:20 from 10/5 um thick-oxide NMOS fingers. A thin-oxide NMOS of matching area sits
* below 80 mV of gate voltage at these currents, so its diode leaves saturation and the trim ratio
* collapses, and a long one gives its channel charge back to the line between packets.
xm_sink_diode sink_trim_out sink_trim_out vss vss sg13_hv_nmos w=40u l=5u ng=4 ; 200 um2, 0.5 mV sigma
xm_sink_output sink_drain sink_trim_out sink_foot vss sg13_hv_nmos w=800u l=5u ng=80 ; 20 diodes
xc_sink_mirror sink_trim_out vss cap_cmim w=30u l=30u ; 1.4 pF against the kick
xs_sink_foot sink_foot pd_b vss vss sg13_lv_nmos w=1u l=0.13u ; stops the output in PD
xm_sink_cascode ce sink_cascode_gate sink_drain vss sg13_lv_nmos w=2u l=0.13u ; short, leaks least at zero gate voltage

* sink cascode bias: a cascode replica on a mirror unit
xm_sink_bias_unit sink_bias_middle sink_bias_middle vss vss sg13_hv_nmos w=10u l=5u ; a quarter of the diode
xm_sink_bias_replica sink_cascode sink_cascode sink_bias_middle vss sg13_lv_nmos w=0.15u l=0.13u ; 8 nA/um
xc_sink_cascode sink_cascode vss cap_cmim w=14u l=14u ; 0.3 pF against the cascode gate charge

* sink cascode gate: bias line during a packet, VSS otherwise
xs_sink_on sink_cascode snk_b sink_cascode_gate vdd sg13_lv_pmos w=0.3u l=0.13u
xs_sink_off sink_cascode_gate snk_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* wire estimates
cw_stage_supply stage_supply vss 2f
cw_source_reference source_reference vss 2f
cw_sink_reference sink_reference vss 2f
cw_source_trim_out source_trim_out vss 2f
cw_sink_trim_out sink_trim_out vss 2f
cw_source_mirror source_mirror vss 2f
cw_source_drain source_drain vss 2f
cw_sink_drain sink_drain vss 2f
cw_source_cascode_gate source_cascode_gate vss 2f
cw_sink_cascode_gate sink_cascode_gate vss 2f
cw_sink_foot sink_foot vss 2f
cw_source_bias_middle source_bias_middle vss 2f
cw_sink_bias_middle sink_bias_middle vss 2f
cw_source_branch0 source_branch0 vss 1f
cw_source_branch1 source_branch1 vss 1f
cw_source_branch2 source_branch2 vss 1f
cw_source_branch3 source_branch3 vss 1f
cw_sink_branch0 sink_branch0 vss 1f
cw_sink_branch1 sink_branch1 vss 1f
cw_sink_branch2 sink_branch2 vss 1f
cw_sink_branch3 sink_branch3 vss 1f

.ends cupril_outstage
