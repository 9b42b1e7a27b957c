* ==============================================================================
* lna_cmfb_out.spice  -  LNA output common-mode loop amplifier
* ==============================================================================
.subckt lna_cmfb_out vdd vss outp outn vg_ref cmo vbp

* difference-difference pairs
xpt1 ta    vbp    vdd vdd sg13_lv_pmos w=1u l=2u ng=1   ; one unit each
xpt2 tb    vbp    vdd vdd sg13_lv_pmos w=1u l=2u ng=1
xpa1 sense outp   ta  vdd sg13_lv_pmos w=2u l=1u ng=1   ; PMOS pairs, since the outputs sit near 0.4 V
xpa2 cmo   vg_ref ta  vdd sg13_lv_pmos w=2u l=1u ng=1
xpb1 sense outn   tb  vdd sg13_lv_pmos w=2u l=1u ng=1
xpb2 cmo   vg_ref tb  vdd sg13_lv_pmos w=2u l=1u ng=1

* loads
* The reference side's diode drives the second-stage loads of lna_ota
* directly: a rising output common mode steers current into it, and the
* loads sink more.
xns  sense sense  vss vss sg13_lv_nmos w=1u l=16u ng=1  ; balances the drains of the sense devices
xnr  cmo   cmo    vss vss sg13_lv_nmos w=1u l=16u ng=1  ; one unit of the loads in lna_ota

.ends lna_cmfb_out
