* Cupril output stage
.subckt cupril_outstage ce src src_b snk snk_b pd pd_b ready ready_b trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3
+ source_reference sink_reference source_cascode sink_cascode vdd vss

* supply of every PMOS branch, cut in PD because the NMOS sinks conduct at zero gate voltage
xs_stage_supply stage_supply pd vdd vdd sg13_lv_pmos w=2u l=0.3u

* source mirror with its trim, 20 (32 + code) / (47 - code) from 0.15/4 um PMOS fingers.
* A set bit takes its branch off the diode and adds twenty times as many fingers to the output.
xm_source_diode source_reference source_reference stage_supply vdd sg13_lv_pmos w=4.8u l=4u ng=32 ; 32 units, 28 um2 with the branches
xm_source_branch0 source_branch0 source_reference stage_supply vdd sg13_lv_pmos w=0.15u l=4u ng=1 ; 1 unit
xm_source_branch1 source_branch1 source_reference stage_supply vdd sg13_lv_pmos w=0.3u l=4u ng=2 ; 2 units
xm_source_branch2 source_branch2 source_reference stage_supply vdd sg13_lv_pmos w=0.6u l=4u ng=4 ; 4 units
xm_source_branch3 source_branch3 source_reference stage_supply vdd sg13_lv_pmos w=1.2u l=4u ng=8 ; 8 units
xm_source_output source_drain source_reference stage_supply vdd sg13_lv_pmos w=96u l=4u ng=640 ; 20 x 32 units
xm_source_extra0 source_extra0 source_reference stage_supply vdd sg13_lv_pmos w=3u l=4u ng=20 ; 20 x 1 units
xm_source_extra1 source_extra1 source_reference stage_supply vdd sg13_lv_pmos w=6u l=4u ng=40 ; 20 x 2 units
xm_source_extra2 source_extra2 source_reference stage_supply vdd sg13_lv_pmos w=12u l=4u ng=80 ; 20 x 4 units
xm_source_extra3 source_extra3 source_reference stage_supply vdd sg13_lv_pmos w=24u l=4u ng=160 ; 20 x 8 units

* steer the source branches
xs_source_to_diode0 source_reference trim_p0 source_branch0 vdd sg13_lv_pmos w=0.5u l=0.13u ; wide, its source sits mid-rail
xs_source_to_diode1 source_reference trim_p1 source_branch1 vdd sg13_lv_pmos w=0.5u l=0.13u
xs_source_to_diode2 source_reference trim_p2 source_branch2 vdd sg13_lv_pmos w=0.5u l=0.13u
xs_source_to_diode3 source_reference trim_p3 source_branch3 vdd sg13_lv_pmos w=0.5u l=0.13u
xs_source_to_output0 source_extra0 trim_p0 source_drain vss sg13_lv_nmos w=0.15u l=0.13u ; off at a negative gate-source voltage
xs_source_to_output1 source_extra1 trim_p1 source_drain vss sg13_lv_nmos w=0.15u l=0.13u
xs_source_to_output2 source_extra2 trim_p2 source_drain vss sg13_lv_nmos w=0.15u l=0.13u
xs_source_to_output3 source_extra3 trim_p3 source_drain vss sg13_lv_nmos w=0.15u l=0.13u
xc_source_mirror vdd source_reference cap_cmim w=30u l=30u ; 1.4 pF against the kick

* source cascode
xm_source_cascode ce source_cascode_gate source_drain vdd sg13_lv_pmos w=1.5u l=0.5u ng=10 ; ten times the replica's finger density, narrow against leakage

* source cascode bias: 1.4 bias currents through 2.5 bias resistors (7.3 kT/q) under the
* replica, and the denser cascode leaves the mirror about 5 kT/q of drain voltage at every
* corner, where a few millivolts of replica mismatch move its current little. The resistor
* is kept short because its own capacitance to the substrate sets how fast this line settles.
xr_source_bias stage_supply source_bias_middle vss rhigh w=0.5u l=250u b=107
xm_source_bias_replica source_cascode source_cascode source_bias_middle vdd sg13_lv_pmos w=1.2u l=0.5u ng=8
xc_source_cascode vdd source_cascode cap_cmim w=8u l=8u ; 0.1 pF, as on the sink side

* source cascode gate: bias line during a packet, VDD otherwise
xs_source_on source_cascode src source_cascode_gate vss sg13_lv_nmos w=0.3u l=0.13u
xs_source_off source_cascode_gate src vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* cancel the kick of the output drain on the source line with overlap of the same kind
xm_source_cancel src source_reference src vdd sg13_lv_pmos w=13.5u l=0.13u ng=90 ; its overlap, swung by VDD, matches the output drain overlap swung by 5 kT/q at code 9

