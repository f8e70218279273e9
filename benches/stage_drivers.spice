* Output-stage bench drivers and device under test

* kit inverters (sg13g2_inv_1 devices) on VDD give each signal and its complement
xn_pd1 pd_b pd_r vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_pd1 pd_b pd_r vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_pd2 pd pd_b vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_pd2 pd pd_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_src1 src_b src_r vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_src1 src_b src_r vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_src2 src src_b vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_src2 src src_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_snk1 snk_b snk_r vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_snk1 snk_b snk_r vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_snk2 snk snk_b vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_snk2 snk snk_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u

* trim pins at logic-rail levels through 10 kOhm and 20 fF, set per run
.param code_p = 9
.param code_n = 9
vtp0 tp0_src 0 {vddl * (floor(code_p / 1) - 2 * floor(code_p / 2))}
vtp1 tp1_src 0 {vddl * (floor(code_p / 2) - 2 * floor(code_p / 4))}
vtp2 tp2_src 0 {vddl * (floor(code_p / 4) - 2 * floor(code_p / 8))}
vtp3 tp3_src 0 {vddl * (floor(code_p / 8) - 2 * floor(code_p / 16))}
vtn0 tn0_src 0 {vddl * (floor(code_n / 1) - 2 * floor(code_n / 2))}
vtn1 tn1_src 0 {vddl * (floor(code_n / 2) - 2 * floor(code_n / 4))}
vtn2 tn2_src 0 {vddl * (floor(code_n / 4) - 2 * floor(code_n / 8))}
vtn3 tn3_src 0 {vddl * (floor(code_n / 8) - 2 * floor(code_n / 16))}
rtp0 tp0_src trim_p0 10k
rtp1 tp1_src trim_p1 10k
rtp2 tp2_src trim_p2 10k
rtp3 tp3_src trim_p3 10k
rtn0 tn0_src trim_n0 10k
rtn1 tn1_src trim_n1 10k
rtn2 tn2_src trim_n2 10k
rtn3 tn3_src trim_n3 10k
ctp0 trim_p0 0 20f
ctp1 trim_p1 0 20f
ctp2 trim_p2 0 20f
ctp3 trim_p3 0 20f
ctn0 trim_n0 0 20f
ctn1 trim_n1 0 20f
ctn2 trim_n2 0 20f
ctn3 trim_n3 0 20f

* device under test
xbias pd pd_b source_reference sink_reference source_cascode sink_cascode ready ready_b vdd vss cupril_bias
xstage ce src src_b snk snk_b pd pd_b ready ready_b trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3
+ source_reference sink_reference source_cascode sink_cascode vdd vss cupril_outstage
