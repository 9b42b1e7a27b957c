* ==============================================================================
* pga_switch.spice  -  driven-plate selector of one PGA input unit
* ==============================================================================
.subckt pga_switch plate sig ref en en_b vdd vss

* signal side
xmn1 plate en   sig vss sg13_lv_nmos w=0.5u l=0.5u ng=1   ; plate swings near vg_ref, where the NMOS carries the conduction
xmp1 plate en_b sig vdd sg13_lv_pmos w=0.5u l=0.5u ng=1   ; same size as xmn1, so the injected charges largely cancel

* reference side
xmn2 plate en_b ref vss sg13_lv_nmos w=0.5u l=0.5u ng=1   ; as xmn1
xmp2 plate en   ref vdd sg13_lv_pmos w=0.5u l=0.5u ng=1   ; as xmp1

.ends pga_switch
