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
