* startup.sp  -  LNA stack state after supply ramps, with and without a reset pulse
.include cells/lna.spice
.include cells/pga.spice
.include cells/frontend.spice
.include benches/fixture.spice

* Three copies of the front end share the run. The first two ramp their supply
* with rst_n low and release it 10 us after the ramp. The third takes rst_n
* from its own supply, so only the power-on reset holds it.

* ------------------------------------------------------------------------------
* 10 us ramp, reset pulse
* ------------------------------------------------------------------------------
vdd_f   vdd_f   0 pwl(0 0 10u {vdd})
vrst_f  rst_f   0 pwl(0 0 20u 0 20.002u {vdd})
vsrc_pf src_pf  0 dc 50m
xel_pf  src_pf  in_pf electrode
xel_nf  0        in_nf electrode
xfe_f   vdd_f   0 in_pf in_nf out_pf out_nf 0 0 0 rst_f 0 frontend
cload_pf out_pf 0 2p
cload_nf out_nf 0 2p

* ------------------------------------------------------------------------------
* 1 ms ramp, reset pulse
* ------------------------------------------------------------------------------
vdd_s   vdd_s   0 pwl(0 0 1m {vdd})
vrst_s  rst_s   0 pwl(0 0 1.01m 0 1.010002m {vdd})
vsrc_ps src_ps  0 dc 50m
xel_ps  src_ps  in_ps electrode
xel_ns  0        in_ns electrode
xfe_s   vdd_s   0 in_ps in_ns out_ps out_ns 0 0 0 rst_s 0 frontend
cload_ps out_ps 0 2p
cload_ns out_ns 0 2p

* ------------------------------------------------------------------------------
* 10 us ramp, rst_n on the supply and settle low
* ------------------------------------------------------------------------------
vdd_n   vdd_n   0 pwl(0 0 10u {vdd})
vsrc_pn src_pn  0 dc 50m
xel_pn  src_pn  in_pn electrode
xel_nn  0        in_nn electrode
xfe_n   vdd_n   0 in_pn in_nn out_pn out_nn 0 0 0 vdd_n 0 frontend
cload_pn out_pn 0 2p
cload_nn out_nn 0 2p

* Gear integration, because trapezoidal rang on the register's outputs after
* the reset edge and the slow_cold run stopped there on settle_i_b
.option method=gear

.control
save xfe_f.rst_i xfe_f.xlna.gate_p xfe_f.xlna.gate_n xfe_f.vg_ref @n.xfe_f.xlna.xota.xnt.nsg13_lv_nmos[ids]
save @n.xfe_f.xlna.xota.xn1.nsg13_lv_nmos[vsat] @n.xfe_f.xlna.xota.xn2.nsg13_lv_nmos[vsat] @n.xfe_f.xlna.xota.xp1.nsg13_lv_pmos[vsat] @n.xfe_f.xlna.xota.xp2.nsg13_lv_pmos[vsat] @n.xfe_f.xlna.xota.xnt.nsg13_lv_nmos[vsat]
save xfe_s.rst_i xfe_s.xlna.gate_p xfe_s.xlna.gate_n xfe_s.vg_ref @n.xfe_s.xlna.xota.xnt.nsg13_lv_nmos[ids]
save @n.xfe_s.xlna.xota.xn1.nsg13_lv_nmos[vsat] @n.xfe_s.xlna.xota.xn2.nsg13_lv_nmos[vsat] @n.xfe_s.xlna.xota.xp1.nsg13_lv_pmos[vsat] @n.xfe_s.xlna.xota.xp2.nsg13_lv_pmos[vsat] @n.xfe_s.xlna.xota.xnt.nsg13_lv_nmos[vsat]
save xfe_n.rst_i xfe_n.xlna.gate_p xfe_n.xlna.gate_n xfe_n.vg_ref @n.xfe_n.xlna.xota.xnt.nsg13_lv_nmos[ids]
save @n.xfe_n.xlna.xota.xn1.nsg13_lv_nmos[vsat] @n.xfe_n.xlna.xota.xn2.nsg13_lv_nmos[vsat] @n.xfe_n.xlna.xota.xp1.nsg13_lv_pmos[vsat] @n.xfe_n.xlna.xota.xp2.nsg13_lv_pmos[vsat] @n.xfe_n.xlna.xota.xnt.nsg13_lv_nmos[vsat]

