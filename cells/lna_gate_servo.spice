* ==============================================================================
* lna_gate_servo.spice  -  LNA input-gate common-mode loop
* ==============================================================================
* Sense and drive are separate ports, so that the loop bench can open the
* loop at the sense gates. The lna level ties each pair to one input gate.
.subckt lna_gate_servo vdd vss sense_p sense_n drive_p drive_n vg_ref vbp

* common-mode sense against VG_REF
xpt  ts    vbp     vdd vdd sg13_lv_pmos w=1u l=2u ng=1    ; one unit, 100 nA
xps1 dsen  sense_p ts  vdd sg13_lv_pmos w=2u l=2u ng=1
xps2 dsen  sense_n ts  vdd sg13_lv_pmos w=2u l=2u ng=1
xpr1 dref  vg_ref  ts  vdd sg13_lv_pmos w=2u l=2u ng=1
xpr2 dref  vg_ref  ts  vdd sg13_lv_pmos w=2u l=2u ng=1

* sink bias, rises with the gate common mode
xnr  dref  dref    vss vss sg13_lv_nmos w=80u l=1u ng=8   ; W/L 80 against the sinks' 1/200, about 30 pA each at balance, the net gate current at tt

* source bias, falls with the gate common mode
xns  dsen  dsen    vss vss sg13_lv_nmos w=40u l=1u ng=4
xnm  dsrc  dsen    vss vss sg13_lv_nmos w=4u l=1u ng=1    ; a tenth, so the sources idle near 3 pA and the sinks carry the net gate current
xpd  dsrc  dsrc    vdd vdd sg13_lv_pmos w=40u l=1u ng=4   ; W/L 40 against the sources' 1/200

* gate current sources and sinks
* The PMOS input gate current flows into each gate, so the sinks carry the
* net gate current and the sources idle. The loop's unity-gain frequency
* follows that current into 33 pF and sits near 2 Hz at tt, so the in-band
* common mode is left alone.
xsp  drive_p dsrc  vdd vdd sg13_lv_pmos w=0.3u l=60u ng=1
xsn  drive_n dsrc  vdd vdd sg13_lv_pmos w=0.3u l=60u ng=1
xkp  drive_p dref  vss vss sg13_lv_nmos w=0.6u l=120u ng=1   ; 72 um2, so the sinks match to about 1.5 %
xkn  drive_n dref  vss vss sg13_lv_nmos w=0.6u l=120u ng=1

.ends lna_gate_servo
