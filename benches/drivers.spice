* bench drivers for the whole macro

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* clock on the logic rail, rising edges at k 20 us, 20 ns edges through 1 kohm
vclk clk_src 0 pulse(0 {vddl} 0 20n 20n 9.98u 20u)
rclk clk_src clk 1k
cclk clk 0 20f

* power-down: high from the start, so the operating point is the state after a
* sleep of any length; low from pd_release until pd_enter, high until pd_wake,
* then low
vpd pd_src 0 pwl(0 {vddl} {pd_release} {vddl} {pd_release + 20n} 0
+ {pd_enter} 0 {pd_enter + 20n} {vddl} {pd_wake} {vddl} {pd_wake + 20n} 0)
rpd pd_src pd 1k
cpd pd 0 20f

* static trim codes through 10 kohm; every input pin carries 20 fF of wire,
* which also keeps the driver's time constant out of the picoseconds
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

* set point from a 10 kohm source, stepping by vref_step at vref_time
vref ref_src 0 pwl(0 0.3 {vref_time} 0.3 {vref_time + 20n} {0.3 + vref_step})
rref ref_src refpin 10k
cref refpin 0 100f

* working electrode biased through 1 kohm
vwe we_src 0 0.1
rwe we_src we 1k

* wires to the decimator on the packet outputs
cdp dp 0 50f
cdn dn 0 50f

* macro and bench electrode
.include cells/cupril.spice
.include benches/electrode.spice
xcell we re ce electrode i_f={i_f} ramp_start={ramp_start} ramp_rate={ramp_rate} ramp_time={ramp_time}
+ hold_time={pd_release - 10u} hold_level={hold_level}
xmacro vdd vddl 0 clk pd trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3
+ refpin re ce we dp dn cupril
