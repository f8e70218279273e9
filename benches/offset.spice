* offset bench: RE offset at +5 nA from a start 10 mV off

.param i_f=5n code_p=9 code_n=9
.param pd_release=95u pd_enter=1 pd_wake=2 vref_time=1 vref_step=0
.param ramp_start=0 ramp_rate=0 ramp_time=0 hold_level=0.29
.include benches/drivers.spice

.options method=gear reltol=1e-3 chgtol=1e-16 abstol=1e-14 rshunt=1e13
.control
save v(clk) v(pd) v(re) v(refpin)
optran 1 1 1 1u 5m 0
tran 0.5u 1.4m 0 1u
rusage trantime traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(clk) v(pd) v(re) v(refpin)
.endc
.end
