* ==============================================================================
* lna.spice  -  low-noise amplifier, 40 dB, capacitive feedback
* ==============================================================================
.subckt lna vdd vss in_p in_n out_p out_n settle settle_b vbn vbp vg_ref vb_prl

* amplifier, loops and network
xota   vdd vss gate_p gate_n out_p out_n cmo vbn vbp s1p s1n tail_ctl settle lna_ota
xcm1   vdd vss s1p s1n vg_ref tail_ctl vbp lna_cmfb_stage1
xcmfb  vdd vss out_p out_n vg_ref cmo vbp lna_cmfb_out
xservo vdd vss gate_p gate_n gate_p gate_n vg_ref vbp settle lna_gate_servo
xnet   vdd vss in_p in_n gate_p gate_n out_p out_n settle settle_b vg_ref vb_prl lna_network

.ends lna

* ------------------------------------------------------------------------------
* Capacitors, pseudoresistors, settle ties and wire loads
* ------------------------------------------------------------------------------
* Kept apart from the amplifier so that the loop bench can open every loop.
.subckt lna_network vdd vss in_p in_n gate_p gate_n out_p out_n settle settle_b vg_ref vb_prl

* input capacitors, 45 pF a side
xc1pa  gate_p in_p cap_cmim w=70.5u l=70.5u              ; six 7.5 pF plates against gate-current shot noise, bottom plate on the input
xc1pb  gate_p in_p cap_cmim w=70.5u l=70.5u
xc1pc  gate_p in_p cap_cmim w=70.5u l=70.5u
xc1pd  gate_p in_p cap_cmim w=70.5u l=70.5u
xc1pe  gate_p in_p cap_cmim w=70.5u l=70.5u
xc1pf  gate_p in_p cap_cmim w=70.5u l=70.5u
xc1na  gate_n in_n cap_cmim w=70.5u l=70.5u
xc1nb  gate_n in_n cap_cmim w=70.5u l=70.5u
xc1nc  gate_n in_n cap_cmim w=70.5u l=70.5u
xc1nd  gate_n in_n cap_cmim w=70.5u l=70.5u
xc1ne  gate_n in_n cap_cmim w=70.5u l=70.5u
xc1nf  gate_n in_n cap_cmim w=70.5u l=70.5u

* feedback, crosswise so that out_p follows in_p
xc2p   gate_p out_n cap_cmim w=16.8u l=16.8u           ; 428 fF, C1/C2 = 105 makes up the 0.45 dB that the finite loop gain takes
xc2n   gate_n out_p cap_cmim w=16.8u l=16.8u
xrp    gate_p out_n vb_prl vdd vss pseudores
xrn    gate_n out_p vb_prl vdd vss pseudores

* settle ties
xtgp   gate_p vg_ref settle settle_b vdd vss settle_switch
xtgn   gate_n vg_ref settle settle_b vdd vss settle_switch
xto    out_p  out_n  settle settle_b vdd vss settle_switch   ; clears C2 through the output short

* estimated wire loads
* The gate routing and the Miller capacitors' bottom plates belong to the drawn
* lna_ota and come with its extraction; only the network's own plates remain.
cw_in_p   in_p   vss 2.25p                                ; C1 bottom plates at 5 %
cw_in_n   in_n   vss 2.25p
cw_out_p  out_p  vss 21f                                  ; C2 bottom plate at 5 %
cw_out_n  out_n  vss 21f

.ends lna_network
