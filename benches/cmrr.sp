* cmrr.sp  -  CMRR at 1 kHz, 0 dB setting, one mismatch sample per run
.include cells/lna.spice
.include cells/pga.spice
.include cells/frontend.spice
.include benches/fixture.spice

vdd  vdd 0 {vdd}

vrst   rst_n  0 dc {vdd} pwl(0 0 100u 0 100.002u {vdd})
vsettle settle 0 0
vload  load   0 dc 0 pwl(0 0 200u 0 200.002u {vdd} 300u {vdd} 300.002u 0)
vgain0 gain0  0 0
vgain1 gain1  0 0
.include benches/guess_top.inc

* common-mode source below two differential halves
vcm    tissue 0     dc 0   ac 0
vdif_p src_p tissue dc 50m ac 0.5
vdif_n src_n tissue dc 0   ac 0.5 180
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
let lna_offset_mv = 1000 * (v(xfe.lna_p) - v(xfe.lna_n))
let out_offset_mv = 1000 * (v(out_p) - v(out_n))
let gate_cm_v = (v(xfe.xlna.gate_p) + v(xfe.xlna.gate_n)) / 2
echo "lna_offset_mv = $&lna_offset_mv"
echo "out_offset_mv = $&out_offset_mv"
echo "gate_cm_v = $&gate_cm_v"

ac lin 1 1k 1k
let adm = mag((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))

alter @vdif_p[acmag] = 0
alter @vdif_n[acmag] = 0
alter @vcm[acmag] = 1
ac lin 1 1k 1k
let acm = mag((v(out_p) - v(out_n)) / ((v(in_p) + v(in_n)) / 2))

let cmrr_db = db(ac1.adm / acm)
echo "cmrr_db = $&cmrr_db"
.endc
.end
