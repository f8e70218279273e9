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
