* ==============================================================================
* por.spice  -  power-on reset, timed from the bias start
* ==============================================================================
.subckt por vdd vss vbp rst_n rst_o

* timer
xmt  timer vbp   vdd  vdd sg13_lv_pmos w=1u l=200u ng=1    ; the vbp unit's width at a hundred times its length, 0.8 to 1.4 nA
xct  timer vss   cap_cmim w=42u l=42u                      ; 2.6 pF, at least 1 ms to the trip at fast_hot

* trip and latch
* Once det falls, xml pulls the timer to vdd, so the slow crossing snaps
* over and cannot chatter. The trip level rises with the supply, so a slow
* ramp also lengthens the hold. A long, weak inverter left det near half
* the supply for microseconds, and the simulator stopped on that edge.
xtp  det   timer vdd  vdd sg13_lv_pmos w=1.12u l=0.13u ng=1  ; logic sizes, trips near half the supply
xtn  det   timer vss  vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xml  timer det   vdd  vdd sg13_lv_pmos w=0.3u l=2u ng=1     ; weak, so the snap takes about a microsecond
xcd  det   vdd   cap_cmim w=6u l=6u                        ; 54 fF, holds det with the supply before the bias runs

* reset out, low while det is high or rst_n is low
xip  rst_b rst_n vdd  vdd sg13_lv_pmos w=0.84u l=0.13u ng=1   ; inverter of logic sizes, drives two gates
xin  rst_b rst_n vss  vss sg13_lv_nmos w=0.55u l=0.13u ng=1
xop1 mid   rst_b vdd  vdd sg13_lv_pmos w=1.12u l=0.13u ng=1   ; NOR of logic sizes, drives only the register's reset pins
xop2 rst_o det   mid  vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xon1 rst_o det   vss  vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xon2 rst_o rst_b vss  vss sg13_lv_nmos w=0.74u l=0.13u ng=1

.ends por
