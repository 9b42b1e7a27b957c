* ==============================================================================
* lna_cmfb_stage1.spice  -  LNA first-stage common-mode loop amplifier
* ==============================================================================
* Compares the common mode of the first-stage outputs s1p and s1n with VG_REF
* and sets the controlled part of the PMOS tail in lna_ota. A rising common
* mode takes current from the sense diode, the tail gives less, and the
* outputs fall. The loop's unity gain lies near 80 kHz: the 1.5 uS of the
* sense pairs, times the tail's ten units, into about 30 pF of Miller and gate
* capacitance on the two first-stage outputs. The diodes' poles lie above
* 2 MHz.
.subckt lna_cmfb_stage1 vdd vss s1p s1n vg_ref tail_ctl vbp

* difference-difference pairs
xpta ta   vbp    vdd vdd sg13_lv_pmos w=1u l=2u ng=1      ; one unit each, 100 nA
xptb tb   vbp    vdd vdd sg13_lv_pmos w=1u l=2u ng=1
xpa1 dsen s1p    ta  ta  sg13_lv_pmos w=4u l=1u ng=1      ; W/L 4 lowers Vsg, so the unit tail keeps its Vsd at 1.08 V
xpa2 vss  vg_ref ta  ta  sg13_lv_pmos w=4u l=1u ng=1      ; own wells, no body effect
xpb1 dsen s1n    tb  tb  sg13_lv_pmos w=4u l=1u ng=1
xpb2 vss  vg_ref tb  tb  sg13_lv_pmos w=4u l=1u ng=1

* mirrors to the controlled tail
xnd  dsen dsen   vss vss sg13_lv_nmos w=1u l=2u ng=1      ; sums the sense halves, 100 nA at balance
xnm  tail_ctl dsen vss vss sg13_lv_nmos w=1u l=2u ng=1    ; one to one
xpd  tail_ctl tail_ctl vdd vdd sg13_lv_pmos w=1u l=2u ng=1  ; one unit of the ten in lna_ota's xptc

.ends lna_cmfb_stage1
