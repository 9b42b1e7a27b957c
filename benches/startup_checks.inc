* ==============================================================================
* startup_checks.inc  -  power-on hold and LNA stack state at 4.5 ms
* ==============================================================================

.control

* VG_REF after the fast ramp, against its level during the hold
meas tran vg_ref_hold find v(xfe_f.vg_ref) at=0.5m
let vg_ref_error = abs(v(xfe_f.vg_ref) - vg_ref_hold)
meas tran vg_ref_in when vg_ref_error=5m fall=last from=10u to=0.5m
let vg_ref_settle_us = 1e6 * (vg_ref_in - 10u)
echo "vg_ref_settle_us = $&vg_ref_settle_us"

* end of the power-on hold, from the start of each ramp
meas tran por_f when v(xfe_f.rst_i)=0.5 rise=1
meas tran por_s when v(xfe_s.rst_i)=0.5 rise=1
meas tran por_n when v(xfe_n.rst_i)=0.5 rise=1
let por_fast_us = 1e6 * por_f
let por_slow_us = 1e6 * por_s
let por_noreset_us = 1e6 * por_n
echo "por_fast_us = $&por_fast_us"
echo "por_slow_us = $&por_slow_us"
echo "por_noreset_us = $&por_noreset_us"

* hunting of the stack start-up
* The start-up pulls the gates up while its rescue node is above half the
* copy's supply. Each copy prints how often it fired, how long it was on in
* all, and when it let go for the last time, from the start of its ramp.
let points = length(time)
let dt = time[1,points-1] - time[0,points-2]

let fire_f = v(xfe_f.xlna.xota.rescue) gt (v(vdd_f) / 2)
let hunt_count_fast = mean(fire_f[1,points-1] * (1 - fire_f[0,points-2])) * (points - 1)
let hunt_on_fast_us = 1e6 * mean(fire_f[1,points-1] * dt) * (points - 1)
let hunt_end_fast_us = 1e6 * vecmax(fire_f[0,points-2] * (1 - fire_f[1,points-1]) * time[1,points-1])
echo "hunt_count_fast = $&hunt_count_fast"
echo "hunt_on_fast_us = $&hunt_on_fast_us"
echo "hunt_end_fast_us = $&hunt_end_fast_us"

let fire_s = v(xfe_s.xlna.xota.rescue) gt (v(vdd_s) / 2)
let hunt_count_slow = mean(fire_s[1,points-1] * (1 - fire_s[0,points-2])) * (points - 1)
let hunt_on_slow_us = 1e6 * mean(fire_s[1,points-1] * dt) * (points - 1)
let hunt_end_slow_us = 1e6 * vecmax(fire_s[0,points-2] * (1 - fire_s[1,points-1]) * time[1,points-1])
echo "hunt_count_slow = $&hunt_count_slow"
echo "hunt_on_slow_us = $&hunt_on_slow_us"
echo "hunt_end_slow_us = $&hunt_end_slow_us"

let fire_n = v(xfe_n.xlna.xota.rescue) gt (v(vdd_n) / 2)
let hunt_count_noreset = mean(fire_n[1,points-1] * (1 - fire_n[0,points-2])) * (points - 1)
let hunt_on_noreset_us = 1e6 * mean(fire_n[1,points-1] * dt) * (points - 1)
let hunt_end_noreset_us = 1e6 * vecmax(fire_n[0,points-2] * (1 - fire_n[1,points-1]) * time[1,points-1])
echo "hunt_count_noreset = $&hunt_count_noreset"
echo "hunt_on_noreset_us = $&hunt_on_noreset_us"
echo "hunt_end_noreset_us = $&hunt_end_noreset_us"

* stack state at the end of each copy
* The tail current counts only with the gate common mode within 50 mV of
* VG_REF and at least 100 mV of drain-source voltage on the input quad and
* both tails. The extracted core numbers its devices afresh, so the tail
* current is the sum of its fingers, found by scripts/core_probes.py.
* The drift is the change of that offset over the last millisecond.

let gate_cm_f = (v(xfe_f.xlna.gate_p) + v(xfe_f.xlna.gate_n)) / 2 - v(xfe_f.vg_ref)
meas tran offset_f avg gate_cm_f from=4.3m to=4.5m
meas tran earlier_f avg gate_cm_f from=3.3m to=3.5m
meas tran tail_f avg tail_0_now from=4.3m to=4.5m
let vds0_f = v(xfe_f.xlna.xota.ns)
meas tran m0_f min vds0_f from=4.3m to=4.5m
let vds1_f = v(xfe_f.xlna.s1p) - v(xfe_f.xlna.xota.ns)
meas tran m1_f min vds1_f from=4.3m to=4.5m
let vds2_f = v(xfe_f.xlna.s1n) - v(xfe_f.xlna.xota.ns)
meas tran m2_f min vds2_f from=4.3m to=4.5m
let vds3_f = v(xfe_f.xlna.xota.ps) - v(xfe_f.xlna.s1p)
meas tran m3_f min vds3_f from=4.3m to=4.5m
let vds4_f = v(xfe_f.xlna.xota.ps) - v(xfe_f.xlna.s1n)
meas tran m4_f min vds4_f from=4.3m to=4.5m
let vds5_f = v(vdd_f) - v(xfe_f.xlna.xota.ps)
meas tran m5_f min vds5_f from=4.3m to=4.5m
let margin_f = min(min(min(m0_f, m1_f), min(m2_f, m3_f)), min(m4_f, m5_f))
let stack_ok_f = (abs(offset_f) lt 0.05) * (margin_f gt 0.1)
let offset_fast_mv = 1e3 * offset_f
let drift_fast_mv = 1e3 * (offset_f - earlier_f)
let margin_fast_mv = 1e3 * margin_f
let tail_fast_ua = 1e6 * abs(tail_f) * stack_ok_f
echo "offset_fast_mv = $&offset_fast_mv"
echo "drift_fast_mv = $&drift_fast_mv"
echo "margin_fast_mv = $&margin_fast_mv"
echo "tail_fast_ua = $&tail_fast_ua"

