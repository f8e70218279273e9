* offset bench with the drawn sign detectors: RE offset at +10 nA from a start at the set point

.param i_f=10n code_p=9 code_n=9
.param pd_release=15u pd_enter=1 pd_wake=2 vref_time=1 vref_step=0
.param ramp_start=0 ramp_rate=0 ramp_time=0 hold_level=0.3
.param stop_time=2.285m

* the blocks that stay schematic; the sign-off supplies the detector pair
.include cells/cupril_dff.spice
.include cells/cupril_logic.spice
.include cells/cupril_lshift.spice
.include cells/cupril_outstage.spice
.include cells/cupril_bias.spice
.include benches/drivers.spice

* the fine-step settings of make fine-loop, which finish the loop where the shared ones stop
.options method=gear reltol=1e-4 chgtol=1e-16
.tran 0.1u {stop_time} 0 0.1u
.control
save v(clk) v(pd) v(re) v(refpin) v(xmacro.ready)
run
rusage trantime traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(clk) v(pd) v(re) v(refpin) v(xmacro.ready)
.endc
.end
