* Output stage and bias: packet currents, trim, compliance and kickback

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* PD high for the operating point and released at 5 us; one source packet and one sink packet
* once the lines have settled
vpd_in pd_in 0 pwl(0 {vdd} 5u {vdd} 5.02u 0)
vsrc_in src_in 0 pwl(0 0 {tsrc} 0 {tsrc + 20n} {vdd} {tsrc + 20u} {vdd} {tsrc + 20.02u} 0)
vsnk_in snk_in 0 pwl(0 0 {tsnk} 0 {tsnk + 20n} {vdd} {tsnk + 20u} {vdd} {tsnk + 20.02u} 0)
.param tsrc = 1800u
.param tsnk = 1840u
rpd pd_in pd_r 4.7k
rsrc src_in src_r 4.7k
rsnk snk_in snk_r 4.7k

* signal inverters, trim pins and the stage with its bias
.include benches/stage_drivers.spice

* CE forced, 0.3 V unless altered
vforce ce 0 0.3

* line holders for the kickback reference, open unless altered to 1 Ohm
vhold_source_gate hold_source_gate 0 0
vhold_sink_gate hold_sink_gate 0 0
rhold_source_gate hold_source_gate source_reference 1e15
rhold_sink_gate hold_sink_gate xstage.sink_trim_out 1e15

.include benches/options.spice

.control
set num_threads=1
save i(vforce) v(ready) v(source_reference) v(xstage.sink_trim_out)

* nominal codes, nearest 30 nA at the typical corner and 27 C
let nominal_source = 9
let nominal_sink = 9

* sweep both codes together at CE = 0.3 V, each run from the power-down operating point
let ip = vector(16)
let in = vector(16)
let code = 0
while code < 16
  alterparam code_p = $&code
  alterparam code_n = $&code
  reset
  tran 0.5u 1870u
  meas tran qsource integ i(vforce) from=1798u to=1825u
  meas tran qsink integ i(vforce) from=1838u to=1865u
  meas tran tready when v(ready)=0.3 rise=1
  let const.ip[const.code] = abs(qsource) / 20u * 1e9
  let const.in[const.code] = abs(qsink) / 20u * 1e9
  setplot const
  let value = ip[code]
  echo "ip_code_$&code = $&value"
  let value = in[code]
  echo "in_code_$&code = $&value"
  let code = code + 1
end

* nominal currents, the largest step and the span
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

* codes nearest 30 nA and their distance from the ends of the range
let best_source = 0
let best_sink = 0
let m = 1
while m < 16
  if abs(ip[m] - 30) < abs(ip[best_source] - 30)
    let best_source = m
  end
  if abs(in[m] - 30) < abs(in[best_sink] - 30)
    let best_sink = m
  end
  let m = m + 1
end
echo "code_30na_source = $&best_source"
echo "code_30na_sink = $&best_sink"
let reach = min(min(best_source, 15 - best_source), min(best_sink, 15 - best_sink))
echo "reach_margin_codes = $&reach"

* nominal codes with CE forced to 0.3, 0.2 and 0.35 V
alterparam code_p = 9
alterparam code_n = 9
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
  reset
  alter vforce dc = $&level
  tran 0.5u 1870u
  meas tran qsource integ i(vforce) from=1798u to=1825u
  meas tran qsink integ i(vforce) from=1838u to=1865u
  meas tran qidle integ i(vforce) from=1770u to=1795u
  let const.qs[const.j] = abs(qsource)
  let const.qk[const.j] = abs(qsink)
  let const.leak[const.j] = qidle / 25u * 1e12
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

* kickback with CE forced to 0.3 V, lines free and then held at their idle values
reset
alter vforce dc = 0.3
tran 0.5u 1870u
meas tran qsource integ i(vforce) from=1798u to=1825u
meas tran qsink integ i(vforce) from=1838u to=1865u
meas tran source_gate find v(source_reference) at=1795u
meas tran sink_gate find v(xstage.sink_trim_out) at=1795u
set free_source = $&qsource
set free_sink = $&qsink
alter vhold_source_gate dc = $&source_gate
alter vhold_sink_gate dc = $&sink_gate
alter rhold_source_gate = 1
alter rhold_sink_gate = 1
tran 0.5u 1870u
meas tran qsource integ i(vforce) from=1798u to=1825u
meas tran qsink integ i(vforce) from=1838u to=1865u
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
rusage all
.endc
.end
