* band.sp  -  low and high -3 dB corners, 18 dB setting, 2 pF load
.include cells/lna.spice
.include cells/pga.spice
.include cells/frontend.spice
.include benches/fixture.spice

vdd  vdd 0 {vdd}

* reset, then a load edge at the code; the operating point is taken from there
vrst   rst_n  0 dc {vdd} pwl(0 0 100u 0 100.002u {vdd})
vsettle settle 0 0
vload  load   0 dc 0 pwl(0 0 200u 0 200.002u {vdd} 300u {vdd} 300.002u 0)
vgain0 gain0  0 {vdd}
vgain1 gain1  0 {vdd}
.include benches/guess_top.inc

vsrc_p src_p 0 dc 50m ac 0.5
vsrc_n src_n 0 dc 0   ac 0.5 180
xel_p src_p in_p electrode
xel_n src_n in_n electrode

xfe vdd 0 in_p in_n out_p out_n gain0 gain1 load rst_n settle frontend
cload_p out_p 0 2p
cload_n out_n 0 2p

.control
set expect_code = 3
tran 2u 0.6m 0 5u
.endc
.include benches/reach_top.inc
.control
ac dec 40 1 10meg
let gain_db = db(mag((v(out_p) - v(out_n)) / (v(in_p) - v(in_n))))
meas ac peak_db max gain_db
let corner_db = peak_db - 3
meas ac f_low_hz  when gain_db=$&corner_db cross=1
meas ac f_high_hz when gain_db=$&corner_db cross=last
echo "peak_gain_db = $&peak_db"
echo "f_low_hz = $&f_low_hz"
echo "f_high_hz = $&f_high_hz"
.endc
.end
