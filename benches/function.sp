* function.sp  -  whole chain in transient, four gain codes loaded through gain_ctrl
.include cells/lna.spice
.include cells/pga.spice
.include cells/frontend.spice
.include benches/fixture.spice

vdd  vdd 0 {vdd}

* reset released at 0.5 ms; codes 1, 2 and 3 set up and loaded at 6.5, 11.5 and 16.5 ms
vrst   rst_n  0 pwl(0 0 0.5m 0 0.500002m {vdd})
vsettle settle 0 0
vgain0 gain0  0 pwl(0 0 6.4m 0 6.400002m {vdd} 11.4m {vdd} 11.400002m 0 16.4m 0 16.400002m {vdd})
vgain1 gain1  0 pwl(0 0 11.4m 0 11.400002m {vdd})
vload  load   0 pwl(0 0
+                   6.5m 0 6.500002m {vdd} 6.6m {vdd} 6.600002m 0
+                   11.5m 0 11.500002m {vdd} 11.6m {vdd} 11.600002m 0
+                   16.5m 0 16.500002m {vdd} 16.6m {vdd} 16.600002m 0)

* 0.5 mVpp differential at 1 kHz, small enough for the 58 dB setting
vsrc_p src_p 0 dc 50m sin(50m 125u 1k)
vsrc_n src_n 0 dc 0   sin(0 -125u 1k)
xel_p src_p in_p electrode
xel_n src_n in_n electrode

xfe vdd 0 in_p in_n out_p out_n gain0 gain1 load rst_n settle frontend
cload_p out_p 0 2p
cload_n out_n 0 2p

.control
save in_p in_n out_p out_n
tran 5u 21m 0 5u
let vin  = v(in_p) - v(in_n)
let vout = v(out_p) - v(out_n)
wrdata function.txt vin vout
.endc
.end
