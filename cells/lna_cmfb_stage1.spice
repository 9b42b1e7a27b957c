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
xrda1  ta1   rda1  vss rhigh w=0.5u l=45u                  ; 1.5 MOhm, twice 1/gm of a sense device
xrda2  rda1  rda2  vss rhigh w=0.5u l=45u                  ; twelve 45 um straight units in series, interleaved with xrdb's in the drawn array
xrda3  rda2  rda3  vss rhigh w=0.5u l=45u
xrda4  rda3  rda4  vss rhigh w=0.5u l=45u
xrda5  rda4  rda5  vss rhigh w=0.5u l=45u
xrda6  rda5  rda6  vss rhigh w=0.5u l=45u
xrda7  rda6  rda7  vss rhigh w=0.5u l=45u
xrda8  rda7  rda8  vss rhigh w=0.5u l=45u
xrda9  rda8  rda9  vss rhigh w=0.5u l=45u
xrda10 rda9  rda10 vss rhigh w=0.5u l=45u
xrda11 rda10 rda11 vss rhigh w=0.5u l=45u
xrda12 rda11 ta2   vss rhigh w=0.5u l=45u
xrdb1  tb1   rdb1  vss rhigh w=0.5u l=45u
xrdb2  rdb1  rdb2  vss rhigh w=0.5u l=45u
xrdb3  rdb2  rdb3  vss rhigh w=0.5u l=45u
xrdb4  rdb3  rdb4  vss rhigh w=0.5u l=45u
xrdb5  rdb4  rdb5  vss rhigh w=0.5u l=45u
xrdb6  rdb5  rdb6  vss rhigh w=0.5u l=45u
xrdb7  rdb6  rdb7  vss rhigh w=0.5u l=45u
xrdb8  rdb7  rdb8  vss rhigh w=0.5u l=45u
xrdb9  rdb8  rdb9  vss rhigh w=0.5u l=45u
xrdb10 rdb9  rdb10 vss rhigh w=0.5u l=45u
xrdb11 rdb10 rdb11 vss rhigh w=0.5u l=45u
xrdb12 rdb11 tb2   vss rhigh w=0.5u l=45u
xpa1 dsen s1p    ta1 ta1 sg13_lv_pmos w=4u l=1u ng=1      ; W/L 4 lowers Vsg, so the tails keep their Vsd at 1.08 V
xpa2 vss  vg_ref ta2 ta2 sg13_lv_pmos w=4u l=1u ng=1      ; own wells, no body effect
xpb1 dsen s1n    tb1 tb1 sg13_lv_pmos w=4u l=1u ng=1
xpb2 vss  vg_ref tb2 tb2 sg13_lv_pmos w=4u l=1u ng=1

* mirrors to the controlled tail
xnd  dsen dsen   vss vss sg13_lv_nmos w=1u l=2u ng=1      ; sums the sense halves, 100 nA at balance
xnm  tail_ctl dsen vss vss sg13_lv_nmos w=1u l=2u ng=1    ; one to one
xpd  tail_ctl tail_ctl vdd vdd sg13_lv_pmos w=1u l=2u ng=1  ; one unit of the twenty in lna_ota's xptc

.ends lna_cmfb_stage1
