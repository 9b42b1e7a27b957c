* ==============================================================================
* lna_network.spice  -  LNA capacitors, pseudoresistors and settle ties
* ==============================================================================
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
xc2pa  gate_p out_n cap_cmim w=11.88u l=11.88u         ; 428 fF as two units that interleave with the other side's, C1/C2 = 105 makes up the 0.45 dB that the finite loop gain takes
xc2pb  gate_p out_n cap_cmim w=11.88u l=11.88u
xc2na  gate_n out_p cap_cmim w=11.88u l=11.88u
xc2nb  gate_n out_p cap_cmim w=11.88u l=11.88u
xrp    gate_p out_n vb_prl vdd vss pseudores
xrn    gate_n out_p vb_prl vdd vss pseudores

* settle ties
xtgp   gate_p vg_ref settle settle_b vdd vss settle_switch
xtgn   gate_n vg_ref settle settle_b vdd vss settle_switch
xto    out_p  out_n  settle settle_b vdd vss settle_switch   ; clears C2 through the output short

.ends lna_network
