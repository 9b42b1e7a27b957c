* startup_settled.sp  -  startup ramps continued until the gate loop settles
.include cells/lna.spice
.include cells/pga.spice
.include cells/frontend.spice
.include benches/fixture.spice
.include benches/startup_copies.inc

* Options of the startup bench, with their reasons given there: gear
* integration against ringing at the reset edge, 1e15 Ohm from every node to
* ground, and a truncation-error factor of 1 to pass the end of the hold.
.option method=gear rshunt=1e15 trtol=1

* Charging the gates to VG_REF lifts each pin by about 50 mV through C1, and
* the pins fall back through the electrode's 100 MOhm with a time constant of
* about 35 ms. After the hold the gates follow them down until the gate loop,
* with its unity gain at 0.20 Hz (slow_cold), 0.97 Hz (tt) and 3.9 Hz
* (fast_hot), takes them back. The run lasts 15, 5 and 1.5 s, picked by the
* supply as the operating-point guesses are.
.include build/probes/startup_save.inc
.csparam settle_stop = {vdd < 1.14 ? 15 : vdd < 1.26 ? 5 : 1.5}
.control

* ramps and power-on hold
* With no step limit given, tran holds the step to its print step of 0.25 us,
* as the startup bench does up to 4.5 ms. The run pauses there, and
* nostepsizelimit lifts the limit to a fiftieth of the run for the settling.
* A part that ends early, on 'timestep too small' for one, stops the run
* with no figure, so that resume never carries on from it.
stop when time = 4.5m
tran 0.25u $&settle_stop 0 uic
let part_end = time[length(time) - 1]
if part_end lt 4.4999m
  echo "error: the ramps stopped at $&part_end s"
  quit 1
end

* settling
delete all
set nostepsizelimit
resume
let part_end = time[length(time) - 1]
if part_end lt (0.99999 * settle_stop)
  echo "error: the settling stopped at $&part_end s"
  quit 1
end
.endc
.include build/probes/startup_tail.inc
.include benches/startup_checks.inc
.control

* settled state of each copy
* The offset is the gate common mode against VG_REF over the last tenth of the
* run, and the drift is its change from the tenth before, per second. The tail
* current and the least drain-source voltage of the quad and tails over the
* last tenth are printed beside them, as at 4.5 ms. The excursion is the gate
* common mode farthest from VG_REF after 4.5 ms, and the least margin is taken
* over the same span.
let stop_time = time[length(time) - 1]
let last_from = 0.9 * stop_time
let before_from = 0.8 * stop_time

let gate_end_f = (v(xfe_f.xlna.gate_p) + v(xfe_f.xlna.gate_n)) / 2 - v(xfe_f.vg_ref)
meas tran final_f avg gate_end_f from=$&last_from to=$&stop_time
meas tran prior_f avg gate_end_f from=$&before_from to=$&last_from
meas tran end_tail_f avg tail_0_now from=$&last_from to=$&stop_time
let settled_fast_mv = 1e3 * final_f
let settled_drift_fast_mv_s = 1e3 * (final_f - prior_f) / (0.1 * stop_time)
let settled_tail_fast_ua = 1e6 * abs(end_tail_f)
echo "settled_fast_mv = $&settled_fast_mv"
echo "settled_drift_fast_mv_s = $&settled_drift_fast_mv_s"
meas tran e0_f min vds0_f from=$&last_from to=$&stop_time
meas tran e1_f min vds1_f from=$&last_from to=$&stop_time
meas tran e2_f min vds2_f from=$&last_from to=$&stop_time
meas tran e3_f min vds3_f from=$&last_from to=$&stop_time
meas tran e4_f min vds4_f from=$&last_from to=$&stop_time
meas tran e5_f min vds5_f from=$&last_from to=$&stop_time
let settled_margin_fast_mv = 1e3 * min(min(min(e0_f, e1_f), min(e2_f, e3_f)), min(e4_f, e5_f))
echo "settled_tail_fast_ua = $&settled_tail_fast_ua"
echo "settled_margin_fast_mv = $&settled_margin_fast_mv"
meas tran low_f min gate_end_f from=4.5m to=$&stop_time
meas tran high_f max gate_end_f from=4.5m to=$&stop_time
let below_f = abs(low_f) gt abs(high_f)
let excursion_fast_mv = 1e3 * (below_f * low_f + (1 - below_f) * high_f)
echo "excursion_fast_mv = $&excursion_fast_mv"
meas tran w0_f min vds0_f from=4.5m to=$&stop_time
meas tran w1_f min vds1_f from=4.5m to=$&stop_time
meas tran w2_f min vds2_f from=4.5m to=$&stop_time
meas tran w3_f min vds3_f from=4.5m to=$&stop_time
meas tran w4_f min vds4_f from=4.5m to=$&stop_time
meas tran w5_f min vds5_f from=4.5m to=$&stop_time
let least_margin_fast_mv = 1e3 * min(min(min(w0_f, w1_f), min(w2_f, w3_f)), min(w4_f, w5_f))
echo "least_margin_fast_mv = $&least_margin_fast_mv"