* sink trim, (32 + code) / (47 - code) from 0.15/20 um PMOS fingers
xm_sink_trim_diode sink_reference sink_reference stage_supply vdd sg13_lv_pmos w=4.8u l=20u ng=32 ; 32 units, 96 um2
xm_sink_trim_output sink_trim_out sink_reference stage_supply vdd sg13_lv_pmos w=4.8u l=20u ng=32 ; 32 units
xm_sink_branch0 sink_branch0 sink_reference stage_supply vdd sg13_lv_pmos w=0.15u l=20u ng=1 ; 1 unit
xm_sink_branch1 sink_branch1 sink_reference stage_supply vdd sg13_lv_pmos w=0.30u l=20u ng=2 ; 2 units
xm_sink_branch2 sink_branch2 sink_reference stage_supply vdd sg13_lv_pmos w=0.60u l=20u ng=4 ; 4 units
xm_sink_branch3 sink_branch3 sink_reference stage_supply vdd sg13_lv_pmos w=1.20u l=20u ng=8 ; 8 units

* steer each sink branch to the diode (bit clear) or to the output (bit set)
xs_sink_to_diode0 sink_reference trim_n0 sink_branch0 vdd sg13_lv_pmos w=0.5u l=0.13u ; wide, its source sits mid-rail
xs_sink_to_output0 sink_branch0 trim_n0 sink_trim_out vss sg13_lv_nmos w=0.15u l=0.13u ; off at a negative gate-source voltage
xs_sink_to_diode1 sink_reference trim_n1 sink_branch1 vdd sg13_lv_pmos w=0.5u l=0.13u
xs_sink_to_output1 sink_branch1 trim_n1 sink_trim_out vss sg13_lv_nmos w=0.15u l=0.13u
xs_sink_to_diode2 sink_reference trim_n2 sink_branch2 vdd sg13_lv_pmos w=0.5u l=0.13u
xs_sink_to_output2 sink_branch2 trim_n2 sink_trim_out vss sg13_lv_nmos w=0.15u l=0.13u
xs_sink_to_diode3 sink_reference trim_n3 sink_branch3 vdd sg13_lv_pmos w=0.5u l=0.13u
xs_sink_to_output3 sink_branch3 trim_n3 sink_trim_out vss sg13_lv_nmos w=0.15u l=0.13u

* sink mirror, 1:10.25 from 10/5 um thick-oxide NMOS fingers. A thin-oxide NMOS of this length
* sits below 80 mV of gate voltage at these currents, so as a diode it leaves saturation.
* The output's own gate carries the line, so no capacitor slows it after PD.
xm_sink_diode sink_trim_out sink_trim_out vss vss sg13_hv_nmos w=40u l=5u ng=4 ; 200 um2, 0.5 mV sigma
xm_sink_output sink_drain sink_trim_out sink_foot vss sg13_hv_nmos w=410u l=5u ng=41 ; 10.25 diodes, which centres the sink code range at 37 C
xs_sink_foot sink_foot pd_b vss vss sg13_lv_nmos w=1u l=0.13u ; stops the output in PD
xm_sink_cascode ce sink_cascode_gate sink_drain vss sg13_lv_nmos w=1.5u l=0.13u ng=10 ; ten times the replica's finger density, short and narrow against leakage

* sink cascode bias: 1.5 bias currents through the same resistor under the replica
xm_sink_bias_replica sink_cascode sink_cascode sink_bias_middle vss sg13_lv_nmos w=1.2u l=0.13u ng=8
xr_sink_bias sink_bias_middle vss vss rhigh w=0.5u l=250u b=107
xc_sink_cascode sink_cascode vss cap_cmim w=8u l=8u ; 0.1 pF, a few times the cascode gate, and settles through the replica resistor within 100 us

* sink cascode gate: bias line during a packet, VSS otherwise
xs_sink_on sink_cascode snk_b sink_cascode_gate vdd sg13_lv_pmos w=0.3u l=0.13u
xs_sink_off sink_cascode_gate snk_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* cancel the kick of the output drain on the sink line with overlap of the same kind
xm_sink_cancel snk_b sink_trim_out snk_b vss sg13_hv_nmos w=42u l=0.45u ng=4 ; as on the source side, sized on the typical corner

* wire estimates
cw_stage_supply stage_supply vss 2f
cw_source_reference source_reference vss 2f
cw_sink_reference sink_reference vss 2f
cw_sink_trim_out sink_trim_out vss 2f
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
cw_source_extra0 source_extra0 vss 1f
cw_source_extra1 source_extra1 vss 1f
cw_source_extra2 source_extra2 vss 1f
cw_source_extra3 source_extra3 vss 1f
cw_sink_branch0 sink_branch0 vss 1f
cw_sink_branch1 sink_branch1 vss 1f
cw_sink_branch2 sink_branch2 vss 1f
cw_sink_branch3 sink_branch3 vss 1f

.ends cupril_outstage
