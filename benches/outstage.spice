* Output stage and bias: packet currents, trim, compliance and kickback

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* power-down released at 10 us
vpd pd_in 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)

* trim codes 0 to 15 in windows of 150 us from 400 us, then code 9 for three more windows
vtrim0 trim0_in 0 pwl(
+ 0u 0 550u 0 550.01u {vddl} 700u {vddl} 700.01u 0 850u 0 850.01u {vddl} 1000u {vddl}
+ 1000.01u 0 1150u 0 1150.01u {vddl} 1300u {vddl} 1300.01u 0 1450u 0 1450.01u {vddl}
+ 1600u {vddl} 1600.01u 0 1750u 0 1750.01u {vddl} 1900u {vddl} 1900.01u 0 2050u 0
+ 2050.01u {vddl} 2200u {vddl} 2200.01u 0 2350u 0 2350.01u {vddl} 2500u {vddl} 2500.01u 0
+ 2650u 0 2650.01u {vddl})
vtrim1 trim1_in 0 pwl(
+ 0u 0 700u 0 700.01u {vddl} 1000u {vddl} 1000.01u 0 1300u 0 1300.01u {vddl} 1600u {vddl}
+ 1600.01u 0 1900u 0 1900.01u {vddl} 2200u {vddl} 2200.01u 0 2500u 0 2500.01u {vddl}
+ 2800u {vddl} 2800.01u 0)
vtrim2 trim2_in 0 pwl(
+ 0u 0 1000u 0 1000.01u {vddl} 1600u {vddl} 1600.01u 0 2200u 0 2200.01u {vddl} 2800u {vddl}
+ 2800.01u 0)
vtrim3 trim3_in 0 pwl(
+ 0u 0 1600u 0 1600.01u {vddl})

* a source packet 90 us and a sink packet 120 us into every window
vsrc src_in 0 pwl(
+ 0u 0 490u 0 490.01u {vdd} 510u {vdd} 510.01u 0 640u 0 640.01u {vdd} 660u {vdd} 660.01u 0
+ 790u 0 790.01u {vdd} 810u {vdd} 810.01u 0 940u 0 940.01u {vdd} 960u {vdd} 960.01u 0
+ 1090u 0 1090.01u {vdd} 1110u {vdd} 1110.01u 0 1240u 0 1240.01u {vdd} 1260u {vdd}
+ 1260.01u 0 1390u 0 1390.01u {vdd} 1410u {vdd} 1410.01u 0 1540u 0 1540.01u {vdd}
+ 1560u {vdd} 1560.01u 0 1690u 0 1690.01u {vdd} 1710u {vdd} 1710.01u 0 1840u 0
+ 1840.01u {vdd} 1860u {vdd} 1860.01u 0 1990u 0 1990.01u {vdd} 2010u {vdd} 2010.01u 0
+ 2140u 0 2140.01u {vdd} 2160u {vdd} 2160.01u 0 2290u 0 2290.01u {vdd} 2310u {vdd}
+ 2310.01u 0 2440u 0 2440.01u {vdd} 2460u {vdd} 2460.01u 0 2590u 0 2590.01u {vdd}
+ 2610u {vdd} 2610.01u 0 2740u 0 2740.01u {vdd} 2760u {vdd} 2760.01u 0 2890u 0
+ 2890.01u {vdd} 2910u {vdd} 2910.01u 0 3040u 0 3040.01u {vdd} 3060u {vdd} 3060.01u 0
+ 3190u 0 3190.01u {vdd} 3210u {vdd} 3210.01u 0)
vsnk snk_in 0 pwl(
+ 0u 0 520u 0 520.01u {vdd} 540u {vdd} 540.01u 0 670u 0 670.01u {vdd} 690u {vdd} 690.01u 0
+ 820u 0 820.01u {vdd} 840u {vdd} 840.01u 0 970u 0 970.01u {vdd} 990u {vdd} 990.01u 0
+ 1120u 0 1120.01u {vdd} 1140u {vdd} 1140.01u 0 1270u 0 1270.01u {vdd} 1290u {vdd}
+ 1290.01u 0 1420u 0 1420.01u {vdd} 1440u {vdd} 1440.01u 0 1570u 0 1570.01u {vdd}
+ 1590u {vdd} 1590.01u 0 1720u 0 1720.01u {vdd} 1740u {vdd} 1740.01u 0 1870u 0
+ 1870.01u {vdd} 1890u {vdd} 1890.01u 0 2020u 0 2020.01u {vdd} 2040u {vdd} 2040.01u 0
+ 2170u 0 2170.01u {vdd} 2190u {vdd} 2190.01u 0 2320u 0 2320.01u {vdd} 2340u {vdd}
+ 2340.01u 0 2470u 0 2470.01u {vdd} 2490u {vdd} 2490.01u 0 2620u 0 2620.01u {vdd}
+ 2640u {vdd} 2640.01u 0 2770u 0 2770.01u {vdd} 2790u {vdd} 2790.01u 0 2920u 0
+ 2920.01u {vdd} 2940u {vdd} 2940.01u 0 3070u 0 3070.01u {vdd} 3090u {vdd} 3090.01u 0
+ 3220u 0 3220.01u {vdd} 3240u {vdd} 3240.01u 0)