let gate_cm_s = (v(xfe_s.xlna.gate_p) + v(xfe_s.xlna.gate_n)) / 2 - v(xfe_s.vg_ref)
meas tran offset_s avg gate_cm_s from=4.3m to=4.5m
meas tran earlier_s avg gate_cm_s from=3.3m to=3.5m
meas tran tail_s avg tail_1_now from=4.3m to=4.5m
let vds0_s = v(xfe_s.xlna.xota.ns)
meas tran m0_s min vds0_s from=4.3m to=4.5m
let vds1_s = v(xfe_s.xlna.s1p) - v(xfe_s.xlna.xota.ns)
meas tran m1_s min vds1_s from=4.3m to=4.5m
let vds2_s = v(xfe_s.xlna.s1n) - v(xfe_s.xlna.xota.ns)
meas tran m2_s min vds2_s from=4.3m to=4.5m
let vds3_s = v(xfe_s.xlna.xota.ps) - v(xfe_s.xlna.s1p)
meas tran m3_s min vds3_s from=4.3m to=4.5m
let vds4_s = v(xfe_s.xlna.xota.ps) - v(xfe_s.xlna.s1n)
meas tran m4_s min vds4_s from=4.3m to=4.5m
let vds5_s = v(vdd_s) - v(xfe_s.xlna.xota.ps)
meas tran m5_s min vds5_s from=4.3m to=4.5m
let margin_s = min(min(min(m0_s, m1_s), min(m2_s, m3_s)), min(m4_s, m5_s))
let stack_ok_s = (abs(offset_s) lt 0.05) * (margin_s gt 0.1)
let offset_slow_mv = 1e3 * offset_s
let drift_slow_mv = 1e3 * (offset_s - earlier_s)
let margin_slow_mv = 1e3 * margin_s
let tail_slow_ua = 1e6 * abs(tail_s) * stack_ok_s
echo "offset_slow_mv = $&offset_slow_mv"
echo "drift_slow_mv = $&drift_slow_mv"
echo "margin_slow_mv = $&margin_slow_mv"
echo "tail_slow_ua = $&tail_slow_ua"

let gate_cm_n = (v(xfe_n.xlna.gate_p) + v(xfe_n.xlna.gate_n)) / 2 - v(xfe_n.vg_ref)
meas tran offset_n avg gate_cm_n from=4.3m to=4.5m
meas tran earlier_n avg gate_cm_n from=3.3m to=3.5m
meas tran tail_n avg tail_2_now from=4.3m to=4.5m
let vds0_n = v(xfe_n.xlna.xota.ns)
meas tran m0_n min vds0_n from=4.3m to=4.5m
let vds1_n = v(xfe_n.xlna.s1p) - v(xfe_n.xlna.xota.ns)
meas tran m1_n min vds1_n from=4.3m to=4.5m
let vds2_n = v(xfe_n.xlna.s1n) - v(xfe_n.xlna.xota.ns)
meas tran m2_n min vds2_n from=4.3m to=4.5m
let vds3_n = v(xfe_n.xlna.xota.ps) - v(xfe_n.xlna.s1p)
meas tran m3_n min vds3_n from=4.3m to=4.5m
let vds4_n = v(xfe_n.xlna.xota.ps) - v(xfe_n.xlna.s1n)
meas tran m4_n min vds4_n from=4.3m to=4.5m
let vds5_n = v(vdd_n) - v(xfe_n.xlna.xota.ps)
meas tran m5_n min vds5_n from=4.3m to=4.5m
let margin_n = min(min(min(m0_n, m1_n), min(m2_n, m3_n)), min(m4_n, m5_n))
let stack_ok_n = (abs(offset_n) lt 0.05) * (margin_n gt 0.1)
let offset_noreset_mv = 1e3 * offset_n
let drift_noreset_mv = 1e3 * (offset_n - earlier_n)
let margin_noreset_mv = 1e3 * margin_n
let tail_noreset_ua = 1e6 * abs(tail_n) * stack_ok_n
echo "offset_noreset_mv = $&offset_noreset_mv"
echo "drift_noreset_mv = $&drift_noreset_mv"
echo "margin_noreset_mv = $&margin_noreset_mv"
echo "tail_noreset_ua = $&tail_noreset_ua"

* worst of the three copies
let tail_ua = min(min(tail_fast_ua, tail_slow_ua), tail_noreset_ua)
echo "tail_ua = $&tail_ua"
.endc
