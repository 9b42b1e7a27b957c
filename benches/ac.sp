* ac.sp  -  midband gain at 1 kHz, 0 dB setting
.include cells/lna.spice
.include cells/pga.spice
.include cells/frontend.spice
.include benches/fixture.spice

vdd  vdd 0 {vdd}

* reset, then a load edge at the code; the operating point is taken from there
vrst   rst_n  0 dc {vdd} pwl(0 0 100u 0 100.002u {vdd})
vsettle settle 0 0
vload  load   0 dc 0 pwl(0 0 200u 0 200.002u {vdd} 300u {vdd} 300.002u 0)
vgain0 gain0  0 0
vgain1 gain1  0 0
.include benches/guess_top.inc

* electrodes, 50 mV apart, driven differentially
vsrc_p src_p 0 dc 50m ac 0.5
vsrc_n src_n 0 dc 0   ac 0.5 180
xel_p src_p in_p electrode
xel_n src_n in_n electrode

xfe vdd 0 in_p in_n out_p out_n gain0 gain1 load rst_n settle frontend
cload_p out_p 0 2p
cload_n out_n 0 2p

.control
set expect_code = 0
tran 2u 0.6m 0 5u
.endc
.include benches/reach_top.inc
.control
let vg_ref_v   = v(xfe.vg_ref)
let lna_out_mv = 1000 * (v(xfe.lna_p) - v(xfe.lna_n))
let out_cm_v   = (v(out_p) + v(out_n)) / 2
echo "vg_ref_v = $&vg_ref_v"
echo "lna_offset_mv = $&lna_out_mv"
echo "out_cm_v = $&out_cm_v"

ac lin 1 1k 1k
let gain = mag((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
let gain_db = db(gain)
echo "gain_db = $&gain_db"
.endc
.end
