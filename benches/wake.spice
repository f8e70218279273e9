* wake bench: RE after 200 clocks of power-down at +1 nA

.param i_f=1n code_p=9 code_n=9
.param pd_release=95u pd_enter=2.095m pd_wake=6.095m vref_time=1 vref_step=0
.param ramp_start=0 ramp_rate=0 ramp_time=0 hold_level=0.3
.include benches/drivers.spice

.include benches/options.spice
.control
save v(clk) v(pd) v(re) v(refpin) v(dp) v(dn) v(xmacro.ready)
tran 0.5u 10.65m 0 1u
rusage trantime traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(clk) v(pd) v(re) v(refpin) v(dp) v(dn) v(xmacro.ready)
.endc
.end
