* offset bench: RE offset at +5 nA from a start 10 mV off

.param i_f=5n code_p=7 code_n=7
.param pd_release=95u pd_enter=1 pd_wake=2 vref_time=1 vref_step=0
.param ramp_start=0 ramp_rate=0 ramp_time=0
.include benches/drivers.spice

.ic v(re)=0.29 v(ce)=0.306
.options method=gear reltol=1e-4
.control
save v(clk) v(pd) v(re) v(refpin)
tran 0.5u 1.4m 0 2u
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(clk) v(pd) v(re) v(refpin)
.endc
.end
