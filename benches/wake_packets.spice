* Output stage and bias: the first packets after a drained power-down

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* PD high for the operating point, which is the state after a sleep of any length,
* released at 10 us, and CLK rising every 20 us
vpd_in pd_in 0 pwl(0 {vdd} 10u {vdd} 10.02u 0)
rpd pd_in pd_r 4.7k
vclk clk 0 pulse(0 {vdd} 20u 20n 20n 10u 20u)

* Source and sink requests alternate, one clock each from the rising edge. A dynamic
* master-slave flip-flop of pass gates samples ready on every rising edge, as the macro's
* flip-flops, held clear until ready, do, and lets the requests through from the first
* rising edge after ready. The macro's own flip-flop is not used here, because its master
* latch fell into the wrong state at this bench's time steps when ready or its clear
* changed while CLK was high. A stop from 1.5 ms blocks the requests again, and settled
* bursts follow at 1.9 ms (source first) and 2.7 ms (sink first), so that one of them
* begins with the same polarity as the first burst.
vsource_request source_request_b 0 pulse({vdd} 0 40u 20n 20n {20u - 20n} 40u)
vsink_request sink_request_b 0 pulse({vdd} 0 20u 20n 20n {20u - 20n} 40u)
vstop stop 0 pwl(0 0 1.5m 0 1.50002m {vdd} 1.905m {vdd} 1.90502m 0 2.32m 0 2.32002m {vdd} 2.735m {vdd} 2.73502m 0)

* sample ready and not stopped; the slave is held closed until ready
xn_enable_ready enable ready_b vss vss sg13_lv_nmos w=0.74u l=0.13u
xn_enable_stop enable stop vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_enable_ready enable_mid ready_b vdd vdd sg13_lv_pmos w=2.24u l=0.13u
xp_enable_stop enable stop enable_mid vdd sg13_lv_pmos w=2.24u l=0.13u
xn_clk_b clk_b clk vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_clk_b clk_b clk vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_master enable clk_b master vss sg13_lv_nmos w=0.74u l=0.13u
xp_master enable clk master vdd sg13_lv_pmos w=1.12u l=0.13u
cmaster master 0 20f
xn_master_b master_b master vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_master_b master_b master vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_slave master_b clk slave vss sg13_lv_nmos w=0.74u l=0.13u
xp_slave master_b clk_b slave vdd sg13_lv_pmos w=1.12u l=0.13u
cslave slave 0 20f
xp_slave_clear slave ready vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn_gate slave_b slave vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_gate slave_b slave vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_gate_b gate_b slave_b vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_gate_b gate_b slave_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u

* requests through the gate
xn_source_request source_packet source_request_b vss vss sg13_lv_nmos w=0.74u l=0.13u
xn_source_gate source_packet gate_b vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_source_request source_mid source_request_b vdd vdd sg13_lv_pmos w=2.24u l=0.13u
xp_source_gate source_packet gate_b source_mid vdd sg13_lv_pmos w=2.24u l=0.13u
xn_sink_request sink_packet sink_request_b vss vss sg13_lv_nmos w=0.74u l=0.13u
xn_sink_gate sink_packet gate_b vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_sink_request sink_mid sink_request_b vdd vdd sg13_lv_pmos w=2.24u l=0.13u
xp_sink_gate sink_packet gate_b sink_mid vdd sg13_lv_pmos w=2.24u l=0.13u

* request pins
rsrc source_packet src_r 4.7k
rsnk sink_packet snk_r 4.7k

* signal inverters, trim pins and the stage with its bias
.include benches/stage_drivers.spice

* CE forced to 0.3 V
vforce ce 0 0.3

.include benches/options.spice

.control
set num_threads=1
save i(vforce) v(ready) v(src) v(snk)
tran 0.5u 3.16m

* find ready, the first packet and its polarity
meas tran tready when v(ready)=0.3 rise=1
meas tran tsource when v(src)=0.3 rise=1
meas tran tsink when v(snk)=0.3 rise=1
let value = (tready - 10u) * 1e6
echo "ready_us = $&value"

* take the settled burst that starts with the same polarity
if tsource < tsink
  let first = tsource
  let source_slot = 0
  meas tran tsettled when v(src)=0.3 rise=1 td=1.905m
else
  let first = tsink
  let source_slot = 1
  meas tran tsettled when v(snk)=0.3 rise=1 td=2.735m
end
let value = (first - 10u) * 1e6
echo "first_us = $&value"

* compare each packet of the first burst with the same packet of the settled burst
let worst_source = 0
let worst_sink = 0
let j = 0
while j < 20
  let t0 = first + j * 20u
  let t1 = t0 + 20u
  let u0 = tsettled + j * 20u
  let u1 = u0 + 20u
  meas tran qa integ i(vforce) from=$&t0 to=$&t1
  meas tran qb integ i(vforce) from=$&u0 to=$&u1
  let error = 100 * (qa / qb - 1)
  let k = floor(j / 2)
  if (j - 2 * k) eq source_slot
    if abs(error) > abs(worst_source)
      let worst_source = error
    end
    echo "source_packet_$&k = $&error"
    let qs = qb
  else
    if abs(error) > abs(worst_sink)
      let worst_sink = error
    end
    echo "sink_packet_$&k = $&error"
    let qk = qb
  end
  let j = j + 1
end

* settled packet currents and the worst first packet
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
