* Bias start-up and power-down

* first run: supply ramps to {vdd} in 10 us with PD high, PD released at 20 us
* second run: supply steady, PD high from 20 us to 4020 us
vdd vdd 0 pwl(0 0 10u {vdd})
vdrive drive 0 pwl(0 0 10u {vdd})
vss vss 0 0
vpd_in pd_in 0 pwl(0 0 10u {vdd} 20u {vdd} 20.01u 0)
vidle idle_in 0 0
rpd pd_in pd_r 4.7k
ridle idle_in idle_r 4.7k

* kit inverters (sg13g2_inv_1 devices) on the driver supply
xn_pd1 pd_b pd_r vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_pd1 pd_b pd_r drive drive sg13_lv_pmos w=1.12u l=0.13u
xn_pd2 pd pd_b vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_pd2 pd pd_b drive drive sg13_lv_pmos w=1.12u l=0.13u
xn_idle1 high idle_r vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_idle1 high idle_r drive drive sg13_lv_pmos w=1.12u l=0.13u
xn_idle2 low high vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_idle2 low high drive drive sg13_lv_pmos w=1.12u l=0.13u

* bias loaded by the output stage: no packets, nominal code 9 on both paths
xbias pd pd_b source_reference sink_reference source_cascode sink_cascode ready vdd vss cupril_bias
xstage ce low high low high pd pd_b high low low high low high high low high low low high low high high low
+ source_reference sink_reference source_cascode sink_cascode ready vdd vss cupril_outstage

* counter electrode
rcounter ce layer 18.5k
ccounter layer solution 2n
vsolution solution 0 0.3

* Hold the start-up and ready nodes high for the operating point, so that it is the running state
* with the lines connected. These nodes carry nA and the solver lands elsewhere without help.
.ic v(xbias.startup_sense)={vdd} v(xbias.ready_delay)={vdd} v(ready)={vdd}
.nodeset v(xbias.bias_n)=0.3 v(xbias.bias_p)={vdd-0.3}

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 rshunt=1e13

.control
set num_threads=1

* When the operating point fails, let the fallback transient run long enough for the lines to settle.
optran 1 1 1 1u 5m 0
save v(vdd) i(vdd) v(xstage.source_mirror_gate) v(xstage.sink_mirror_gate)
+ @n.xbias.xm_source_reference_0.nsg13_lv_nmos[ids] @n.xbias.xm_inject.nsg13_lv_pmos[ids]

* ramp the supply in PD and release at 20 us
tran 0.2u 420u
let iref = @n.xbias.xm_source_reference_0.nsg13_lv_nmos[ids]
meas tran iref_ramp avg iref from=400u to=420u
let error = abs(iref / iref_ramp - 1) - 0.05
meas tran settle_ramp when error=0 cross=last from=20u to=420u
meas tran inject avg @n.xbias.xm_inject.nsg13_lv_pmos[ids] from=380u to=420u
meas tran idd_active avg i(vdd) from=380u to=420u
meas tran supply find v(vdd) at=400u
set supply = $&supply
set settle_ramp = $&settle_ramp
set inject = $&inject
set idd_active = $&idd_active

* start settled, hold PD for 200 clocks from 20 us and release at 4020 us
alter @vdd[pwl] = [ 0 $supply 1 $supply ]
alter @vdrive[pwl] = [ 0 $supply 1 $supply ]
alter @vpd_in[pwl] = [ 0 0 20u 0 20.01u $supply 4020u $supply 4020.01u 0 ]
tran 0.2u 4420u
let iref = @n.xbias.xm_source_reference_0.nsg13_lv_nmos[ids]
meas tran iref_final avg iref from=4400u to=4420u
let error = abs(iref / iref_final - 1) - 0.05
meas tran settle_wake when error=0 cross=last from=4020u to=4420u
meas tran ipd avg i(vdd) from=3500u to=4000u
meas tran source_gate_idle find v(xstage.source_mirror_gate) at=19u
meas tran sink_gate_idle find v(xstage.sink_mirror_gate) at=19u
let started = time lt 4021u
let line_source = abs(v(xstage.source_mirror_gate) - source_gate_idle) - 2m + started
let line_sink = abs(v(xstage.sink_mirror_gate) - sink_gate_idle) - 2m + started
meas tran line_source_settle when line_source=0 cross=last from=4020u to=4420u
meas tran line_sink_settle when line_sink=0 cross=last from=4020u to=4420u

* report the figures
let settle = max($settle_ramp - 20u, settle_wake - 4020u) * 1e6
echo "settle_us = $&settle"
let value = iref_final * 1e9
echo "iref_na = $&value"
let value = -ipd * 1e9
echo "pd_current_na = $&value"
let value = abs($inject) * 1e9
echo "startup_leak_na = $&value"
let value = -$idd_active * 1e9
echo "idd_active_na = $&value"
let value = (max(line_source_settle, line_sink_settle) - 4020u) * 1e6
echo "lines_settle_us = $&value"
.endc
.end
