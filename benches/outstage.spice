* Output stage and bias: packet currents, trim, compliance and kickback

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* source packet from 10 to 30 us, sink packet from 40 to 60 us
vsrc_in src_in 0 pwl(0 0 10u 0 10.01u {vdd} 30u {vdd} 30.01u 0)
vsnk_in snk_in 0 pwl(0 0 40u 0 40.01u {vdd} 60u {vdd} 60.01u 0)
vpd_in pd_in 0 0

* trim inputs, set per run
vtp0_in tp0_in 0 0
vtp1_in tp1_in 0 0
vtp2_in tp2_in 0 0
vtp3_in tp3_in 0 0
vtn0_in tn0_in 0 0
vtn1_in tn1_in 0 0
vtn2_in tn2_in 0 0
vtn3_in tn3_in 0 0

* input resistors
rsrc src_in src_r 4.7k
rsnk snk_in snk_r 4.7k
rpd pd_in pd_r 4.7k
rtp0 tp0_in tp0_r 4.7k
rtp1 tp1_in tp1_r 4.7k
rtp2 tp2_in tp2_r 4.7k
rtp3 tp3_in tp3_r 4.7k
rtn0 tn0_in tn0_r 4.7k
rtn1 tn1_in tn1_r 4.7k
rtn2 tn2_in tn2_r 4.7k
rtn3 tn3_in tn3_r 4.7k

* kit inverters (sg13g2_inv_1 devices) on VDD, each pair gives a signal and its complement
xn_src1 src_b src_r vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_src1 src_b src_r vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_src2 src src_b vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_src2 src src_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_snk1 snk_b snk_r vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_snk1 snk_b snk_r vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_snk2 snk snk_b vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_snk2 snk snk_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_pd1 pd_b pd_r vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_pd1 pd_b pd_r vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_pd2 pd pd_b vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_pd2 pd pd_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_tp0a tpb0 tp0_r vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_tp0a tpb0 tp0_r vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_tp0b tp0 tpb0 vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_tp0b tp0 tpb0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_tp1a tpb1 tp1_r vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_tp1a tpb1 tp1_r vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_tp1b tp1 tpb1 vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_tp1b tp1 tpb1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_tp2a tpb2 tp2_r vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_tp2a tpb2 tp2_r vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_tp2b tp2 tpb2 vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_tp2b tp2 tpb2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_tp3a tpb3 tp3_r vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_tp3a tpb3 tp3_r vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_tp3b tp3 tpb3 vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_tp3b tp3 tpb3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_tn0a tnb0 tn0_r vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_tn0a tnb0 tn0_r vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_tn0b tn0 tnb0 vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_tn0b tn0 tnb0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_tn1a tnb1 tn1_r vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_tn1a tnb1 tn1_r vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_tn1b tn1 tnb1 vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_tn1b tn1 tnb1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_tn2a tnb2 tn2_r vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_tn2a tnb2 tn2_r vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_tn2b tn2 tnb2 vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_tn2b tn2 tnb2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_tn3a tnb3 tn3_r vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_tn3a tnb3 tn3_r vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn_tn3b tn3 tnb3 vss vss sg13_lv_nmos w=0.74u l=0.13u
xp_tn3b tn3 tnb3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u

* device under test
xbias pd pd_b source_reference sink_reference source_cascode sink_cascode ready vdd vss cupril_bias
xstage ce src src_b snk snk_b pd pd_b tp0 tp1 tp2 tp3 tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 tnb0 tnb1 tnb2 tnb3
+ source_reference sink_reference source_cascode sink_cascode ready vdd vss cupril_outstage

* CE load: a forced voltage, or the counter electrode (18.5 kOhm and 2 nF) when rforce is opened
vforce force 0 0.3
rforce ce force 1m
vsolution solution 0 0.3
vcounter ce counter 0
rcounter counter layer 18.5k
ccounter layer solution 2n

* line holders for the kickback reference, open unless altered to 1 Ohm
vhold_source_gate hold_source_gate 0 0
vhold_sink_gate hold_sink_gate 0 0
vhold_source_bias hold_source_bias 0 0
vhold_sink_bias hold_sink_bias 0 0
rhold_source_gate hold_source_gate xstage.source_mirror_gate 1e15
rhold_sink_gate hold_sink_gate xstage.sink_mirror_gate 1e15
rhold_source_bias hold_source_bias xstage.source_cascode_bias 1e15
rhold_sink_bias hold_sink_bias xstage.sink_cascode_bias 1e15

* Hold the start-up and ready nodes high for the operating point, so that it is the running state
* with the lines connected. These nodes carry nA and the solver lands elsewhere without help.
.ic v(xbias.startup_sense)={vdd} v(xbias.ready_delay)={vdd} v(ready)={vdd}
.nodeset v(xbias.bias_n)=0.3 v(xbias.bias_p)={vdd-0.3}

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 rshunt=1e13

.control
set num_threads=1

* When the operating point fails, let the fallback transient run long enough for the lines to settle.
optran 1 1 1 1u 5m 0
save v(vdd) i(vforce) i(vcounter) v(xstage.source_mirror_gate) v(xstage.sink_mirror_gate) v(xstage.source_cascode_bias) v(xstage.sink_cascode_bias)

* set the nominal codes, nearest 30 nA at typical and 27 C
setplot const
let nominal_source = 9
let nominal_sink = 9

* read the supply for the trim levels
op
let supply_reading = v(vdd)
set supply_value = $&supply_reading
setplot const
let supply = $supply_value

