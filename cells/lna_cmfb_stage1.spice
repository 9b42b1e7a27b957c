* ==============================================================================
* lna_cmfb_stage1.spice  -  LNA first-stage common-mode loop amplifier
* ==============================================================================
* Compares the common mode of the first-stage outputs s1p and s1n with VG_REF
* and sets the controlled part of the PMOS tail in lna_ota. A rising common
* mode takes current from the sense diode, the tail gives less, and the
* outputs fall. The loop's unity gain lies at 0.86 to 1.43 MHz over the
* corners (lna_loops, ugf_loop_local_hz).
.subckt lna_cmfb_stage1 vdd vss s1p s1n vg_ref tail_ctl vbp

* difference-difference pairs
* Each pair is degenerated to half its transconductance, so the twenty-unit
* controlled tail leaves the loop gain where a ten-unit one had it.
xpta1 ta1 vbp    sa1 vdd sg13_lv_pmos w=1u l=2u ng=1      ; two units in series, half a unit's current, 50 nA
xpsa1 sa1 vbp    vdd vdd sg13_lv_pmos w=1u l=2u ng=1
xpta2 ta2 vbp    sa2 vdd sg13_lv_pmos w=1u l=2u ng=1
xpsa2 sa2 vbp    vdd vdd sg13_lv_pmos w=1u l=2u ng=1
xptb1 tb1 vbp    sb1 vdd sg13_lv_pmos w=1u l=2u ng=1
xpsb1 sb1 vbp    vdd vdd sg13_lv_pmos w=1u l=2u ng=1
xptb2 tb2 vbp    sb2 vdd sg13_lv_pmos w=1u l=2u ng=1
xpsb2 sb2 vbp    vdd vdd sg13_lv_pmos w=1u l=2u ng=1
xrda  ta1 ta2    vss rhigh w=0.5u l=540u                  ; 1.5 MOhm, twice 1/gm of a sense device
xrdb  tb1 tb2    vss rhigh w=0.5u l=540u
xpa1 dsen s1p    ta1 ta1 sg13_lv_pmos w=4u l=1u ng=1      ; W/L 4 lowers Vsg, so the tails keep their Vsd at 1.08 V
xpa2 vss  vg_ref ta2 ta2 sg13_lv_pmos w=4u l=1u ng=1      ; own wells, no body effect
xpb1 dsen s1n    tb1 tb1 sg13_lv_pmos w=4u l=1u ng=1
xpb2 vss  vg_ref tb2 tb2 sg13_lv_pmos w=4u l=1u ng=1

* mirrors to the controlled tail
xnd  dsen dsen   vss vss sg13_lv_nmos w=1u l=2u ng=1      ; sums the sense halves, 100 nA at balance
xnm  tail_ctl dsen vss vss sg13_lv_nmos w=1u l=2u ng=1    ; one to one
xpd  tail_ctl tail_ctl vdd vdd sg13_lv_pmos w=1u l=2u ng=1  ; one unit of the twenty in lna_ota's xptc

.ends lna_cmfb_stage1
