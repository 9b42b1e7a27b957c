* plain_powerup.sp  -  power-up with rst_n on the supply, default integration
.include cells/lna.spice
.include cells/pga.spice
.include cells/frontend.spice
.include benches/fixture.spice

* supply ramp, pins idle
* Only the power-on reset holds the chain, and the deck carries no options,
* step limit or starting values of its own.
vdd    vdd    0 pwl(0 0 10u {vdd})
vsettle settle 0 0
vload  load   0 0
vgain0 gain0  0 0
vgain1 gain1  0 0

* electrodes 50 mV apart, a 0.5 mVpp tone from 2.5 ms
vsrc_p src_p 0 sin(50m 125u 1k 2.5m)
vsrc_n src_n 0 sin(0 -125u 1k 2.5m)
xel_p src_p in_p electrode
xel_n src_n in_n electrode

xfe vdd 0 in_p in_n out_p out_n gain0 gain1 load vdd settle frontend
cload_p out_p 0 2p
cload_n out_n 0 2p

.control
save vdd in_p in_n out_p out_n xfe.rst_i xfe.settle_i xfe.vg_ref xfe.vcm xfe.lna_p xfe.lna_n
save xfe.xlna.gate_p xfe.xlna.gate_n xfe.xlna.s1p xfe.xlna.s1n xfe.xlna.xota.ns xfe.xlna.xota.ps
tran 2u 4m

* a run that stopped before its end leaves the later figures unmeasured; none is printed
let t_last = time[length(time) - 1]
if t_last lt 3.999e-3
  echo "stopped at $&t_last s, before the end of the run at 4 ms"
  quit 1
end

* end of the power-on hold
meas tran hold_end when v(xfe.rst_i)=0.5 rise=1 from=20u
let hold_end_us = 1e6 * hold_end
echo "hold_end_us = $&hold_end_us"

* released edge of the settle line
meas tran settle_90 when v(xfe.settle_i)=0.9*{vdd} fall=last
meas tran settle_50 when v(xfe.settle_i)=0.5*{vdd} fall=last
meas tran settle_10 when v(xfe.settle_i)=0.1*{vdd} fall=last
let release_delay_us = 1e6 * (settle_50 - hold_end)
let release_ramp_us = 1e6 * (settle_10 - settle_90)
echo "release_delay_us = $&release_delay_us"
echo "release_ramp_us = $&release_ramp_us"

* levels over the last 0.2 ms
let lna_cm = (v(xfe.lna_p) + v(xfe.lna_n)) / 2 - v(xfe.vg_ref)
let gate_cm = (v(xfe.xlna.gate_p) + v(xfe.xlna.gate_n)) / 2 - v(xfe.vg_ref)
let out_cm = (v(out_p) + v(out_n)) / 2 - v(xfe.vcm)
meas tran lna_cm_end avg lna_cm from=3.8m to=4m
meas tran gate_cm_end avg gate_cm from=3.8m to=4m
meas tran out_cm_end avg out_cm from=3.8m to=4m
let lna_cm_mv = 1e3 * lna_cm_end
let gate_cm_mv = 1e3 * gate_cm_end
let out_cm_mv = 1e3 * out_cm_end
echo "lna_cm_mv = $&lna_cm_mv"
echo "gate_cm_mv = $&gate_cm_mv"
echo "out_cm_mv = $&out_cm_mv"

* stack state, least drain-source voltage of the input quad and tails
let vds_tail_n = v(xfe.xlna.xota.ns)
let vds_in_n = min(v(xfe.xlna.s1p), v(xfe.xlna.s1n)) - v(xfe.xlna.xota.ns)
let vds_in_p = v(xfe.xlna.xota.ps) - max(v(xfe.xlna.s1p), v(xfe.xlna.s1n))
let vds_tail_p = v(vdd) - v(xfe.xlna.xota.ps)
meas tran tail_n_end min vds_tail_n from=3.8m to=4m
meas tran in_n_end min vds_in_n from=3.8m to=4m
meas tran in_p_end min vds_in_p from=3.8m to=4m
meas tran tail_p_end min vds_tail_p from=3.8m to=4m
let stack_margin_mv = 1e3 * min(min(tail_n_end, in_n_end), min(in_p_end, tail_p_end))
echo "stack_margin_mv = $&stack_margin_mv"

* gain of the tone over the last millisecond
let sine = sin(2 * pi * 1k * time)
let cosine = cos(2 * pi * 1k * time)
let vin_s = (v(in_p) - v(in_n)) * sine
let vin_c = (v(in_p) - v(in_n)) * cosine
let vout_s = (v(out_p) - v(out_n)) * sine
let vout_c = (v(out_p) - v(out_n)) * cosine
meas tran in_s integ vin_s from=3m to=4m
meas tran in_c integ vin_c from=3m to=4m
meas tran out_s integ vout_s from=3m to=4m
meas tran out_c integ vout_c from=3m to=4m
let chain_gain_db = 10 * log10((out_s^2 + out_c^2) / (in_s^2 + in_c^2))
echo "chain_gain_db = $&chain_gain_db"

* the chain runs once the LNA outputs and gates sit within 50 mV of VG_REF
* and every device of the stack keeps 100 mV
let chain_runs = (abs(lna_cm_end) lt 0.05) * (abs(gate_cm_end) lt 0.05) * (stack_margin_mv gt 100)
echo "chain_runs = $&chain_runs"
.endc
.end
