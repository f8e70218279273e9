* Output stage and bias: the first packets after a drained power-down

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* PD high for the operating point, which is the state after a sleep of any length,
* released at 10 us. From the first clock after ready, ten source packets interleaved
* with ten sink packets, one clock each, and the same burst again 2 ms later as the
* settled reference.
vpd_in pd_in 0 pwl(0 {vdd} 10u {vdd} 10.02u 0)
.param tfirst = 2m
vsrc_first src_in src_mid pulse(0 {vdd} {tfirst} 20n 20n {20u - 20n} 40u 10)
vsrc_settled src_mid 0 pulse(0 {vdd} {tfirst + 2m} 20n 20n {20u - 20n} 40u 10)
vsnk_first snk_in snk_mid pulse(0 {vdd} {tfirst + 20u} 20n 20n {20u - 20n} 40u 10)
vsnk_settled snk_mid 0 pulse(0 {vdd} {tfirst + 2.02m} 20n 20n {20u - 20n} 40u 10)
rpd pd_in pd_r 4.7k
rsrc src_in src_r 4.7k
rsnk snk_in snk_r 4.7k

* kit inverters (sg13g2_inv_1 devices) on VDD give each signal and its complement
xn_pd1 pd_b pd_r vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_pd1 pd_b pd_r vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_pd2 pd pd_b vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_pd2 pd pd_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_src1 src_b src_r vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_src1 src_b src_r vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_src2 src src_b vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_src2 src src_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_snk1 snk_b snk_r vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_snk1 snk_b snk_r vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_snk2 snk snk_b vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_snk2 snk snk_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u

* trim pins at logic-rail levels through 10 kOhm and 20 fF, set per run
.param code_p = 9
.param code_n = 9
vtp0 tp0_src 0 {vddl * (floor(code_p / 1) - 2 * floor(code_p / 2))}
vtp1 tp1_src 0 {vddl * (floor(code_p / 2) - 2 * floor(code_p / 4))}
vtp2 tp2_src 0 {vddl * (floor(code_p / 4) - 2 * floor(code_p / 8))}
vtp3 tp3_src 0 {vddl * (floor(code_p / 8) - 2 * floor(code_p / 16))}
vtn0 tn0_src 0 {vddl * (floor(code_n / 1) - 2 * floor(code_n / 2))}
vtn1 tn1_src 0 {vddl * (floor(code_n / 2) - 2 * floor(code_n / 4))}
vtn2 tn2_src 0 {vddl * (floor(code_n / 4) - 2 * floor(code_n / 8))}
vtn3 tn3_src 0 {vddl * (floor(code_n / 8) - 2 * floor(code_n / 16))}
rtp0 tp0_src trim_p0 10k
rtp1 tp1_src trim_p1 10k
rtp2 tp2_src trim_p2 10k
rtp3 tp3_src trim_p3 10k
rtn0 tn0_src trim_n0 10k
rtn1 tn1_src trim_n1 10k
rtn2 tn2_src trim_n2 10k
rtn3 tn3_src trim_n3 10k
ctp0 trim_p0 0 20f
ctp1 trim_p1 0 20f
ctp2 trim_p2 0 20f
ctp3 trim_p3 0 20f
ctn0 trim_n0 0 20f
ctn1 trim_n1 0 20f
ctn2 trim_n2 0 20f
ctn3 trim_n3 0 20f

* device under test
xbias pd pd_b source_reference sink_reference source_cascode sink_cascode ready ready_b vdd vss cupril_bias
xstage ce src src_b snk snk_b pd pd_b ready ready_b trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3
+ source_reference sink_reference source_cascode sink_cascode vdd vss cupril_outstage

* CE forced to 0.3 V
vforce ce 0 0.3

.include benches/options.spice

.control
set num_threads=1
save i(vforce) v(ready)

* find ready with no packets
alterparam tfirst = 10m
reset
tran 0.5u 2m
meas tran tready when v(ready)=0.3 rise=1
let first = ceil(tready / 20u) * 20u
let value = (tready - 10u) * 1e6
echo "ready_us = $&value"
set first = $&first
let stop = first + 2.42m
set stop = $&stop

* fire both bursts from the first clock after ready
alterparam tfirst = $first
reset
tran 0.5u $stop
let worst_source = 0
let worst_sink = 0
let k = 0
while k < 10
  let t0 = $first + k * 40u
  let t1 = t0 + 20u
  let u0 = t0 + 2m
  let u1 = t1 + 2m
  meas tran qa integ i(vforce) from=$&t0 to=$&t1
  meas tran qb integ i(vforce) from=$&u0 to=$&u1
  let error = 100 * (qa / qb - 1)
  if abs(error) > abs(worst_source)
    let worst_source = error
  end
  echo "source_packet_$&k = $&error"
  let t0 = t0 + 20u
  let t1 = t1 + 20u
  let u0 = u0 + 20u
  let u1 = u1 + 20u
  meas tran qa integ i(vforce) from=$&t0 to=$&t1
  meas tran qb integ i(vforce) from=$&u0 to=$&u1
  let error = 100 * (qa / qb - 1)
  if abs(error) > abs(worst_sink)
    let worst_sink = error
  end
  echo "sink_packet_$&k = $&error"
  let k = k + 1
end

* settled packet currents and the worst first packet
let u0 = $first + 2m
let u1 = u0 + 20u
meas tran qs integ i(vforce) from=$&u0 to=$&u1
let u0 = u0 + 20u
let u1 = u1 + 20u
meas tran qk integ i(vforce) from=$&u0 to=$&u1
let value = abs(qs) / 20u * 1e9
echo "settled_source_na = $&value"
let value = abs(qk) / 20u * 1e9
echo "settled_sink_na = $&value"
echo "source_error_pct = $&worst_source"
echo "sink_error_pct = $&worst_sink"
let worst = worst_source
if abs(worst_sink) > abs(worst_source)
  let worst = worst_sink
end
echo "packet_error_pct = $&worst"
rusage all
.endc
.end
