* ==============================================================================
* pga_ota.spice  -  PGA two-stage fully differential Miller amplifier
* ==============================================================================
.subckt pga_ota vdd vss inp inn outp outn cmc vbn

* input pair
xmn1 d1p inp tail vss sg13_lv_nmos w=100u l=1u ng=10   ; 100 um2 for low flicker, deep weak inversion for gm near 10 uS
xmn2 d1n inn tail vss sg13_lv_nmos w=100u l=1u ng=10
xmt  tailc vbn vss   vss sg13_lv_nmos w=6u l=2u ng=6    ; 6 units, 0.5 uA with the cascode above
xmtc tail  vbn tailc vss sg13_lv_nmos w=20u l=2u ng=20  ; self-cascode: raises the tail impedance, so the input common mode cannot lift the outputs past the PGA loop

* first-stage loads
* Each side is half diode and half cross-coupled. The halves cancel for the
* differential signal and form a diode for the common mode, so the first-stage
* common mode needs no loop of its own.
xmp1 d1p d1p vdd vdd sg13_lv_pmos w=12u l=4u ng=2      ; diode half, 48 um2 so its flicker stays under that of the pair
xmp2 d1n d1n vdd vdd sg13_lv_pmos w=12u l=4u ng=2
xmp3 d1p d1n vdd vdd sg13_lv_pmos w=12u l=4u ng=2      ; cross half, exactly the size of the diode half
xmp4 d1n d1p vdd vdd sg13_lv_pmos w=12u l=4u ng=2

* output stage
xmp5 outp d1p vdd vdd sg13_lv_pmos w=28u l=4u ng=4     ; both load halves and a sixth, so the sinks balance with the outputs at vcm
xmp6 outn d1n vdd vdd sg13_lv_pmos w=28u l=4u ng=4
xmn3 outp cmc vss vss sg13_lv_nmos w=2u l=2u ng=2      ; 2 units of the cmfb output, so the sense pairs balance near vcm
xmn4 outn cmc vss vss sg13_lv_nmos w=2u l=2u ng=2

* Miller capacitors
xcc1 d1p outp cap_cmim w=36.5u l=36.5u                 ; 2 pF, bottom plate on the output
xcc2 d1n outn cap_cmim w=36.5u l=36.5u

.ends pga_ota
