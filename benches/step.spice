* step bench: RE after a 20 mV set-point step at +1 nA

.param i_f=1n code_p=9 code_n=9
.param pd_release=95u pd_enter=1 pd_wake=2 vref_time=2015u vref_step=20m
.param ramp_start=0 ramp_rate=0 ramp_time=0 hold_level=0.3
.include benches/drivers.spice

.include benches/options.spice
.control
save v(clk) v(pd) v(re) v(refpin) v(xmacro.ready)
tran 0.5u 4.0m 0 1u
rusage trantime traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata step.dat v(clk) v(pd) v(re) v(refpin) v(xmacro.ready)
.endc
.end
