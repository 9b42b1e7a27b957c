* ==============================================================================
* lna_gate_servo.spice  -  LNA input-gate common-mode loop
* ==============================================================================
* Sense and drive are separate ports, so that the loop bench can open the
* loop at the sense gates. The lna level ties each pair to one input gate.
.subckt lna_gate_servo vdd vss sense_p sense_n drive_p drive_n vg_ref vbp settle

* common-mode sense against VG_REF
xpt  tail       vbp     vdd        vdd sg13_lv_pmos w=2u l=4u ng=1       ; a unit's 100 nA at four times its area, since the balance rests on these currents
xrs1 tail       rs1     vss        rhigh w=0.5u l=45u                    ; 0.73 MOhm, about 1/gm, halves the loop gain
xrs2 rs1        rs2     vss        rhigh w=0.5u l=45u                    ; six 45 um straight units in series, interleaved with xrr's in the drawn array
xrs3 rs2        rs3     vss        rhigh w=0.5u l=45u
xrs4 rs3        rs4     vss        rhigh w=0.5u l=45u
xrs5 rs4        rs5     vss        rhigh w=0.5u l=45u
xrs6 rs5        tail_s  vss        rhigh w=0.5u l=45u
xrr1 tail       rr1     vss        rhigh w=0.5u l=45u
xrr2 rr1        rr2     vss        rhigh w=0.5u l=45u
xrr3 rr2        rr3     vss        rhigh w=0.5u l=45u
xrr4 rr3        rr4     vss        rhigh w=0.5u l=45u
xrr5 rr4        rr5     vss        rhigh w=0.5u l=45u
xrr6 rr5        tail_r  vss        rhigh w=0.5u l=45u
xps1 sense_load sense_p tail_s     vdd sg13_lv_pmos w=2u l=2u ng=1
xps2 sense_load sense_n tail_s     vdd sg13_lv_pmos w=2u l=2u ng=1
xpr1 sink_gate  vg_ref  tail_r     vdd sg13_lv_pmos w=2u l=2u ng=1
xpr2 sink_gate  vg_ref  tail_r     vdd sg13_lv_pmos w=2u l=2u ng=1

* sink gate: hold plus the pair's imbalance
* sink_gate = hold + n UT ln(I_ref / I_sense), because xdk and xdh match and
* xdm takes exactly the pair's tail current from their common source. The
* slow hold node follows sink_gate through xrh, so at DC the pair balances
* and the gates sit at VG_REF whatever current the sinks must carry.
xdk  sink_gate  sink_gate shift    vss sg13_lv_nmos w=4u l=2u ng=1       ; diode, 0.09 to 0.21 V at 50 nA, so shift keeps xdm near saturation
xdh  follow     hold      shift    vss sg13_lv_nmos w=4u l=2u ng=1       ; follower, same device; small, since its gate current leaks from the hold node
xdm  shift      lift      vss      vss sg13_lv_nmos w=2u l=8u ng=1       ; copy of the lift diode
xpf  follow     vbp       vdd      vdd sg13_lv_pmos w=2u l=4u ng=1       ; as xpt
xnf  follow     follow    vss      vss sg13_lv_nmos w=1u l=8u ng=1       ; keeps the follower's drain just below hold, so its gate leaks femtoamperes

* lift and rest levels
xpl  rest       vbp       vdd      vdd sg13_lv_pmos w=2u l=4u ng=1       ; as xpt
xnr  rest       rest      lift     vss sg13_lv_nmos w=40u l=1u ng=1      ; rest sits where the sinks carry the typical gate current
xnl  lift       lift      vss      vss sg13_lv_nmos w=2u l=8u ng=1       ; 0.18 to 0.28 V, lets the sinks' Vgs go negative

* integrator
* xrh runs in weak inversion with the diode voltage of xdk as its Vsg, so its
* resistance falls steeply with slow NMOS and fast PMOS, where the integrator
* zero rises toward the loop's unity gain. 30 pF kept 63 degrees of margin
* at sf, 1.2 V, 27 C (10 pF gave 48); the drawing holds 29.5 pF as four
* plates (design note 47). The bottom plates of xcha to xchd are on hold
* and the kit model's series resistor on vss: with the 55 mOhm on hold,
* Newton took thousands of iterations at slow_cold.
xrh  hold       shift     sink_gate sink_gate sg13_lv_pmos w=0.15u l=20u ng=1 ; n-well on sink_gate, so hold's junction has no bias at DC
xcha vss        hold      cap_cmim w=70.14u l=70.14u                     ; four 7.4 pF plates, margin at the sf crossing
xchb vss        hold      cap_cmim w=70.14u l=70.14u                     ; the kit's MIM.g rule allows 5625 um2 a plate, hence four for the 30 pF
xchc vss        hold      cap_cmim w=70.14u l=70.14u
xchd vss        hold      cap_cmim w=70.14u l=70.14u
xsw  hold       settle    rest     vss sg13_lv_nmos w=0.3u l=60u ng=1    ; settle loads hold with the rest level; long, so it leaks little when off

* gate current sinks
* The PMOS input gate current flows into each gate, and the sinks carry it.
xkp  drive_p    sink_gate lift     vss sg13_lv_nmos w=0.6u l=120u ng=1   ; 72 um2, so the sinks match to about 1.5 %
xkn  drive_n    sink_gate lift     vss sg13_lv_nmos w=0.6u l=120u ng=1

* gate current sources, idle
xns  sense_load sense_load vss     vss sg13_lv_nmos w=2u l=2u ng=1       ; sense-side load, and the idle sources' reference
xnm  source_gate sense_load vss    vss sg13_lv_nmos w=0.15u l=16u ng=1   ; about 3 nA at tt
xpd  source_gate source_gate vdd   vdd sg13_lv_pmos w=40u l=1u ng=4
xsp  drive_p    source_gate vdd    vdd sg13_lv_pmos w=0.3u l=60u ng=1   ; about 0.7 pA at tt, 2.8 pA at fast_hot
xsn  drive_n    source_gate vdd    vdd sg13_lv_pmos w=0.3u l=60u ng=1

.ends lna_gate_servo
