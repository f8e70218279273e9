* Cupril output stage
.subckt cupril_outstage ce src src_b snk snk_b pd pd_b ready ready_b trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3
+ source_reference sink_reference source_cascode sink_cascode vdd vss

* source mirror, input side
xm_source_input source_reference source_reference vdd vdd sg13_lv_pmos w=5.25u l=20u ng=35
xm_source_input0 source_reference source_reference source_input0 vdd sg13_lv_pmos w=0.15u l=20u
xm_source_input1 source_reference source_reference source_input1 vdd sg13_lv_pmos w=0.3u l=20u ng=2
xm_source_input2 source_reference source_reference source_input2 vdd sg13_lv_pmos w=0.6u l=20u ng=4
xm_source_input3 source_reference source_reference source_input3 vdd sg13_lv_pmos w=1.2u l=20u ng=8
xs_source_input0 source_input0 trim_p0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xs_source_input1 source_input1 trim_p1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xs_source_input2 source_input2 trim_p2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xs_source_input3 source_input3 trim_p3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* source mirror, output side
xm_source_output source_drain source_reference vdd vdd sg13_lv_pmos w=15.75u l=2.98u ng=105
xm_source_output0 source_output0 source_reference vdd vdd sg13_lv_pmos w=0.45u l=2.98u ng=3
xm_source_output1 source_output1 source_reference vdd vdd sg13_lv_pmos w=0.9u l=2.98u ng=6
xm_source_output2 source_output2 source_reference vdd vdd sg13_lv_pmos w=1.8u l=2.98u ng=12
xm_source_output3 source_output3 source_reference vdd vdd sg13_lv_pmos w=3.6u l=2.98u ng=24
xs_source_output0 source_output0 trim_p0 source_drain vss sg13_lv_nmos w=0.15u l=0.13u
xs_source_output1 source_output1 trim_p1 source_drain vss sg13_lv_nmos w=0.15u l=0.13u
xs_source_output2 source_output2 trim_p2 source_drain vss sg13_lv_nmos w=0.15u l=0.13u
xs_source_output3 source_output3 trim_p3 source_drain vss sg13_lv_nmos w=0.15u l=0.13u

* source cascode
xs_source source_drain src_b source_middle vdd sg13_lv_pmos w=1u l=0.5u
xm_source_cascode ce source_cascode source_middle vdd sg13_lv_pmos w=30u l=0.5u ng=30
xm_source_bias source_cascode source_cascode vdd vdd sg13_lv_pmos w=0.15u l=10u
xc_source_bias vdd source_cascode cap_cmim w=8u l=8u
xm_source_dummy src source_reference src vdd sg13_lv_pmos w=2.4u l=2.98u ng=16

* sink trim, input side
xm_sink_input sink_reference sink_reference vdd vdd sg13_lv_pmos w=5.25u l=20u ng=35
xm_sink_input0 sink_reference sink_reference sink_input0 vdd sg13_lv_pmos w=0.15u l=20u
xm_sink_input1 sink_reference sink_reference sink_input1 vdd sg13_lv_pmos w=0.3u l=20u ng=2
xm_sink_input2 sink_reference sink_reference sink_input2 vdd sg13_lv_pmos w=0.6u l=20u ng=4
xm_sink_input3 sink_reference sink_reference sink_input3 vdd sg13_lv_pmos w=1.2u l=20u ng=8
xs_sink_input0 sink_input0 trim_n0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xs_sink_input1 sink_input1 trim_n1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xs_sink_input2 sink_input2 trim_n2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xs_sink_input3 sink_input3 trim_n3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* sink trim, output side
xm_sink_output sink_line sink_reference vdd vdd sg13_lv_pmos w=10.5u l=20u ng=70
xm_sink_output0 sink_output0 sink_reference vdd vdd sg13_lv_pmos w=0.3u l=20u ng=2
xm_sink_output1 sink_output1 sink_reference vdd vdd sg13_lv_pmos w=0.6u l=20u ng=4
xm_sink_output2 sink_output2 sink_reference vdd vdd sg13_lv_pmos w=1.2u l=20u ng=8
xm_sink_output3 sink_output3 sink_reference vdd vdd sg13_lv_pmos w=2.4u l=20u ng=16
xs_sink_output0 sink_output0 trim_n0 sink_line vss sg13_lv_nmos w=0.15u l=0.13u
xs_sink_output1 sink_output1 trim_n1 sink_line vss sg13_lv_nmos w=0.15u l=0.13u
xs_sink_output2 sink_output2 trim_n2 sink_line vss sg13_lv_nmos w=0.15u l=0.13u
xs_sink_output3 sink_output3 trim_n3 sink_line vss sg13_lv_nmos w=0.15u l=0.13u

* sink mirror
xm_sink_diode sink_line sink_line vss vss sg13_lv_nmos w=1.5u l=135u
xm_sink_output sink_drain sink_line vss vss sg13_lv_nmos w=3.5u l=16u ng=4
xm_sink_dummy snk_b sink_line snk_b vss sg13_lv_nmos w=0.8u l=16u ng=2

* sink cascode
xs_sink sink_drain snk sink_middle vss sg13_lv_nmos w=1u l=0.13u
xm_sink_cascode ce sink_cascode sink_middle vss sg13_lv_nmos w=60u l=0.3u ng=20
xm_sink_bias sink_cascode sink_cascode vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xc_sink_bias sink_cascode vss cap_cmim w=8u l=8u

* power-down levels of the lines
xs_source_reference_pd source_reference pd_b vdd vdd sg13_lv_pmos w=0.15u l=1u
xs_sink_reference_pd sink_reference pd_b vdd vdd sg13_lv_pmos w=0.15u l=1u
xs_source_cascode_pd source_cascode pd_b vdd vdd sg13_lv_pmos w=0.15u l=1u
xs_sink_cascode_pd sink_cascode pd vss vss sg13_lv_nmos w=0.15u l=0.13u
xs_sink_line_pd sink_line pd vss vss sg13_lv_nmos w=0.15u l=0.13u

.ends cupril_outstage
