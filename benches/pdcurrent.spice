* power-down bench: supply current with the clock running

.param i_f=1n code_p=9 code_n=9
.param pd_release=1 pd_enter=2 pd_wake=3 vref_time=4 vref_step=0
.param ramp_start=0 ramp_rate=0 ramp_time=0 hold_level=0.3
.include benches/drivers.spice

.include benches/options.spice
.control
save v(clk) v(pd) i(vdd) i(vddl)
tran 0.5u 1.3m 0 1u
set wr_singlescale
set wr_vecnames
wrdata pdcurrent.dat v(clk) v(pd) i(vdd) i(vddl)
.endc
.end
