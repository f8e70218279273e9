* logic check: flip-flops, logic and level shifters, run by hand at each corner
.include cells/cupril_dff.spice
.include cells/cupril_logic.spice
.include cells/cupril_lshift.spice
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vclk clks 0 pulse(0 {vddl} 10u 20n 20n 9.98u 20u)
rclk clks clk 1k
vpd pds 0 pwl(0 {vddl} 35u {vddl} 35.02u 0 150u 0 150.02u {vddl})
rpd pds pd 1k
* detector outputs, changing in mid evaluation (CLK low)
vs1 s1 0 pwl(0 0 55u 0 55.1u {vdd} 95u {vdd} 95.1u 0)
vs2 s2 0 pwl(0 0 75u 0 75.1u {vdd} 115u {vdd} 115.1u 0)
vt t 0 0
x1 s1 clk_ff pdi q1 q1b vdd 0 cupril_dff
x2 s2 clk_ff pdi q2 q2b vdd 0 cupril_dff
xl clk pd t t t t t t t t q1 q1b q2 q2b pre pre_b clk_ff pdi pd_b src src_b snk snk_b
+ tp0 tp1 tp2 tp3 tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 tnb0 tnb1 tnb2 tnb3 vdd 0 cupril_logic
xls1 src dp vdd vddl 0 cupril_lshift
xls2 snk dn vdd vddl 0 cupril_lshift
.options method=gear reltol=1e-4
.control
tran 0.1u 200u
wrdata lg.dat v(clk) v(pd) v(pre) v(clk_ff) v(q1) v(q2) v(src) v(snk) v(dp) v(dn) v(tp0) v(tpb0)
meas tran ipd avg i(vdd) from=160u to=200u
meas tran ipdl avg i(vddl) from=160u to=200u
.endc
.end
