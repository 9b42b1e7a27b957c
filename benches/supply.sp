* supply.sp  -  total supply current after reset and settling
.include cells/lna.spice
.include cells/pga.spice
.include cells/frontend.spice
.include benches/fixture.spice

vdd  vdd 0 {vdd}

* reset released at 20 us, code 0 kept
vrst   rst_n  0 pwl(0 0 20u 0 20.002u {vdd})
vsettle settle 0 0
vload  load   0 0
vgain0 gain0  0 0
vgain1 gain1  0 0

vsrc_p src_p 0 dc 50m
vsrc_n src_n 0 dc 0
xel_p src_p in_p electrode
xel_n src_n in_n electrode

xfe vdd 0 in_p in_n out_p out_n gain0 gain1 load rst_n settle frontend
cload_p out_p 0 2p
cload_n out_n 0 2p

.control
save vdd#branch
tran 1u 2m 0 5u
meas tran idd_avg avg vdd#branch from=1.5m to=2m
let idd_ua = -1e6 * idd_avg
echo "idd_ua = $&idd_ua"
.endc
.end
