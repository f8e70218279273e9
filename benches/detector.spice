* Sign detector bench

* Stimulus by clock index c, which steps in mid precharge. Clocks 2, 53 and 104 start fine sweeps
* of 49 clocks, clocks 153 to 178 are idle, low, high and idle, clocks 179 to 219 sweep coarsely
* over +-40 mV, and CLK stays high from t_pd on. With band_only = 1 the coarse sweep follows the
* first fine sweep at clock 51, and the run prints the band alone, for the mismatch samples.
.param vref_nom = 0.3
.param t_pd = 4401u
.param band_only = 0
.param stop_time = {band_only > 0 ? 1860u : 4520u}
.func stimulus(c) {band_only > 0 && c >= 51 ? c + 128 : c}
.func common(c) {c >= 51 && c < 102 ? 20m : c >= 102 && c < 153 ? -20m : 0}
.func offset(c) {c < 51 ? -6m + 0.25m*max(c - 2, 0) : c < 102 ? -6m + 0.25m*max(c - 53, 0) : c < 153 ? -6m + 0.25m*max(c - 104, 0) : c >= 165 && c < 171 ? -10m : c >= 171 && c < 177 ? 10m : c < 179 ? 0 : -40m + 2m*min(c - 179, 40)}

* Supplies, the detectors' own apart
vdd_cell vdd_cell 0 {vdd}
vdd_drive vdd_drive 0 {vdd}
vmode mode 0 {band_only}

* VREF through 10 kOhm, stepped in mid precharge. RE sees the solution resistances to the RE
* and working electrodes in series, because at the decision's time scale the working electrode's double
* layer holds its far end.
bvref vref_src 0 v = {vref_nom} + common(stimulus(floor((time - 5u)/20u)))
bre re_src 0 v = {vref_nom} + common(stimulus(floor((time - 5u)/20u))) + offset(stimulus(floor((time - 5u)/20u)))
rvref vref_src vref 10k
rre re_src re 37k
cw_vref vref 0 5f
cw_re re 0 5f

* Clock at 50 kHz on the logic rail through 1 kOhm, held high from t_pd on, and PD held low
vclk_free clk_free 0 pulse(0 {vddl} 0 50n 50n 9.95u 20u)
bclk clk_src 0 v = time < {t_pd} ? v(clk_free) : {vddl}
rclk clk_src clk 1k
cw_clk clk 0 20f
vpd pd_src 0 0
rpd pd_src pd 1k
cw_pd pd 0 20f

* Clear held high for the operating point and released at 1 us, as ready_b does in the macro
vclear clear_src 0 pwl(0 {vdd} 1u {vdd} 1.05u 0)
rclear clear_src clear 10k
cw_clear clear 0 5f

* Phases, decision flip-flops and decode of the macro, with meters on the phase pins
.include cells/cupril_logic.spice
.include cells/cupril_dff.spice
xlogic clk pd q1 q1b q2 q2b pre_drive preb_drive clk_ff pd_int pd_b src src_b snk snk_b vdd_drive 0 cupril_logic
vmeter_pre pre_drive pre 0
vmeter_preb preb_drive pre_b 0
xd1 s1 clk_ff clear q1 q1b vdd_drive 0 cupril_dff
xd2 s2 clk_ff clear q2 q2b vdd_drive 0 cupril_dff
cw_s1 s1 0 1f
cw_s2 s2 0 1f

xdut vref re pre pre_b clear s1 s2 vdd_cell 0 cupril_dbamp

.tran 20n {stop_time} 0 100n
.control
set num_threads=1
* Tighten chgtol: with the default the run stops with 'timestep too small' at vref on clock edges
option method=gear reltol=1e-4 chgtol=1e-16
save v(pre) v(pre_b) v(vref) v(vref_src) v(s1) v(s2) v(q1) v(q2) v(xdut.o_ref_sink) v(xdut.o_re_sink) v(xdut.o_ref_source) v(xdut.o_re_source) i(vdd_cell) i(vmeter_pre) i(vmeter_preb)
let full = @vmode[dc] lt 0.5
let stop = 1860u + full*2660u
run
if time[length(time) - 1] < stop - 1u
  echo "detector bench: transient stopped early"
  quit 1
end
echo "detector bench: transient done, measuring"

