* plain_reset.sp  -  transient from reset without starting values, default integration
.include cells/lna.spice
.include cells/pga.spice
.include cells/frontend.spice
.include benches/fixture.spice

vdd  vdd 0 {vdd}

* reset released at 0.5 ms, code 2 loaded at 1 ms
* The first operating point is solved with rst_n low and no nodesets.
vrst   rst_n  0 pwl(0 0 0.5m 0 0.500002m {vdd})
vsettle settle 0 0
vgain0 gain0  0 0
vgain1 gain1  0 pwl(0 0 0.9m 0 0.900002m {vdd})
vload  load   0 pwl(0 0 1m 0 1.000002m {vdd} 1.1m {vdd} 1.100002m 0)

* electrodes 50 mV apart
vsrc_p src_p 0 dc 50m
vsrc_n src_n 0 dc 0
xel_p src_p in_p electrode
xel_n src_n in_n electrode

xfe vdd 0 in_p in_n out_p out_n gain0 gain1 load rst_n settle frontend
cload_p out_p 0 2p
cload_n out_n 0 2p

.control
save vdd out_p out_n xfe.vg_ref xfe.vcm xfe.lna_p xfe.lna_n xfe.xlna.gate_p xfe.xlna.gate_n
save xfe.en1 xfe.en2 xfe.en3 xfe.settle_i
tran 2u 4m

* state at the first point, with rst_n low
let reset_gate_mv = 1e3 * ((v(xfe.xlna.gate_p)[0] + v(xfe.xlna.gate_n)[0]) / 2 - v(xfe.vg_ref)[0])
let reset_vg_ref_v = v(xfe.vg_ref)[0]
echo "reset_vg_ref_v = $&reset_vg_ref_v"
echo "reset_gate_mv = $&reset_gate_mv"

* a run that stopped before its end leaves the later figures unmeasured; none is printed
let t_last = time[length(time) - 1]
if t_last lt 3.999e-3
  echo "stopped at $&t_last s, before the end of the run at 4 ms"
  quit 1
end

* levels over the last 0.2 ms
let gate_cm = (v(xfe.xlna.gate_p) + v(xfe.xlna.gate_n)) / 2 - v(xfe.vg_ref)
let lna_cm = (v(xfe.lna_p) + v(xfe.lna_n)) / 2 - v(xfe.vg_ref)
let lna_dm = v(xfe.lna_p) - v(xfe.lna_n)
let out_cm = (v(out_p) + v(out_n)) / 2 - v(xfe.vcm)
meas tran gate_cm_end avg gate_cm from=3.8m to=4m
meas tran lna_cm_end avg lna_cm from=3.8m to=4m
meas tran lna_dm_end avg lna_dm from=3.8m to=4m
meas tran out_cm_end avg out_cm from=3.8m to=4m
meas tran vg_ref_end avg v(xfe.vg_ref) from=3.8m to=4m
let gate_cm_mv = 1e3 * gate_cm_end
let lna_cm_mv = 1e3 * lna_cm_end
let lna_offset_mv = 1e3 * lna_dm_end
let out_cm_mv = 1e3 * out_cm_end
let vg_ref_v = vg_ref_end
echo "vg_ref_v = $&vg_ref_v"
echo "gate_cm_mv = $&gate_cm_mv"
echo "lna_cm_mv = $&lna_cm_mv"
echo "lna_offset_mv = $&lna_offset_mv"
echo "out_cm_mv = $&out_cm_mv"

* code reached, counted on the thermometer lines
let half = v(vdd) / 2
let lines = (v(xfe.en1) gt half) + (v(xfe.en2) gt half) + (v(xfe.en3) gt half)
let code = lines[length(lines) - 1]
let released = v(xfe.settle_i) lt half
let settle_released = released[length(released) - 1]
echo "code = $&code"
echo "settle_released = $&settle_released"
.endc
.end
