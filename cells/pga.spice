* ==============================================================================
* pga.spice  -  programmable-gain amplifier, 0 to 18 dB
* ==============================================================================

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------
.subckt pga vdd vss in_p in_n out_p out_n en1 en1_b en2 en2_b en3 en3_b settle settle_b vbn vbp vg_ref vcm vb_prg

xota  vdd vss sum_p sum_n out_p out_n cmc vbn pga_ota
xcmfb vdd vss out_p out_n vcm cmc vbn pga_cmfb
xnet  vdd vss in_p in_n sum_p sum_n out_p out_n en1 en1_b en2 en2_b en3 en3_b settle settle_b vg_ref vcm vb_prg pga_network

.ends pga

* ------------------------------------------------------------------------------
* Capacitor network, switches and wire loads
* ------------------------------------------------------------------------------
* Kept apart from the amplifier so that the loop bench can open the loops
* between the network and the amplifiers. Each side feeds back crosswise
* (sum_p to out_n), so out_p follows in_p.
.subckt pga_network vdd vss in_p in_n sum_p sum_n out_p out_n en1 en1_b en2 en2_b en3 en3_b settle settle_b vg_ref vcm vb_prg

* always-on unit
xc0p  sum_p in_p  cap_cmim w=18.2u l=18.2u             ; C0 = 500 fF, bottom plate on the driven side
xc0n  sum_n in_n  cap_cmim w=18.2u l=18.2u

* 6 dB unit
xs1p  p1p in_p vg_ref en1 en1_b vdd vss pga_switch
xs1n  p1n in_n vg_ref en1 en1_b vdd vss pga_switch
xc1p  sum_p p1p   cap_cmim w=18.2u l=18.2u
xc1n  sum_n p1n   cap_cmim w=18.2u l=18.2u

* 12 dB units
xs2ap p2ap in_p vg_ref en2 en2_b vdd vss pga_switch
xs2bp p2bp in_p vg_ref en2 en2_b vdd vss pga_switch
xs2an p2an in_n vg_ref en2 en2_b vdd vss pga_switch
xs2bn p2bn in_n vg_ref en2 en2_b vdd vss pga_switch
xc2ap sum_p p2ap  cap_cmim w=18.2u l=18.2u
xc2bp sum_p p2bp  cap_cmim w=18.2u l=18.2u
xc2an sum_n p2an  cap_cmim w=18.2u l=18.2u
xc2bn sum_n p2bn  cap_cmim w=18.2u l=18.2u

* 18 dB units
xs3ap p3ap in_p vg_ref en3 en3_b vdd vss pga_switch
xs3bp p3bp in_p vg_ref en3 en3_b vdd vss pga_switch
xs3cp p3cp in_p vg_ref en3 en3_b vdd vss pga_switch
xs3dp p3dp in_p vg_ref en3 en3_b vdd vss pga_switch
xs3an p3an in_n vg_ref en3 en3_b vdd vss pga_switch
xs3bn p3bn in_n vg_ref en3 en3_b vdd vss pga_switch
xs3cn p3cn in_n vg_ref en3 en3_b vdd vss pga_switch
xs3dn p3dn in_n vg_ref en3 en3_b vdd vss pga_switch
xc3ap sum_p p3ap  cap_cmim w=18.2u l=18.2u
xc3bp sum_p p3bp  cap_cmim w=18.2u l=18.2u
xc3cp sum_p p3cp  cap_cmim w=18.2u l=18.2u
xc3dp sum_p p3dp  cap_cmim w=18.2u l=18.2u
xc3an sum_n p3an  cap_cmim w=18.2u l=18.2u
xc3bn sum_n p3bn  cap_cmim w=18.2u l=18.2u
xc3cn sum_n p3cn  cap_cmim w=18.2u l=18.2u
xc3dn sum_n p3dn  cap_cmim w=18.2u l=18.2u

* feedback
xcfp  sum_p out_n cap_cmim w=18.2u l=18.2u             ; Cf = C0, bottom plate on the output
xcfn  sum_n out_p cap_cmim w=18.2u l=18.2u
xrfp  sum_p out_n vb_prg vdd vss pseudores
xrfn  sum_n out_p vb_prg vdd vss pseudores

* settle ties
xtsp  sum_p vcm   settle settle_b vdd vss settle_switch
xtsn  sum_n vcm   settle settle_b vdd vss settle_switch
xto   out_p out_n settle settle_b vdd vss settle_switch

* estimated wire loads, bottom plates at 5 %
cw0p  in_p  vss 25f
cw0n  in_n  vss 25f
cw1p  p1p   vss 25f
cw1n  p1n   vss 25f
cw2ap p2ap  vss 25f
cw2bp p2bp  vss 25f
cw2an p2an  vss 25f
cw2bn p2bn  vss 25f
cw3ap p3ap  vss 25f
cw3bp p3bp  vss 25f
cw3cp p3cp  vss 25f
cw3dp p3dp  vss 25f
cw3an p3an  vss 25f
cw3bn p3bn  vss 25f
cw3cn p3cn  vss 25f
cw3dn p3dn  vss 25f
cwfp  out_n vss 25f
cwfn  out_p vss 25f
cwcp  out_p vss 100f                                   ; Miller capacitor bottom plate in pga_ota
cwcn  out_n vss 100f

* estimated wire loads, summing-node routing
cwsp  sum_p vss 10f
cwsn  sum_n vss 10f

.ends pga_network
