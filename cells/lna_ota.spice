* ==============================================================================
* lna_ota.spice  -  LNA two-stage TCR amplifier
* ==============================================================================
* The first-stage common mode is held at VG_REF by lna_cmfb_stage1, which
* drives the controlled part of the PMOS tail through tail_ctl; the port lets
* the loop bench open that local loop. With the first-stage outputs at the
* gate level, the NMOS inputs keep a Vds equal to their Vgs and the PMOS inputs
* a Vsd equal to their Vsg, at every supply and corner.
.subckt lna_ota vdd vss inp inn outp outn cmo vbn vbp s1p s1n tail_ctl settle

* PMOS tail
* Five sevenths come from vbp and match the NMOS tail's 70 units to within the
* mirror errors. The controlled part spans 0 to 4 uA, but the stack's margin
* runs out first: with the NMOS tail about 20 % above its share the NMOS
* inputs reach triode at every corner (tail_balance).
xptf ps   vbp      vdd vdd sg13_lv_pmos w=50u l=2u ng=50   ; 50 units of 100 nA, the fixed 5 uA
xptc ps   tail_ctl vdd vdd sg13_lv_pmos w=20u l=2u ng=20   ; 20 units of the loop's 100 nA diode, 2 uA at balance, so the loop spans 0 to 4 uA against tail mismatch

* input quad
* Eight fingers each, so that every device splits into the two four-finger
* halves of the drawn common-centroid quad.
xp1  s1n  inp  ps   ps  sg13_lv_pmos w=70u l=2u ng=8     ; 140 um2 against flicker; l=2u lifts Vgs so the stack keeps its Vds at fast_hot
xp2  s1p  inn  ps   ps  sg13_lv_pmos w=70u l=2u ng=8     ; own n-well on ps removes the body effect
xn1  s1n  inp  ns   vss sg13_lv_nmos w=70u l=2u ng=8     ; same area and density as the PMOS, gm about 100 uS
xn2  s1p  inn  ns   vss sg13_lv_nmos w=70u l=2u ng=8

* NMOS tail
xnt  ns   vbn  vss  vss sg13_lv_nmos w=70u l=2u ng=35    ; 70 units of 100 nA, 3.5 uA a branch

* stack start-up
* The stack has a second operating point with the gates near 0.1 V. The NMOS
* pair starves, the outputs rise to ps, and the PMOS inputs leave saturation
* with a Vsg of about 0.65 V and a gate current near 1 nA, beyond what the
* gate servo can deliver. Only in that state does ps meet the
* first-stage outputs, so xsda and xsdb let alarm fall, and xsup and xsun
* pull the gates up until the PMOS pair has its drain voltage back. With high
* gates ps stays well above the outputs and the pull-ups stay off.
xsda alarm  s1p    ps  ps  sg13_lv_pmos w=4u l=1u ng=1      ; tens of nA with 0.15 V across the PMOS pair, 0.2 nA with none
xsdb alarm  s1n    ps  ps  sg13_lv_pmos w=4u l=1u ng=1
xsdl alarm  vbn    vss vss sg13_lv_nmos w=0.3u l=10u ng=1   ; about 6 nA
xsin rescue alarm  vss vss sg13_lv_nmos w=1u l=1u ng=1
xsip rescue vbp    vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1   ; about 6 nA
xsoff rescue settle vss vss sg13_lv_nmos w=1u l=1u ng=1  ; same as xsin, sinks the 6 nA with settle well below its logic level
xsup vdd    rescue inp vss sg13_lv_nmos w=0.15u l=4u ng=1   ; followers, off with their gate at 0 V below the LNA gates
xsun vdd    rescue inn vss sg13_lv_nmos w=0.15u l=4u ng=1

* second stage
* A source-coupled PMOS pair rather than two grounded drivers: its common
* source is a virtual ground for the signal, so the drivers run in weak
* inversion at the first-stage output level, and the long NMOS loads keep the
* gain that the thin-oxide NMOS input devices lose in the first stage.
xpt3 t2   vbp  vdd  vdd sg13_lv_pmos w=10u l=2u ng=10    ; 10 units, 0.5 uA a side
xpd1 outp s1n  t2   t2  sg13_lv_pmos w=20u l=2u ng=2     ; weak inversion, gm2 about 15 uS
xpd2 outn s1p  t2   t2  sg13_lv_pmos w=20u l=2u ng=2
xnl1 outp cmo  vss  vss sg13_lv_nmos w=5u l=16u ng=5     ; 5 units of the output loop's 1u/16u diode, long against DIBL
xnl2 outn cmo  vss  vss sg13_lv_nmos w=5u l=16u ng=5

* Miller compensation
* The series resistor is about 1/gm of the second stage and moves the
* right-half-plane zero out of the loop band.
xrz1 s1n  zp   vss rhigh w=0.5u l=25u                   ; about 70 kOhm
xrz2 s1p  zn   vss rhigh w=0.5u l=25u
xcc1 zp   outp cap_cmim w=68u l=68u                      ; about 7 pF, with xcc3 sets the 14 kHz closed-loop corner
xcc3 zp   outp cap_cmim w=68u l=68u
xcc2 zn   outn cap_cmim w=68u l=68u
xcc4 zn   outn cap_cmim w=68u l=68u

.ends lna_ota
