* ==============================================================================
* frontend.spice  -  neural recording front end, top level
* ==============================================================================
.subckt frontend vdd vss in_p in_n out_p out_n gain0 gain1 load rst_n settle

* bias and control
xbias vdd vss vbn vbp vg_ref vcm vb_prl vb_prg settle_i_b bias
xpor  vdd vss vbp rst_n rst_i por
xctrl vdd vss gain0 gain1 load rst_i settle en1 en1_b en2 en2_b en3 en3_b settle_i settle_i_b gain_ctrl

* signal path
xlna vdd vss in_p in_n lna_p lna_n settle_i settle_i_b vbn vbp vg_ref vb_prl lna
xpga vdd vss lna_p lna_n out_p out_n en1 en1_b en2 en2_b en3 en3_b settle_i settle_i_b vbn vbp vg_ref vcm vb_prg pga

* estimated loads of the wires between blocks
* The leaves' own wiring is in their extracted netlists; these wires join
* blocks and stay estimates until the channel is assembled and drawn.
cw_lna_p lna_p vss 20f          ; LNA output to the PGA input plates, about 100 um on Metal3
cw_lna_n lna_n vss 20f          ; same run, mirrored
cw_vg_ref vg_ref vss 10f        ; bias to the LNA network's ties and the servo, about 50 um
cw_settle settle_i vss 5f       ; register to the LNA and PGA settle inputs, minimum-width line
cw_settle_b settle_i_b vss 5f   ; same run for the complement

.ends frontend
