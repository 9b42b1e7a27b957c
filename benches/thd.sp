* thd.sp  -  THD for a 5 mVpp, 1 kHz differential input, 0 dB setting
.include cells/lna.spice
.include cells/pga.spice
.include cells/frontend.spice
.include benches/fixture.spice

vdd  vdd 0 {vdd}

* released from reset, so the run starts from the state that the circuit reaches
vrst   rst_n  0 pwl(0 0 100u 0 100.002u {vdd})
vsettle settle 0 0
vload  load   0 0
vgain0 gain0  0 0
vgain1 gain1  0 0
.include benches/guess_top.inc

* 2.5 mV peak differential, 1.25 mV on each electrode
vsrc_p src_p 0 dc 50m sin(50m 1.25m 1k)
vsrc_n src_n 0 dc 0   sin(0 -1.25m 1k)
xel_p src_p in_p electrode
xel_n src_n in_n electrode

xfe vdd 0 in_p in_n out_p out_n gain0 gain1 load rst_n settle frontend
cload_p out_p 0 2p
cload_n out_n 0 2p

.control
save in_p in_n out_p out_n
tran 2u 5m 0 2u
let vin  = v(in_p) - v(in_n)
let vout = v(out_p) - v(out_n)
wrdata thd.txt vin vout
.endc
.end
