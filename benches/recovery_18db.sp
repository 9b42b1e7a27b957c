* recovery_18db.sp  -  recovery from a 50 mV electrode step, 18 dB setting
.include cells/lna.spice
.include cells/pga.spice
.include cells/frontend.spice
.include benches/fixture.spice

* Three copies of the front end share the run and the step at 2 ms. Copy a rides it out
* on the pseudoresistors. Copy b is given a 100 us settle pulse right after the step,
* which releases the LNA and the PGA together. Copy c gets the same pulse at the LNA and
* releases the PGA 200 us later, so the PGA starts from an LNA that has already taken
* its release step.
*
* Recovery is the time from the step until the differential output stays within 1 % of
* full scale (the supply, so 12 mV at 1.2 V) of its final level, the mean of the last
* 10 ms of the run, since settle re-establishes the offset rather than restoring the
* one before the step. The LNA output is judged in the same band divided by the PGA
* gain. A copy given a pulse counts at least until its PGA is released.

vdd  vdd 0 {vdd}
vrst   rst_n  0 pwl(0 0 100u 0 100.002u {vdd})
* code set up 50 us before its load edge, so that the run starts with the pins low
vgain0 gain0  0 pwl(0 0 150u 0 150.002u {vdd})
vgain1 gain1  0 pwl(0 0 150u 0 150.002u {vdd})
vload  load   0 pwl(0 0 200u 0 200.002u {vdd} 300u {vdd} 300.002u 0)
vnone  settle_a 0 0
vpulse settle_b 0 pwl(0 0 2.01m 0 2.010002m {vdd} 2.11m {vdd} 2.110002m 0)
vlate  settle_c 0 pwl(0 0 2.01m 0 2.010002m {vdd} 2.31m {vdd} 2.310002m 0)

* Gmin stepping failed on the three copies together from a cold start, so every copy
* starts from the operating point with rst_n and the gain pins low. Direct Newton from
* there still diverged to NaN in one mismatch sample, and gmin stepping, source stepping
* and the transient operating point all failed from that point, so the operating point
* goes straight to gmin stepping. Each copy must have reached its state from reset
* 0.1 ms before the step, or the run stops without a figure.
.include benches/guess_recovery.inc
.option noopiter

* electrodes 50 mV apart, then 50 mV more on the positive one
vsrc_p src_p 0 pwl(0 50m 2m 50m 2.000002m 100m)
xel_pa src_p in_pa electrode
xel_na 0     in_na electrode
xel_pb src_p in_pb electrode
xel_nb 0     in_nb electrode
xel_pc src_p in_pc electrode
xel_nc 0     in_nc electrode

xfe_a vdd 0 in_pa in_na out_pa out_na gain0 gain1 load rst_n settle_a frontend
xfe_b vdd 0 in_pb in_nb out_pb out_nb gain0 gain1 load rst_n settle_b frontend
xfe_c vdd 0 in_pc in_nc out_pc out_nc gain0 gain1 load rst_n settle_b settle_c frontend_split
cload_pa out_pa 0 2p
cload_na out_na 0 2p
cload_pb out_pb 0 2p
cload_nb out_nb 0 2p
cload_pc out_pc 0 2p
cload_nc out_nc 0 2p

.control
set expect_code = 3
set reach_time = 1.9m
save vdd out_pa out_na out_pb out_nb out_pc out_nc
save xfe_a.lna_p xfe_a.lna_n xfe_b.lna_p xfe_b.lna_n xfe_c.lna_p xfe_c.lna_n
tran 10u 300m 0 50u
.endc
.include benches/reach_recovery.inc
.control
let band = v(vdd)[length(v(vdd)) - 1] / 100
let pga_gain = 8

* each copy's output and LNA output against its own level before the step and at the end
* A meas that finds no crossing keeps the value set before it, so each crossing starts at
* zero and a copy without one prints no figure. Every copy has its own names, so a failed
* measure cannot print the figure of another copy.
let out_a = v(out_pa) - v(out_na)
let out_b = v(out_pb) - v(out_nb)
let out_c = v(out_pc) - v(out_nc)
let lna_a = v(xfe_a.lna_p) - v(xfe_a.lna_n)
let lna_b = v(xfe_b.lna_p) - v(xfe_b.lna_n)
let lna_c = v(xfe_c.lna_p) - v(xfe_c.lna_n)