* input resistors
rpd pd_in pd_r 4.7k
rsrc src_in src_r 4.7k
rsnk snk_in snk_r 4.7k
rtrim0 trim0_in trim0 4.7k
rtrim1 trim1_in trim1 4.7k
rtrim2 trim2_in trim2 4.7k
rtrim3 trim3_in trim3 4.7k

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

* device under test, one trim code on both paths
xbias pd pd_b source_reference sink_reference source_cascode sink_cascode ready ready_b vdd vss cupril_bias
xstage ce src src_b snk snk_b pd pd_b ready ready_b trim0 trim1 trim2 trim3 trim0 trim1 trim2 trim3
+ source_reference sink_reference source_cascode sink_cascode vdd vss cupril_outstage

* CE forced at 0.3 V, then at 0.2 V and 0.35 V in the last two windows
vforce force 0 pwl(
+ 0u 0.3 2950u 0.3 2950.01u 0.2 3100u 0.2 3100.01u 0.35)
rforce ce force 100

* line holders for the kickback reference, open unless altered to 1 Ohm
vhold_source_line hold_source_line 0 0
vhold_sink_line hold_sink_line 0 0
vhold_source_bias hold_source_bias 0 0
vhold_sink_bias hold_sink_bias 0 0
rhold_source_line hold_source_line source_reference 1e15
rhold_sink_line hold_sink_line xstage.sink_line 1e15
rhold_source_bias hold_source_bias source_cascode 1e15
rhold_sink_bias hold_sink_bias sink_cascode 1e15

.options method=gear reltol=1e-3

.control
set num_threads=1
save i(vforce) v(vdd) v(trim3_in) v(source_reference) v(xstage.sink_line) v(source_cascode) v(sink_cascode)

* sweep the codes, then run code 9 at three CE levels
echo "outstage: code sweep and compliance run"
tran 0.1u 3250u 0 1u
let charge_source = vector(19)
let charge_sink = vector(19)
let k = 0
while k < 19
  let start = 400u + k * 150u + 89u
  let stop = start + 26u
  meas tran q integ i(vforce) from=$&start to=$&stop
  let charge_source[k] = abs(q)
  let start = 400u + k * 150u + 119u
  let stop = start + 26u
  meas tran q integ i(vforce) from=$&start to=$&stop
  let charge_sink[k] = abs(q)
  let k = k + 1
end
let ip = charge_source[0,15] / 20u * 1e9
let in = charge_sink[0,15] / 20u * 1e9