* Prepare per-sample flags
let vd = @vdd_cell[dc]
let vh = vd/2
let points = length(time)
let dt = 0.5*vecd(time)
let sink_done = ((v(xdut.o_ref_sink) gt vh) + (v(xdut.o_re_sink) gt vh)) gt 0
let source_done = ((v(xdut.o_ref_source) gt vh) + (v(xdut.o_re_source) gt vh)) gt 0
let high1 = v(s1) gt vh
let high2 = v(s2) gt vh
let held1 = v(q1) gt vh
let held2 = v(q2) gt vh
let kick = abs(v(vref) - v(vref_src))

* Sweep the three sections, or the first alone: thresholds, monotony and decision time
echo "detector bench: reading the fine sweeps"
let sections = 1 + 2*full
compose first values 2 53 104
let thr_snk = vector(3)
let thr_src = vector(3)
let inside_snk = vector(3)
let inside_src = vector(3)
let flips = 0
let decide_sweep = 0
let section = 0
while section < sections
  let ones1 = 0
  let ones2 = 0
  let changes1 = 0
  let changes2 = 0
  let k = 0
  while k < 49
    let c = first[section] + k
    let t_fall = c*20u + 10.025u
    let t_rise = t_fall + 10u
    let index = floor(mean(time lt (t_rise - 0.2u))*points + 0.5)
    let bit1 = high1[index]
    let bit2 = high2[index]
    if k > 0
      let changes1 = changes1 + (bit1 ne last1)
      let changes2 = changes2 + (bit2 ne last2)
    end
    let last1 = bit1
    let last2 = bit2
    let ones1 = ones1 + bit1
    let ones2 = ones2 + bit2
    let window = (time gt t_fall)*(time lt t_rise)
    let t_sink = vecmin(time + 1 - sink_done*window) - t_fall
    let t_source = vecmin(time + 1 - source_done*window) - t_fall
    let t_out1 = vecmin(time + 1 - (high1 eq bit1)*window) - t_fall
    let t_out2 = vecmin(time + 1 - (high2 eq bit2)*window) - t_fall
    let t_latch = (t_sink + t_source + abs(t_sink - t_source))/2
    let t_out = (t_out1 + t_out2 + abs(t_out1 - t_out2))/2
    let t_decide = (t_latch + t_out + abs(t_latch - t_out))/2
    let decide_sweep = (decide_sweep + t_decide + abs(decide_sweep - t_decide))/2
    let k = k + 1
  end
  let flips = flips + abs(changes1 - 1) + abs(changes2 - 1)
  let thr_snk[section] = -6 + 0.25*(49 - ones1) - 0.125
  let thr_src[section] = -6 + 0.25*ones2 - 0.125
  let inside_snk[section] = (ones1 gt 0)*(ones1 lt 49)
  let inside_src[section] = (ones2 gt 0)*(ones2 lt 49)
  let section = section + 1
end

* Read the coarse sweep, for an edge outside the fine ones
echo "detector bench: reading the coarse sweep"
let ones1 = 0
let ones2 = 0
let c = 51 + 128*full
let last = c + 41
while c < last
  let index = floor(mean(time lt (c*20u + 19.825u))*points + 0.5)
  let ones1 = ones1 + high1[index]
  let ones2 = ones2 + high2[index]
  let c = c + 1
end
let coarse_snk_mv = -40 + 2*(41 - ones1) - 1
let coarse_src_mv = -40 + 2*ones2 - 1
echo "coarse_snk_mv = $&coarse_snk_mv"
echo "coarse_src_mv = $&coarse_src_mv"

* Report the band; its narrower side turns negative when an edge lies on the wrong side of VREF
let band_snk_mv = inside_snk[0]*thr_snk[0] + (1 - inside_snk[0])*coarse_snk_mv
let band_src_mv = inside_src[0]*thr_src[0] + (1 - inside_src[0])*coarse_src_mv
let band_half_mv = (band_snk_mv - band_src_mv - abs(band_snk_mv + band_src_mv))/2
echo "band_src_mv = $&band_src_mv"
echo "band_snk_mv = $&band_snk_mv"
echo "band_half_mv = $&band_half_mv"

