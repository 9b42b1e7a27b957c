* ==============================================================================
* settle_switch.spice  -  transmission gate for the settle ties
* ==============================================================================
.subckt settle_switch a b en en_b vdd vss

* pass devices
xmn a en    b vss sg13_lv_nmos w=0.3u l=0.5u ng=1   ; long and narrow, so off-leakage onto the LNA gates stays in the fA range
xmp a en_b  b vdd sg13_lv_pmos w=0.3u l=0.5u ng=1   ; same size as the NMOS, so the injected charges largely cancel

.ends settle_switch
