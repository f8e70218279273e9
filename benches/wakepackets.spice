* Wake from power-down with a packet on every clock

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* power-down released at 10 us; packet commands start at the first clock slot after ready
vpd pd_in 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
vsrc src_in 0 pulse(0 {vdd} 2 10n 10n 20u 40u)
vsnk snk_in 0 pulse(0 {vdd} 2 10n 10n 20u 40u)
vtrim_high trim_high_in 0 {vddl}
vlevel level 0 {vdd}
rlevel level 0 1meg
rpd pd_in pd_r 4.7k
rsrc src_in src_r 4.7k
rsnk snk_in snk_r 4.7k
rtrim_high trim_high_in trim_high 4.7k
rtrim_low trim_low 0 4.7k

* kit inverters (sg13g2_inv_1 devices) on VDD, each pair gives a signal and its complement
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

* device under test at code 9 on both paths
xbias pd pd_b source_reference sink_reference source_cascode sink_cascode ready ready_b vdd vss cupril_bias
xstage ce src src_b snk snk_b pd pd_b ready ready_b trim_high trim_low trim_low trim_high trim_high trim_low trim_low trim_high
+ source_reference sink_reference source_cascode sink_cascode vdd vss cupril_outstage

* counter electrode
vcounter ce counter 0
rcounter counter layer 18.5k
ccounter layer solution 2n
rfaradaic layer solution 100meg
vsolution solution 0 0.3

.options method=gear reltol=1e-3

.control
set num_threads=1
save v(level) v(vdd) v(ready) v(src) i(vcounter)

* first run: find the rise of ready after PD release
echo "wakepackets: release from power-down"
tran 0.1u 500u 0 0.5u
let half_ready = v(ready) - 0.5 * v(vdd)
meas tran ready_rise when half_ready=0 rise=1
let value = (ready_rise - 10u) * 1e6
echo "ready_us = $&value"

* second run: a source packet in the first 20 us clock slot after ready, then sink and source in turn
let value = v(level)[0]
set supply = $&value
let slot = 5u + 20u * ceil((ready_rise - 5u) / 20u)
set first_source = $&slot
let value = slot + 20u
set first_sink = $&value
alter @vsrc[pulse] = [ 0 $supply $first_source 10n 10n 20u 40u ]
alter @vsnk[pulse] = [ 0 $supply $first_sink 10n 10n 20u 40u ]
echo "wakepackets: 60 packets from the first slot after ready"
tran 0.1u 1750u 0 0.5u
let half_ready = v(ready) - 0.5 * v(vdd)
meas tran ready_again when half_ready=0 rise=1
if ready_again > $first_source
  echo "wakepackets: ready rose after the first packet in the second run"
end
let half_source = v(src) - 0.5 * v(vdd)
meas tran source_rise when half_source=0 rise=1

* packet charge of each polarity, packets 1 to 30, in 20 us slots from the first command edge
let source = vector(30)
let sink = vector(30)
let i = 0
while i < 30
  let start = source_rise + i * 40u
  let stop = start + 20u
  meas tran q integ i(vcounter) from=$&start to=$&stop
  let source[i] = q
  let start = stop
  let stop = start + 20u
  meas tran q integ i(vcounter) from=$&start to=$&stop
  let sink[i] = -q
  let i = i + 1
end

* deviation of the first 10 packets of each polarity from the mean of packets 21 to 30
let worst = 0
let i = 0
while i < 10
  let deviation = 100 * (source[i] / mean(source[20,29]) - 1)
  if abs(deviation) > abs(worst)
    let worst = deviation
  end
  let deviation = 100 * (sink[i] / mean(sink[20,29]) - 1)
  if abs(deviation) > abs(worst)
    let worst = deviation
  end
  let i = i + 1
end
echo "first_packets_pct = $&worst"
let value = mean(source[20,29]) / 20u * 1e9
echo "settled_source_na = $&value"
let value = mean(sink[20,29]) / 20u * 1e9
echo "settled_sink_na = $&value"
let value = source[0] / 20u * 1e9
echo "first_source_na = $&value"
let value = sink[0] / 20u * 1e9
echo "first_sink_na = $&value"
.endc
.end
