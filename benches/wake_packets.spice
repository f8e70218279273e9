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

* signal inverters, trim pins and the stage with its bias
.include benches/stage_drivers.spice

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
