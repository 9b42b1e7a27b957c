* startup.sp  -  LNA tail current after a supply ramp, 10 us and 1 ms
.include cells/lna.spice
.include cells/pga.spice
.include cells/frontend.spice
.include benches/fixture.spice

.param ramp = 10u

* supply ramps from zero with rst_n low, reset released 50 us after the ramp
vdd  vdd   0 pwl(0 0 {ramp} {vdd})
vrst rst_n 0 pwl(0 0 {ramp + 50u} 0 {ramp + 50.002u} {vdd})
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
save TAILPROBE
tran 0.5u 0.5m 0 2u uic
meas tran tail_fast avg TAILPROBE from=0.4m to=0.5m
let tail_fast_ua = 1e6 * abs(tail_fast)
echo "tail_fast_ua = $&tail_fast_ua"

alterparam ramp = 1m
reset
tran 5u 1.5m 0 10u uic
meas tran tail_slow avg TAILPROBE from=1.4m to=1.5m
let tail_slow_ua = 1e6 * abs(tail_slow)
echo "tail_slow_ua = $&tail_slow_ua"

* worst of the two ramps
let tail_ua = tail_slow_ua
if tran1.tail_fast_ua < tail_slow_ua
  let tail_ua = tran1.tail_fast_ua
end
echo "tail_ua = $&tail_ua"
.endc
.end
