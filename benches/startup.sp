* startup.sp  -  LNA tail current after 10 us and 1 ms supply ramps
.include cells/lna.spice
.include cells/pga.spice
.include cells/frontend.spice
.include benches/fixture.spice

* Two copies of the front end, one for each ramp, share the run. Each supply
* ramps from zero with rst_n low, and rst_n is released 200 us after its ramp.

* ------------------------------------------------------------------------------
* 10 us ramp
* ------------------------------------------------------------------------------
vdd_f  vdd_f  0 pwl(0 0 10u {vdd})
vrst_f rst_f  0 pwl(0 0 210u 0 210.002u {vdd})
vsrc_pf src_pf 0 dc 50m
xel_pf src_pf in_pf electrode
xel_nf 0      in_nf electrode
xfe_f  vdd_f 0 in_pf in_nf out_pf out_nf 0 0 0 rst_f 0 frontend
cload_pf out_pf 0 2p
cload_nf out_nf 0 2p

* ------------------------------------------------------------------------------
* 1 ms ramp
* ------------------------------------------------------------------------------
vdd_s  vdd_s  0 pwl(0 0 1m {vdd})
vrst_s rst_s  0 pwl(0 0 1.2m 0 1.200002m {vdd})
vsrc_ps src_ps 0 dc 50m
xel_ps src_ps in_ps electrode
xel_ns 0      in_ns electrode
xfe_s  vdd_s 0 in_ps in_ns out_ps out_ns 0 0 0 rst_s 0 frontend
cload_ps out_ps 0 2p
cload_ns out_ns 0 2p

.control
save @n.xfe_f.xlna.xota.xnt.nsg13_lv_nmos[ids] @n.xfe_s.xlna.xota.xnt.nsg13_lv_nmos[ids]
tran 2u 1.6m 0 5u uic
meas tran tail_fast avg @n.xfe_f.xlna.xota.xnt.nsg13_lv_nmos[ids] from=1.5m to=1.6m
meas tran tail_slow avg @n.xfe_s.xlna.xota.xnt.nsg13_lv_nmos[ids] from=1.5m to=1.6m
let tail_fast_ua = 1e6 * abs(tail_fast)
let tail_slow_ua = 1e6 * abs(tail_slow)
echo "tail_fast_ua = $&tail_fast_ua"
echo "tail_slow_ua = $&tail_slow_ua"

* worst of the two ramps
let tail_ua = min(tail_fast_ua, tail_slow_ua)
echo "tail_ua = $&tail_ua"
.endc
.end
