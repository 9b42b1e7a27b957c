* ==============================================================================
* pga_ota.spice  -  PGA two-stage fully differential Miller amplifier
* ==============================================================================
.subckt pga_ota vdd vss inp inn outp outn cmc vbn

* input pair
xmn1 d1p inp tail vss sg13_lv_nmos w=100u l=1u ng=10   ; 100 um2 for low flicker, deep weak inversion for gm near 10 uS
xmn2 d1n inn tail vss sg13_lv_nmos w=100u l=1u ng=10
xmt  tail vbn vss vss sg13_lv_nmos w=6u l=2u ng=6      ; 6 units, 0.3 uA a side

* first-stage loads
* Each side is half diode and half cross-coupled. The halves cancel for the
* differential signal and form a diode for the common mode, so the first-stage
* common mode needs no loop of its own.
xmp1 d1p d1p vdd vdd sg13_lv_pmos w=3u l=1u ng=1       ; diode half
xmp2 d1n d1n vdd vdd sg13_lv_pmos w=3u l=1u ng=1
xmp3 d1p d1n vdd vdd sg13_lv_pmos w=3u l=1u ng=1       ; cross half, exactly the size of the diode half
xmp4 d1n d1p vdd vdd sg13_lv_pmos w=3u l=1u ng=1

* output stage
xmp5 outp d1p vdd vdd sg13_lv_pmos w=6u l=1u ng=2      ; both load halves, so it mirrors the side current
xmp6 outn d1n vdd vdd sg13_lv_pmos w=6u l=1u ng=2
xmn3 outp cmc vss vss sg13_lv_nmos w=3u l=2u ng=3      ; 3 units of the cmfb output, so the sink spans the corners
xmn4 outn cmc vss vss sg13_lv_nmos w=4u l=2u ng=4

* Miller capacitors
xcc1 d1p outp cap_cmim w=36.5u l=36.5u                 ; 2 pF, bottom plate on the output
xcc2 d1n outn cap_cmim w=36.5u l=36.5u

.ends pga_ota
