* Bias start-up and power-down

* supply ramped from 0 V with PD low, then PD high from 600 us to 4700 us (205 clocks)
vdd vdd 0 pwl(0 0 10u {vdd})
vdrive drive 0 pwl(0 0 10u {vdd})
vss vss 0 0
vpd_in pd_in 0 pwl(0 0 600u 0 600.01u {vdd} 4700u {vdd} 4700.01u 0)
vidle idle_in 0 0
vtrim_high trim_high_in 0 {vddl}
vlevel level 0 {vdd}
rlevel level 0 1meg
rpd pd_in pd_r 4.7k
ridle idle_in idle_r 4.7k
rtrim_high trim_high_in trim_high 4.7k
rtrim_low trim_low 0 4.7k

* kit inverters (sg13g2_inv_1 devices) on the driver supply
xn_pd1 pd_b pd_r vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_pd1 pd_b pd_r drive drive sg13_lv_pmos w=1.12u l=0.13u
xn_pd2 pd pd_b vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_pd2 pd pd_b drive drive sg13_lv_pmos w=1.12u l=0.13u
xn_idle1 high idle_r vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_idle1 high idle_r drive drive sg13_lv_pmos w=1.12u l=0.13u
xn_idle2 low high vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_idle2 low high drive drive sg13_lv_pmos w=1.12u l=0.13u

* bias loaded by the output stage: no packets, code 9 on both paths
xbias pd pd_b source_reference_bias sink_reference source_cascode sink_cascode ready ready_b vdd vss cupril_bias
vreference source_reference_bias source_reference 0
xstage ce low high low high pd pd_b ready ready_b trim_high trim_low trim_low trim_high trim_high trim_low trim_low trim_high
+ source_reference sink_reference source_cascode sink_cascode vdd vss cupril_outstage

* counter electrode
rcounter ce layer 18.5k
ccounter layer solution 2n
vsolution solution 0 0.3

.options method=gear reltol=1e-3

.control
set num_threads=1
save v(level) i(vreference) i(vdd) @n.xbias.xm_inject.nsg13_lv_nmos[ids]

* reference value: a long run from the power-down operating point, released at 10 us
echo "startup: reference run from power-down"
op
let value = v(level)
set supply = $&value
alter @vdd[pwl] = [ 0 $supply 1 $supply ]
alter @vdrive[pwl] = [ 0 $supply 1 $supply ]
alter @vpd_in[pwl] = [ 0 $supply 10u $supply 10.01u 0 ]
tran 0.5u 1500u 0 2u
meas tran iref_reference avg i(vreference) from=1450u to=1500u
set reference = $&iref_reference

* power-up from 0 V with PD low, then a PD pulse and its release
echo "startup: power-up, power-down pulse and release"
alter @vdd[pwl] = [ 0 0 10u $supply ]
alter @vdrive[pwl] = [ 0 0 10u $supply ]
alter @vpd_in[pwl] = [ 0 0 600u 0 600.01u $supply 4700u $supply 4700.01u 0 ]
tran 0.5u 5300u 0 2u

* last time the reference is more than 5% off, in each settling window
let error = abs(i(vreference) / $reference - 1)
let bad = (error gt 0.05)
let first = (time le 600u) * bad
let settle_ramp = vecmax(first * time)
let second = (time ge 4700u) * bad
let settle_wake = vecmax(second * time) - 4700u
if settle_wake < 0
  let settle_wake = 0
end
let value = max(settle_ramp, settle_wake) * 1e6
echo "settle_us = $&value"
meas tran iref_end avg i(vreference) from=5280u to=5300u
let value = abs(iref_end) * 1e9
echo "iref_na = $&value"
meas tran ipd avg i(vdd) from=4000u to=4600u
let value = -ipd * 1e9
echo "pd_current_na = $&value"
meas tran inject avg @n.xbias.xm_inject.nsg13_lv_nmos[ids] from=500u to=600u
let value = abs(inject) * 1e9
echo "startup_leak_na = $&value"
meas tran idd_active avg i(vdd) from=500u to=600u
let value = -idd_active * 1e9
echo "idd_active_na = $&value"
let value = settle_ramp * 1e6
echo "settle_ramp_us = $&value"
let value = settle_wake * 1e6
echo "settle_wake_us = $&value"
.endc
.end