let gate_end_s = (v(xfe_s.xlna.gate_p) + v(xfe_s.xlna.gate_n)) / 2 - v(xfe_s.vg_ref)
meas tran final_s avg gate_end_s from=$&last_from to=$&stop_time
meas tran prior_s avg gate_end_s from=$&before_from to=$&last_from
meas tran end_tail_s avg tail_1_now from=$&last_from to=$&stop_time
let settled_slow_mv = 1e3 * final_s
let settled_drift_slow_mv_s = 1e3 * (final_s - prior_s) / (0.1 * stop_time)
let settled_tail_slow_ua = 1e6 * abs(end_tail_s)
echo "settled_slow_mv = $&settled_slow_mv"
echo "settled_drift_slow_mv_s = $&settled_drift_slow_mv_s"
meas tran e0_s min vds0_s from=$&last_from to=$&stop_time
meas tran e1_s min vds1_s from=$&last_from to=$&stop_time
meas tran e2_s min vds2_s from=$&last_from to=$&stop_time
meas tran e3_s min vds3_s from=$&last_from to=$&stop_time
meas tran e4_s min vds4_s from=$&last_from to=$&stop_time
meas tran e5_s min vds5_s from=$&last_from to=$&stop_time
let settled_margin_slow_mv = 1e3 * min(min(min(e0_s, e1_s), min(e2_s, e3_s)), min(e4_s, e5_s))
echo "settled_tail_slow_ua = $&settled_tail_slow_ua"
echo "settled_margin_slow_mv = $&settled_margin_slow_mv"
meas tran low_s min gate_end_s from=4.5m to=$&stop_time
meas tran high_s max gate_end_s from=4.5m to=$&stop_time
let below_s = abs(low_s) gt abs(high_s)
let excursion_slow_mv = 1e3 * (below_s * low_s + (1 - below_s) * high_s)
echo "excursion_slow_mv = $&excursion_slow_mv"
meas tran w0_s min vds0_s from=4.5m to=$&stop_time
meas tran w1_s min vds1_s from=4.5m to=$&stop_time
meas tran w2_s min vds2_s from=4.5m to=$&stop_time
meas tran w3_s min vds3_s from=4.5m to=$&stop_time
meas tran w4_s min vds4_s from=4.5m to=$&stop_time
meas tran w5_s min vds5_s from=4.5m to=$&stop_time
let least_margin_slow_mv = 1e3 * min(min(min(w0_s, w1_s), min(w2_s, w3_s)), min(w4_s, w5_s))
echo "least_margin_slow_mv = $&least_margin_slow_mv"

let gate_end_n = (v(xfe_n.xlna.gate_p) + v(xfe_n.xlna.gate_n)) / 2 - v(xfe_n.vg_ref)
meas tran final_n avg gate_end_n from=$&last_from to=$&stop_time
meas tran prior_n avg gate_end_n from=$&before_from to=$&last_from
meas tran end_tail_n avg tail_2_now from=$&last_from to=$&stop_time
let settled_noreset_mv = 1e3 * final_n
let settled_drift_noreset_mv_s = 1e3 * (final_n - prior_n) / (0.1 * stop_time)
let settled_tail_noreset_ua = 1e6 * abs(end_tail_n)
echo "settled_noreset_mv = $&settled_noreset_mv"
echo "settled_drift_noreset_mv_s = $&settled_drift_noreset_mv_s"
meas tran e0_n min vds0_n from=$&last_from to=$&stop_time
meas tran e1_n min vds1_n from=$&last_from to=$&stop_time
meas tran e2_n min vds2_n from=$&last_from to=$&stop_time
meas tran e3_n min vds3_n from=$&last_from to=$&stop_time
meas tran e4_n min vds4_n from=$&last_from to=$&stop_time
meas tran e5_n min vds5_n from=$&last_from to=$&stop_time
let settled_margin_noreset_mv = 1e3 * min(min(min(e0_n, e1_n), min(e2_n, e3_n)), min(e4_n, e5_n))
echo "settled_tail_noreset_ua = $&settled_tail_noreset_ua"
echo "settled_margin_noreset_mv = $&settled_margin_noreset_mv"
meas tran low_n min gate_end_n from=4.5m to=$&stop_time
meas tran high_n max gate_end_n from=4.5m to=$&stop_time
let below_n = abs(low_n) gt abs(high_n)
let excursion_noreset_mv = 1e3 * (below_n * low_n + (1 - below_n) * high_n)
echo "excursion_noreset_mv = $&excursion_noreset_mv"
meas tran w0_n min vds0_n from=4.5m to=$&stop_time
meas tran w1_n min vds1_n from=4.5m to=$&stop_time
meas tran w2_n min vds2_n from=4.5m to=$&stop_time
meas tran w3_n min vds3_n from=4.5m to=$&stop_time
meas tran w4_n min vds4_n from=4.5m to=$&stop_time
meas tran w5_n min vds5_n from=4.5m to=$&stop_time
let least_margin_noreset_mv = 1e3 * min(min(min(w0_n, w1_n), min(w2_n, w3_n)), min(w4_n, w5_n))
echo "least_margin_noreset_mv = $&least_margin_noreset_mv"

let settle_s = stop_time
echo "settle_s = $&settle_s"
.endc
.end