if full > 0
  * Report the common-mode shifts, each of which needs both edges inside the fine sweeps
  let shift_snk_up_mv = thr_snk[1] - thr_snk[0]
  let shift_src_up_mv = thr_src[1] - thr_src[0]
  let shift_snk_down_mv = thr_snk[2] - thr_snk[0]
  let shift_src_down_mv = thr_src[2] - thr_src[0]
  let decide_sweep_us = decide_sweep*1e6
  if inside_src[0]*inside_src[1]*inside_src[2] > 0
    echo "shift_src_up_mv = $&shift_src_up_mv"
    echo "shift_src_down_mv = $&shift_src_down_mv"
  else
    echo "detector bench: a source edge lies outside a fine sweep, so its shifts are not measured"
  end
  if inside_snk[0]*inside_snk[1]*inside_snk[2] > 0
    echo "shift_snk_up_mv = $&shift_snk_up_mv"
    echo "shift_snk_down_mv = $&shift_snk_down_mv"
  else
    echo "detector bench: a sink edge lies outside a fine sweep, so its shifts are not measured"
  end
  echo "sweep_flips = $&flips"
  echo "decide_sweep_us = $&decide_sweep_us"

  * Time pre_b after pre at the start of evaluation in the idle run
  meas tran phase_lag trig v(pre) val=$&vh fall=160 targ v(pre_b) val=$&vh rise=160
  let phase_lag_ns = phase_lag*1e9
  echo "phase_lag_ns = $&phase_lag_ns"

  * Check every clock of the idle, source and sink run
  echo "detector bench: checking clocks 153 to 178"
  let errors = 0
  let decide = 0
  let kick_decision = 0
  let kick_eval = 0
  let kick_clock = 0
  let c = 153
  while c < 179
    let want1 = (c ge 171)*(c lt 177)
    let want2 = (c ge 165)*(c lt 171)
    let t_fall = c*20u + 10.025u
    let t_rise = t_fall + 10u
    let index = floor(mean(time lt (t_rise - 0.2u))*points + 0.5)
    let bit1 = high1[index]
    let bit2 = high2[index]
    let index = floor(mean(time lt (t_rise + 2u))*points + 0.5)
    let errors = errors + (bit1 ne want1) + (bit2 ne want2) + (held1[index] ne want1) + (held2[index] ne want2)
    let window = (time gt t_fall)*(time lt t_rise)
    let t_sink = vecmin(time + 1 - sink_done*window) - t_fall
    let t_source = vecmin(time + 1 - source_done*window) - t_fall
    let t_out1 = vecmin(time + 1 - (high1 eq bit1)*window) - t_fall
    let t_out2 = vecmin(time + 1 - (high2 eq bit2)*window) - t_fall
    let t_latch = (t_sink + t_source + abs(t_sink - t_source))/2
    let t_out = (t_out1 + t_out2 + abs(t_out1 - t_out2))/2
    let t_decide = (t_latch + t_out + abs(t_latch - t_out))/2
    let decide = (decide + t_decide + abs(decide - t_decide))/2
    let near_sink = (time gt (t_fall + t_sink - 20n))*(time lt (t_fall + t_sink + 20n))
    let near_source = (time gt (t_fall + t_source - 20n))*(time lt (t_fall + t_source + 20n))
    let kick_now = vecmax(kick*((near_sink + near_source) gt 0))
    let kick_decision = (kick_decision + kick_now + abs(kick_decision - kick_now))/2
    let kick_now = vecmax(kick*window)
    let kick_eval = (kick_eval + kick_now + abs(kick_eval - kick_now))/2
    let kick_now = vecmax(kick*(time gt (t_fall - 10u))*(time lt t_rise))
    let kick_clock = (kick_clock + kick_now + abs(kick_clock - kick_now))/2
    let c = c + 1
  end
  let decide_us = decide*1e6
  let margin_us = (10u - decide)*1e6
  let kickback_mv = kick_decision*1e3
  let kickback_eval_mv = kick_eval*1e3
  let kickback_edge_mv = kick_clock*1e3
  echo "decision_errors = $&errors"
  echo "decide_us = $&decide_us"
  echo "margin_us = $&margin_us"
  echo "kickback_mv = $&kickback_mv"
  echo "kickback_eval_mv = $&kickback_eval_mv"
  echo "kickback_edge_mv = $&kickback_edge_mv"

  * Energy per clock over the same 26 clocks, from the detectors' supply and into pre and pre_b
  let counted = (time gt 3060.025u)*(time lt 3580.025u)
  let energy_fj = -vd*mean(i(vdd_cell)*dt*counted)*points/26*1e15
  let pin_current = i(vmeter_pre) + i(vmeter_preb)
  let pin_energy_fj = vd*mean((pin_current + abs(pin_current))/2*dt*counted)*points/26*1e15
  echo "energy_fj = $&energy_fj"
  echo "pin_energy_fj = $&pin_energy_fj"

  * Supply current with CLK held high, averaged over the last 50 us
  let hold = time gt 4470u
  let pd_leak_pa = -mean(i(vdd_cell)*dt*hold)*points/50u*1e12
  echo "pd_leak_pa = $&pd_leak_pa"
end
.endc
.end
