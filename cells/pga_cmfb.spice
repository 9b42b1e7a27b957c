* ==============================================================================
* pga_cmfb.spice  -  PGA output common-mode loop amplifier
* ==============================================================================
.subckt pga_cmfb vdd vss outp outn vcm cmc vbn

* difference-difference pairs
* Gates only, so the outputs see no resistive load. A pair in weak inversion
* saturates at the swing peaks, which leaves a common-mode ripple of several mV
* at twice the signal frequency. At this size the ripple stays under 1 mV.
xmn1 sense outp tail1 vss sg13_lv_nmos w=0.5u l=8u ng=1  ; narrow and long, so the pair stays near linear over a 125 mV swing
xmn2 ref   vcm  tail1 vss sg13_lv_nmos w=0.5u l=8u ng=1
xmn3 sense outn tail2 vss sg13_lv_nmos w=0.5u l=8u ng=1
xmn4 ref   vcm  tail2 vss sg13_lv_nmos w=0.5u l=8u ng=1
xmt1 tail1 vbn vss vss sg13_lv_nmos w=1u l=2u ng=1     ; one unit
xmt2 tail2 vbn vss vss sg13_lv_nmos w=1u l=2u ng=1

* loads
xmp1 sense sense vdd vdd sg13_lv_pmos w=1u l=2u ng=1
xmp2 ref   ref   vdd vdd sg13_lv_pmos w=1u l=2u ng=1   ; balances the drains of xmn2 and xmn4

* output to the sinks of pga_ota
xmp3 cmc sense vdd vdd sg13_lv_pmos w=1u l=2u ng=1
xmn5 cmc cmc   vss vss sg13_lv_nmos w=1u l=2u ng=1

.ends pga_cmfb