* The LNA stack start-up hunts against the settle ties while the supply is too
* low for the stack (about 0.3 to 0.7 V), with edges a few microseconds apart.
* Longer steps land across its edges and the run stops on 'timestep too small'
* at the electrode (1 us still stopped at tt), so the step is held to 0.5 us.
tran 2u 4.5m 0 0.5u uic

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

* stack state at the end of each copy
* The tail current counts only with the gate common mode within 50 mV of
* VG_REF and the input quad and NMOS tail in saturation (PSP vsat = vds - vdss).
* The drift is the change of that offset over the last millisecond.

let gate_cm_f = (v(xfe_f.xlna.gate_p) + v(xfe_f.xlna.gate_n)) / 2 - v(xfe_f.vg_ref)
meas tran offset_f avg gate_cm_f from=4.3m to=4.5m
meas tran earlier_f avg gate_cm_f from=3.3m to=3.5m
meas tran tail_f avg @n.xfe_f.xlna.xota.xnt.nsg13_lv_nmos[ids] from=4.3m to=4.5m
meas tran sat_xn1_f min @n.xfe_f.xlna.xota.xn1.nsg13_lv_nmos[vsat] from=4.3m to=4.5m
meas tran sat_xn2_f min @n.xfe_f.xlna.xota.xn2.nsg13_lv_nmos[vsat] from=4.3m to=4.5m
meas tran sat_xp1_f min @n.xfe_f.xlna.xota.xp1.nsg13_lv_pmos[vsat] from=4.3m to=4.5m
meas tran sat_xp2_f min @n.xfe_f.xlna.xota.xp2.nsg13_lv_pmos[vsat] from=4.3m to=4.5m
meas tran sat_xnt_f min @n.xfe_f.xlna.xota.xnt.nsg13_lv_nmos[vsat] from=4.3m to=4.5m
let margin_f = min(min(min(sat_xn1_f, sat_xn2_f), min(sat_xp1_f, sat_xp2_f)), sat_xnt_f)
let stack_ok_f = (abs(offset_f) lt 0.05) * (margin_f gt 0)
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
meas tran tail_s avg @n.xfe_s.xlna.xota.xnt.nsg13_lv_nmos[ids] from=4.3m to=4.5m
meas tran sat_xn1_s min @n.xfe_s.xlna.xota.xn1.nsg13_lv_nmos[vsat] from=4.3m to=4.5m
meas tran sat_xn2_s min @n.xfe_s.xlna.xota.xn2.nsg13_lv_nmos[vsat] from=4.3m to=4.5m
meas tran sat_xp1_s min @n.xfe_s.xlna.xota.xp1.nsg13_lv_pmos[vsat] from=4.3m to=4.5m
meas tran sat_xp2_s min @n.xfe_s.xlna.xota.xp2.nsg13_lv_pmos[vsat] from=4.3m to=4.5m
meas tran sat_xnt_s min @n.xfe_s.xlna.xota.xnt.nsg13_lv_nmos[vsat] from=4.3m to=4.5m
let margin_s = min(min(min(sat_xn1_s, sat_xn2_s), min(sat_xp1_s, sat_xp2_s)), sat_xnt_s)
let stack_ok_s = (abs(offset_s) lt 0.05) * (margin_s gt 0)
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
meas tran tail_n avg @n.xfe_n.xlna.xota.xnt.nsg13_lv_nmos[ids] from=4.3m to=4.5m
meas tran sat_xn1_n min @n.xfe_n.xlna.xota.xn1.nsg13_lv_nmos[vsat] from=4.3m to=4.5m
meas tran sat_xn2_n min @n.xfe_n.xlna.xota.xn2.nsg13_lv_nmos[vsat] from=4.3m to=4.5m
meas tran sat_xp1_n min @n.xfe_n.xlna.xota.xp1.nsg13_lv_pmos[vsat] from=4.3m to=4.5m
meas tran sat_xp2_n min @n.xfe_n.xlna.xota.xp2.nsg13_lv_pmos[vsat] from=4.3m to=4.5m
meas tran sat_xnt_n min @n.xfe_n.xlna.xota.xnt.nsg13_lv_nmos[vsat] from=4.3m to=4.5m
let margin_n = min(min(min(sat_xn1_n, sat_xn2_n), min(sat_xp1_n, sat_xp2_n)), sat_xnt_n)
let stack_ok_n = (abs(offset_n) lt 0.05) * (margin_n gt 0)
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
.end
