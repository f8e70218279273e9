* loop bench: whole macro and decimator at +10 nA

.param i_f=10n code_p=7 code_n=7
.param pd_release=95u pd_enter=1 pd_wake=2 vref_time=1 vref_step=0
.param ramp_start=0 ramp_rate=0 ramp_time=0 hold_level=0.3
.include benches/drivers.spice

* decimator in d_cosim, M = 256
vm2 m2 0 0
vm1 m1 0 0
vm0 m0 0 0
.include benches/decimator_loop.spice

.options method=gear reltol=1e-3 chgtol=1e-16
.control
save v(clk) v(pd) v(re) v(refpin) v(ce) i(vwe) v(dp) v(dn) v(valid)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13)
tran 0.5u 7.2m 0 2u uic
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(clk) v(pd) v(re) v(refpin) v(ce) i(vwe) v(dp) v(dn) v(valid)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13)
.endc
.end