* report every code, the nominal currents, the largest step and the span
let k = 0
while k < 16
  let value = ip[k]
  echo "ip_code_$&k = $&value"
  let value = in[k]
  echo "in_code_$&k = $&value"
  let k = k + 1
end
let value = ip[9]
echo "ip_na = $&value"
let value = in[9]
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

* compare the packet charge at CE = 0.2 V and 0.35 V with 0.3 V
let change = vector(4)
let change[0] = 100 * (charge_source[17] / charge_source[16] - 1)
let change[1] = 100 * (charge_source[18] / charge_source[16] - 1)
let change[2] = 100 * (charge_sink[17] / charge_sink[16] - 1)
let change[3] = 100 * (charge_sink[18] / charge_sink[16] - 1)
let worst = change[0]
let m = 1
while m < 4
  if abs(change[m]) > abs(worst)
    let worst = change[m]
  end
  let m = m + 1
end
echo "compliance_pct = $&worst"
let value = change[0]
echo "compliance_source_low_pct = $&value"
let value = change[1]
echo "compliance_source_high_pct = $&value"
let value = change[2]
echo "compliance_sink_low_pct = $&value"
let value = change[3]
echo "compliance_sink_high_pct = $&value"

* idle current into CE between packets at the three levels
let leak = vector(3)
let m = 0
while m < 3
  let start = 400u + (16 + m) * 150u + 10u
  let stop = start + 70u
  meas tran q integ i(vforce) from=$&start to=$&stop
  let leak[m] = q / 70u * 1e12
  let m = m + 1
end
let worst = leak[0]
let m = 1
while m < 3
  if abs(leak[m]) > abs(worst)
    let worst = leak[m]
  end
  let m = m + 1
end
echo "ce_leak_pa = $&worst"

* keep the free packets and the idle line voltages of the code 9 window at 0.3 V
let value = charge_source[16]
set free_source = $&value
let value = charge_sink[16]
set free_sink = $&value
meas tran source_line find v(source_reference) at=2885u
meas tran sink_line find v(xstage.sink_line) at=2885u
meas tran source_bias find v(source_cascode) at=2885u
meas tran sink_bias find v(sink_cascode) at=2885u

* rerun one code 9 window with the lines held at those voltages
echo "outstage: held-line run"
let value = vecmax(v(vdd))
set supply = $&value
let value = vecmax(v(trim3_in))
set logic = $&value
alter @vtrim0[pwl] = [ 0 $logic 1 $logic ]
alter @vtrim1[pwl] = [ 0 0 1 0 ]
alter @vtrim2[pwl] = [ 0 0 1 0 ]
alter @vtrim3[pwl] = [ 0 $logic 1 $logic ]
alter @vsrc[pwl] = [ 0 0 100u 0 100.01u $supply 120u $supply 120.01u 0 ]
alter @vsnk[pwl] = [ 0 0 130u 0 130.01u $supply 150u $supply 150.01u 0 ]
alter @vforce[pwl] = [ 0 0.3 1 0.3 ]
alter vhold_source_line dc = $&source_line
alter vhold_sink_line dc = $&sink_line
alter vhold_source_bias dc = $&source_bias
alter vhold_sink_bias dc = $&sink_bias
alter rhold_source_line = 1
alter rhold_sink_line = 1
alter rhold_source_bias = 1
alter rhold_sink_bias = 1
tran 0.1u 170u 0 1u
meas tran q integ i(vforce) from=99u to=125u
set held_source = $&q
meas tran q integ i(vforce) from=129u to=155u
set held_sink = $&q
let kick_source = 100 * ($free_source / abs($held_source) - 1)
let kick_sink = 100 * ($free_sink / abs($held_sink) - 1)
let worst = kick_source
if abs(kick_sink) > abs(kick_source)
  let worst = kick_sink
end
echo "kickback_pct = $&worst"
echo "kickback_source_pct = $&kick_source"
echo "kickback_sink_pct = $&kick_sink"
.endc
.end
