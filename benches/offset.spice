* offset bench: RE offset at +5 nA from a start at the set point

.param i_f=5n code_p=9 code_n=9
.param pd_release=15u pd_enter=1 pd_wake=2 vref_time=1 vref_step=0
.param ramp_start=0 ramp_rate=0 ramp_time=0 hold_level=0.3
.include benches/drivers.spice

.include benches/options.spice
.control
save v(clk) v(pd) v(re) v(refpin) v(xmacro.ready)
tran 0.5u 2.285m 0 1u
rusage trantime traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(clk) v(pd) v(re) v(refpin) v(xmacro.ready)
.endc
.end
