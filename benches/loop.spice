* loop bench: whole macro at +10 nA, then its packet streams through the decimator

.param i_f=10n code_p=9 code_n=9
.param pd_release=95u pd_enter=1 pd_wake=2 vref_time=1 vref_step=0
.param ramp_start=0 ramp_rate=0 ramp_time=0 hold_level=0.3
.include benches/drivers.spice

.include benches/options.spice
.control
save v(clk) v(pd) v(re) v(refpin) v(ce) i(vwe) v(dp) v(dn) v(vddl) v(xmacro.ready)
tran 0.5u 7.2m 0 1u
rusage trantime traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(clk) v(pd) v(re) v(refpin) v(ce) i(vwe) v(dp) v(dn) v(xmacro.ready)

* Replay the recorded streams into the decimator in d_cosim, M = 256. In the
* same transient as the macro, the bridges stopped it at clock edges with
* 'timestep too small'; the decimator does not act back on the macro.
let clk_share = v(clk) / v(vddl)
let pd_share = v(pd) / v(vddl)
let dp_share = v(dp) / v(vddl)
let dn_share = v(dn) / v(vddl)
unset wr_vecnames
wrdata replay_clock.dat clk_share pd_share
wrdata replay_packets.dat dp_share dn_share
source benches/decimator_replay.spice
tran 0.1u 7.2m 0 0.1u
set wr_vecnames
wrdata decimator.dat v(clk) v(valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7)
+ v(c8) v(c9) v(c10) v(c11) v(c12) v(c13)
.endc
.end