* sweep both trim codes together at CE = 0.3 V
let ip = vector(16)
let in = vector(16)
let k = 0
while k < 16
  let level0 = (k % 2) * supply
  let level1 = (floor(k / 2) % 2) * supply
  let level2 = (floor(k / 4) % 2) * supply
  let level3 = (floor(k / 8) % 2) * supply
  alter vtp0_in dc = $&level0
  alter vtn0_in dc = $&level0
  alter vtp1_in dc = $&level1
  alter vtn1_in dc = $&level1
  alter vtp2_in dc = $&level2
  alter vtn2_in dc = $&level2
  alter vtp3_in dc = $&level3
  alter vtn3_in dc = $&level3
  tran 50n 66u
  meas tran qsource integ i(vforce) from=9.5u to=35u
  meas tran qsink integ i(vforce) from=39.5u to=65u
  let const.ip[const.k] = abs(qsource) / 20u * 1e9
  let const.in[const.k] = abs(qsink) / 20u * 1e9
  setplot const
  let value = ip[k]
  echo "ip_code_$&k = $&value"
  let value = in[k]
  echo "in_code_$&k = $&value"
  let k = k + 1
end

* report the nominal currents, the largest step and the span
let value = ip[nominal_source]
echo "ip_na = $&value"
let value = in[nominal_sink]
echo "in_na = $&value"
let steps_source = ip[1,15] / ip[0,14] - 1
let steps_sink = in[1,15] / in[0,14] - 1
let step_max = 100 * max(vecmax(steps_source), vecmax(steps_sink))
echo "step_max_pct = $&step_max"
let step_min = 100 * min(vecmin(steps_source), vecmin(steps_sink))
echo "step_min_pct = $&step_min"
let mid_source = sqrt(ip[7] * ip[8])
let mid_sink = sqrt(in[7] * in[8])
let span_low = max(ip[0] / mid_source, in[0] / mid_sink)
let span_high = min(ip[15] / mid_source, in[15] / mid_sink)
echo "span_low = $&span_low"
echo "span_high = $&span_high"

* apply the nominal codes and force CE to 0.3, 0.2 and 0.35 V
let level0 = (nominal_source % 2) * supply
let level1 = (floor(nominal_source / 2) % 2) * supply
let level2 = (floor(nominal_source / 4) % 2) * supply
let level3 = (floor(nominal_source / 8) % 2) * supply
alter vtp0_in dc = $&level0
alter vtp1_in dc = $&level1
alter vtp2_in dc = $&level2
alter vtp3_in dc = $&level3
let level0 = (nominal_sink % 2) * supply
let level1 = (floor(nominal_sink / 2) % 2) * supply
let level2 = (floor(nominal_sink / 4) % 2) * supply
let level3 = (floor(nominal_sink / 8) % 2) * supply
alter vtn0_in dc = $&level0
alter vtn1_in dc = $&level1
alter vtn2_in dc = $&level2
alter vtn3_in dc = $&level3
let qs = vector(3)
let qk = vector(3)
let leak = vector(3)
let levels = vector(3)
let levels[0] = 0.3
let levels[1] = 0.2
let levels[2] = 0.35
let j = 0
while j < 3
  let level = levels[j]
  alter vforce dc = $&level
  tran 50n 66u
  meas tran qsource integ i(vforce) from=9.5u to=35u
  meas tran qsink integ i(vforce) from=39.5u to=65u
  meas tran qidle integ i(vforce) from=4u to=9.5u
  let const.qs[const.j] = abs(qsource)
  let const.qk[const.j] = abs(qsink)
  let const.leak[const.j] = qidle / 5.5u * 1e12
  setplot const
  let j = j + 1
end
let change = vector(4)
let change[0] = 100 * (qs[1] / qs[0] - 1)
let change[1] = 100 * (qs[2] / qs[0] - 1)
let change[2] = 100 * (qk[1] / qk[0] - 1)
let change[3] = 100 * (qk[2] / qk[0] - 1)
let worst = change[0]
let m = 1
while m < 4
  if abs(change[m]) > abs(worst)
    let worst = change[m]
  end
  let m = m + 1
end
echo "compliance_pct = $&worst"
let worst = leak[0]
let m = 1
while m < 3
  if abs(leak[m]) > abs(worst)
    let worst = leak[m]
  end
  let m = m + 1
end
echo "ce_leak_pa = $&worst"

* measure kickback on the counter electrode, lines free and then held at their idle values
alter vforce dc = 0.3
alter rforce = 1e12
tran 50n 66u
meas tran qsource integ i(vcounter) from=9.5u to=35u
meas tran qsink integ i(vcounter) from=39.5u to=65u
meas tran source_gate find v(xstage.source_mirror_gate) at=9.5u
meas tran sink_gate find v(xstage.sink_mirror_gate) at=9.5u
meas tran source_bias find v(xstage.source_cascode_bias) at=9.5u
meas tran sink_bias find v(xstage.sink_cascode_bias) at=9.5u
set free_source = $&qsource
set free_sink = $&qsink
alter vhold_source_gate dc = $&source_gate
alter vhold_sink_gate dc = $&sink_gate
alter vhold_source_bias dc = $&source_bias
alter vhold_sink_bias dc = $&sink_bias
alter rhold_source_gate = 1
alter rhold_sink_gate = 1
alter rhold_source_bias = 1
alter rhold_sink_bias = 1
tran 50n 66u
meas tran qsource integ i(vcounter) from=9.5u to=35u
meas tran qsink integ i(vcounter) from=39.5u to=65u
set held_source = $&qsource
set held_sink = $&qsink
setplot const
let kick_source = 100 * ($free_source / $held_source - 1)
let kick_sink = 100 * ($free_sink / $held_sink - 1)
let worst = kick_source
if abs(kick_sink) > abs(kick_source)
  let worst = kick_sink
end
echo "kickback_pct = $&worst"
echo "kickback_source_pct = $&kick_source"
echo "kickback_sink_pct = $&kick_sink"
.endc
.end