meas tran before_a avg out_a from=1.5m to=2m
meas tran final_a avg out_a from=290m to=300m
meas tran prior_a avg out_a from=280m to=290m
meas tran lna_final_a avg lna_a from=290m to=300m
let offset_shift_pr_mv = 1000 * (final_a - before_a)
let end_drift_pr_mv = 1000 * (final_a - prior_a)
echo "offset_shift_pr_mv = $&offset_shift_pr_mv"
echo "end_drift_pr_mv = $&end_drift_pr_mv"
let error_a = abs(out_a - final_a) - band
let lna_error_a = abs(lna_a - lna_final_a) - band / pga_gain
let last_a = 0
let lna_last_a = 0
meas tran last_a when error_a=0 cross=last
meas tran lna_last_a when lna_error_a=0 cross=last
let recovery_pr_ms = 1000 * (last_a - 2m)
let lna_recovery_pr_ms = 1000 * (lna_last_a - 2m)
if last_a gt 0
  echo "recovery_pr_ms = $&recovery_pr_ms"
else
  echo "recovery_pr: no crossing of the band"
end
if lna_last_a gt 0
  echo "lna_recovery_pr_ms = $&lna_recovery_pr_ms"
else
  echo "lna_recovery_pr: no crossing of the band"
end

meas tran before_b avg out_b from=1.5m to=2m
meas tran final_b avg out_b from=290m to=300m
meas tran prior_b avg out_b from=280m to=290m
meas tran lna_final_b avg lna_b from=290m to=300m
let offset_shift_settle_mv = 1000 * (final_b - before_b)
let end_drift_settle_mv = 1000 * (final_b - prior_b)
echo "offset_shift_settle_mv = $&offset_shift_settle_mv"
echo "end_drift_settle_mv = $&end_drift_settle_mv"
let error_b = abs(out_b - final_b) - band
let lna_error_b = abs(lna_b - lna_final_b) - band / pga_gain
let last_b = 0
let lna_last_b = 0
meas tran last_b when error_b=0 cross=last
meas tran lna_last_b when lna_error_b=0 cross=last
let recovery_settle_ms = 1000 * (last_b - 2m)
let lna_recovery_settle_ms = 1000 * (lna_last_b - 2m)
if recovery_settle_ms lt 0.11
  let recovery_settle_ms = 0.11
end
if last_b gt 0
  echo "recovery_settle_ms = $&recovery_settle_ms"
else
  echo "recovery_settle: no crossing of the band"
end
if lna_last_b gt 0
  echo "lna_recovery_settle_ms = $&lna_recovery_settle_ms"
else
  echo "lna_recovery_settle: no crossing of the band"
end

meas tran before_c avg out_c from=1.5m to=2m
meas tran final_c avg out_c from=290m to=300m
meas tran prior_c avg out_c from=280m to=290m
meas tran lna_final_c avg lna_c from=290m to=300m
let offset_shift_lna_first_mv = 1000 * (final_c - before_c)
let end_drift_lna_first_mv = 1000 * (final_c - prior_c)
echo "offset_shift_lna_first_mv = $&offset_shift_lna_first_mv"
echo "end_drift_lna_first_mv = $&end_drift_lna_first_mv"
let error_c = abs(out_c - final_c) - band
let lna_error_c = abs(lna_c - lna_final_c) - band / pga_gain
let last_c = 0
let lna_last_c = 0
meas tran last_c when error_c=0 cross=last
meas tran lna_last_c when lna_error_c=0 cross=last
let recovery_lna_first_ms = 1000 * (last_c - 2m)
let lna_recovery_lna_first_ms = 1000 * (lna_last_c - 2m)
if recovery_lna_first_ms lt 0.31
  let recovery_lna_first_ms = 0.31
end
if last_c gt 0
  echo "recovery_lna_first_ms = $&recovery_lna_first_ms"
else
  echo "recovery_lna_first: no crossing of the band"
end
if lna_last_c gt 0
  echo "lna_recovery_lna_first_ms = $&lna_recovery_lna_first_ms"
else
  echo "lna_recovery_lna_first: no crossing of the band"
end
.endc
.end
