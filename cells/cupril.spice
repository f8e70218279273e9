* cupril potentiostat macro
.subckt cupril vdd vddl vss clk pd trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3
+ vref re ce we dp dn

* sign detectors, their outputs held low until the bias is ready
xdetect vref re pre pre_b ready_b s1 s2 vdd vss cupril_dbamp

* decision flip-flops, held clear until the bias is ready
xd1 s1 clk_ff ready_b q1 q1b vdd vss cupril_dff
xd2 s2 clk_ff ready_b q2 q2b vdd vss cupril_dff

* receivers, phases and decode
xlogic clk pd q1 q1b q2 q2b pre pre_b clk_ff pd_int pd_b src src_b snk snk_b vdd vss cupril_logic

* packet output stage and its bias
xstage ce src src_b snk snk_b pd_int pd_b ready ready_b trim_p0 trim_p1 trim_p2 trim_p3
+ trim_n0 trim_n1 trim_n2 trim_n3 source_reference sink_reference source_cascode sink_cascode
+ vdd vss cupril_outstage
xbias pd_int pd_b source_reference sink_reference source_cascode sink_cascode ready ready_b
+ vdd vss cupril_bias

* packet streams on the logic rail
xshift_p src dp vdd vddl vss cupril_lshift
xshift_n snk dn vdd vddl vss cupril_lshift

* the working electrode is only carried across the macro
.ends cupril
