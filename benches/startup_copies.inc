* ==============================================================================
* startup_copies.inc  -  three front ends ramped up from zero
* ==============================================================================

* The first two copies ramp their supply with rst_n low and release it 10 us
* after the ramp. The third takes rst_n from its own supply, so only the
* power-on reset holds it.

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

* nodes that the checks read
.control
save xfe_f.rst_i xfe_f.xlna.gate_p xfe_f.xlna.gate_n xfe_f.vg_ref vdd_f
save xfe_f.xlna.s1p xfe_f.xlna.s1n xfe_f.xlna.xota.ns xfe_f.xlna.xota.ps
save xfe_s.rst_i xfe_s.xlna.gate_p xfe_s.xlna.gate_n xfe_s.vg_ref vdd_s
save xfe_s.xlna.s1p xfe_s.xlna.s1n xfe_s.xlna.xota.ns xfe_s.xlna.xota.ps
save xfe_n.rst_i xfe_n.xlna.gate_p xfe_n.xlna.gate_n xfe_n.vg_ref vdd_n
save xfe_n.xlna.s1p xfe_n.xlna.s1n xfe_n.xlna.xota.ns xfe_n.xlna.xota.ps
save xfe_f.xlna.xota.rescue xfe_s.xlna.xota.rescue xfe_n.xlna.xota.rescue
.endc
