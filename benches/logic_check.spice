* logic check: flip-flops, logic and level shifters at one corner
.include cells/cupril_dff.spice
.include cells/cupril_logic.spice
.include cells/cupril_lshift.spice
.include benches/options.spice
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vclk clks 0 pulse(0 {vddl} 10u 20n 20n 9.98u 20u)
rclk clks clk 1k
vpd pds 0 pwl(0 {vddl} 35u {vddl} 35.02u 0 150u 0 150.02u {vddl})
rpd pds pd 1k

* detector outputs, changing in mid evaluation (CLK low)
vs1 s1 0 pwl(0 0 55u 0 55.1u {vdd} 95u {vdd} 95.1u 0)
vs2 s2 0 pwl(0 0 75u 0 75.1u {vdd} 115u {vdd} 115.1u 0)

* PD stands in for the bias's ready_b as the flip-flops' clear
x1 s1 clk_ff pdi q1 q1b vdd 0 cupril_dff
x2 s2 clk_ff pdi q2 q2b vdd 0 cupril_dff
xl clk pd q1 q1b q2 q2b pre pre_b clk_ff pdi pd_b src src_b snk snk_b vdd 0 cupril_logic
xls1 src dp vdd vddl 0 cupril_lshift
xls2 snk dn vdd vddl 0 cupril_lshift
cdp dp 0 50f
cdn dn 0 50f

.control
set num_threads=1
tran 0.5u 200u 0 1u
rusage trantime
meas tran idle_a find v(dp) at=60u
meas tran sink_dn find v(dn) at=80u
meas tran sink_dp find v(dp) at=80u
meas tran both_dn find v(dn) at=100u
meas tran source_dp find v(dp) at=120u
meas tran source_dn find v(dn) at=120u
meas tran after_dp find v(dp) at=140u
meas tran ipd avg i(vdd) from=160u to=200u
meas tran ipdl avg i(vddl) from=160u to=200u

* count the wrong levels: sink at 80 us, source at 120 us, none elsewhere
let half = mean(v(vddl)) / 2
let errors = (idle_a gt half) + (sink_dn lt half) + (sink_dp gt half) + (both_dn gt half)
let errors = errors + (source_dp lt half) + (source_dn gt half) + (after_dp gt half)
echo "errors = $&errors"
.endc
.end
