* recovery_18db.sp  -  recovery from a 50 mV electrode step, 18 dB setting
.include cells/lna.spice
.include cells/pga.spice
.include cells/frontend.spice
.include benches/fixture.spice

* Two copies of the front end share the run and the step at 2 ms. Copy a rides it out on
* the pseudoresistors; copy b is given a 100 us settle pulse right after the step. Recovery
* is the time from the step until the differential output stays within 1 % of full scale
* (the supply, so 12 mV at 1.2 V) of its level before the step; copy b counts at least until
* settle is released, since its outputs are held together while it is asserted.

vdd  vdd 0 {vdd}
vrst   rst_n  0 pwl(0 0 100u 0 100.002u {vdd})
vgain0 gain0  0 {vdd}
vgain1 gain1  0 {vdd}
vload  load   0 pwl(0 0 200u 0 200.002u {vdd} 300u {vdd} 300.002u 0)
vnone  settle_a 0 0
vpulse settle_b 0 pwl(0 0 2.01m 0 2.010002m {vdd} 2.11m {vdd} 2.110002m 0)

* electrodes 50 mV apart, then 50 mV more on the positive one
vsrc_p src_p 0 pwl(0 50m 2m 50m 2.000002m 100m)
xel_pa src_p in_pa electrode
xel_na 0     in_na electrode
xel_pb src_p in_pb electrode
xel_nb 0     in_nb electrode

xfe_a vdd 0 in_pa in_na out_pa out_na gain0 gain1 load rst_n settle_a frontend
xfe_b vdd 0 in_pb in_nb out_pb out_nb gain0 gain1 load rst_n settle_b frontend
cload_pa out_pa 0 2p
cload_na out_na 0 2p
cload_pb out_pb 0 2p
cload_nb out_nb 0 2p

.control
save vdd out_pa out_na out_pb out_nb
tran 10u 300m 0 50u
let out_a = v(out_pa) - v(out_na)
let out_b = v(out_pb) - v(out_nb)
meas tran before_a avg out_a from=1.5m to=2m
meas tran before_b avg out_b from=1.5m to=2m
let band = v(vdd)[length(v(vdd)) - 1] / 100
let error_a = abs(out_a - before_a) - band
let error_b = abs(out_b - before_b) - band
let before_a_mv = 1000 * before_a
let before_b_mv = 1000 * before_b
echo "before_a_mv = $&before_a_mv"
echo "before_b_mv = $&before_b_mv"

* a copy still outside the band at 300 ms has no figure
if error_a[length(error_a) - 1] lt 0
  meas tran last_a when error_a=0 cross=last
  let recovery_ms = 1000 * (last_a - 2m)
  echo "recovery_pr_ms = $&recovery_ms"
else
  echo "recovery_pr: outside 1 % of full scale at 300 ms"
end
if error_b[length(error_b) - 1] lt 0
  meas tran last_b when error_b=0 cross=last
  let recovery_ms = 1000 * (last_b - 2m)
  if recovery_ms lt 0.11
    let recovery_ms = 0.11
  end
  echo "recovery_settle_ms = $&recovery_ms"
else
  echo "recovery_settle: outside 1 % of full scale at 300 ms"
end
.endc
.end
