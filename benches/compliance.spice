* Output stage and bias: packet charge over the CE compliance range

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
save i(vforce) v(ready)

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
.endc
.end
