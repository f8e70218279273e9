* Bias start-up after a supply ramp and after PD release

* first run: PD low, supply ramped from 0 V in 10 us
* second run: supply steady, PD high for the operating point and released at 20 us
vdd vdd 0 pwl(0 {vdd * (1 - ramp)} 10u {vdd})
.param ramp = 0
vss vss 0 0
vpd_in pd_in 0 pwl(0 {vdd * (1 - ramp)} 20u {vdd * (1 - ramp)} 20.02u 0)
rpd pd_in pd_r 4.7k

* kit inverters (sg13g2_inv_1 devices) on VDD give PD and its complement
xn_pd1 pd_b pd_r vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_pd1 pd_b pd_r vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_pd2 pd pd_b vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_pd2 pd pd_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u

* trim pins at the nominal code 9 through 10 kOhm and 20 fF
vtrim_set trim_set 0 {vddl}
rtp0 trim_set trim_p0 10k
rtp3 trim_set trim_p3 10k
rtn0 trim_set trim_n0 10k
rtn3 trim_set trim_n3 10k
rtp1 0 trim_p1 10k
rtp2 0 trim_p2 10k
rtn1 0 trim_n1 10k
rtn2 0 trim_n2 10k
ctp0 trim_p0 0 20f
ctp1 trim_p1 0 20f
ctp2 trim_p2 0 20f
ctp3 trim_p3 0 20f
ctn0 trim_n0 0 20f
ctn1 trim_n1 0 20f
ctn2 trim_n2 0 20f
ctn3 trim_n3 0 20f

* bias loaded by the output stage, no packets
xbias pd pd_b source_reference sink_reference source_cascode sink_cascode ready ready_b vdd vss cupril_bias
xstage ce vss vdd vss vdd pd pd_b ready ready_b trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3
+ source_reference sink_reference source_cascode sink_cascode vdd vss cupril_outstage

* counter electrode
rcounter ce layer 18.5k
ccounter layer solution 2n
vsolution solution 0 0.3

.include benches/options.spice

.control
set num_threads=1
save v(ready) i(vdd) @n.xbias.xm_source_reference.nsg13_hv_nmos[ids] @n.xbias.xm_inject.nsg13_lv_pmos[ids]

* release PD from its operating point at 20 us
tran 0.5u 1.5m
set release_plot = $curplot
let iref = @n.xbias.xm_source_reference.nsg13_hv_nmos[ids]
meas tran release_final avg iref from=1.45m to=1.5m
* last time ready was low, the end of the run if it never rose
let ready_release = vecmax((v(ready) lt 0.3) * time)
meas tran idd_idle avg i(vdd) from=1.45m to=1.5m
meas tran idd_pd avg i(vdd) from=10u to=19u
meas tran inject avg @n.xbias.xm_inject.nsg13_lv_pmos[ids] from=1.45m to=1.5m
set release_final = $&release_final

* ramp the supply from 0 V with PD low
alterparam ramp = 1
reset
save v(ready) i(vdd) @n.xbias.xm_source_reference.nsg13_hv_nmos[ids] @n.xbias.xm_inject.nsg13_lv_pmos[ids]
tran 0.5u 1.5m
let iref = @n.xbias.xm_source_reference.nsg13_hv_nmos[ids]
meas tran ramp_final avg iref from=1.45m to=1.5m
let ready_ramp = vecmax((v(ready) lt 0.3) * time)
set ramp_final = $&ramp_final

* Settle each run against the other run's final current, so that a dead reference cannot pass.
* The settling time is the last time point more than 5% off.
let outside = abs(iref / $release_final - 1) gt 0.05
let settle_ramp = vecmax(outside * time)
set settle_ramp = $&settle_ramp
set ready_ramp = $&ready_ramp
setplot $release_plot
let outside = (abs(iref / $ramp_final - 1) gt 0.05) * (time gt 20e-6)
let settle_release = vecmax(outside * time) - 20e-6

* report the figures
let settle = max($settle_ramp, settle_release) * 1e6
echo "settle_us = $&settle"
let value = $settle_ramp * 1e6
echo "settle_ramp_us = $&value"
let value = settle_release * 1e6
echo "settle_release_us = $&value"
let value = release_final * 1e9
echo "iref_na = $&value"
let value = $ramp_final * 1e9
echo "iref_ramp_na = $&value"
let value = (ready_release - 20e-6) * 1e6
echo "ready_release_us = $&value"
let value = $ready_ramp * 1e6
echo "ready_ramp_us = $&value"
let value = -idd_idle * 1e9
echo "idd_idle_na = $&value"
let value = -idd_pd * 1e9
echo "idd_pd_na = $&value"
let value = abs(inject) * 1e9
echo "startup_leak_na = $&value"
rusage all
.endc
.end
