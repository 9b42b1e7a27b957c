* ==============================================================================
* fixture.spice  -  electrode model and load shared by the benches
* ==============================================================================

* Randles electrode: series spreading resistance, double layer shunted by charge transfer
.subckt electrode tissue pin
rs   tissue mid 10k
cdl  mid    pin 300p
rct  mid    pin 100meg
.ends electrode

* same electrode with noiseless resistors, for .noise
.subckt electrode_quiet tissue pin
rs   tissue mid 10k   noisy=0
cdl  mid    pin 300p
rct  mid    pin 100meg noisy=0
.ends electrode_quiet

* front end with the PGA's settle on a pin of its own
* Same blocks and wire loads as frontend. A second gain_ctrl makes the PGA's
* settle lines from settle_pga with the kit's logic, so the recovery benches
* can release the LNA before the PGA. Its decoder outputs are left unused.
.subckt frontend_split vdd vss in_p in_n out_p out_n gain0 gain1 load rst_n settle settle_pga
xbias vdd vss vbn vbp vg_ref vcm vb_prl vb_prg settle_i_b bias
xpor  vdd vss vbp rst_n rst_i por
xctrl vdd vss gain0 gain1 load rst_i settle en1 en1_b en2 en2_b en3 en3_b settle_i settle_i_b gain_ctrl
xlate vdd vss gain0 gain1 load rst_i settle_pga spare1 spare1_b spare2 spare2_b spare3 spare3_b
+     settle_p settle_p_b gain_ctrl
xlna vdd vss in_p in_n lna_p lna_n settle_i settle_i_b vbn vbp vg_ref vb_prl lna
xpga vdd vss lna_p lna_n out_p out_n en1 en1_b en2 en2_b en3 en3_b settle_p settle_p_b vbn vbp vg_ref vcm vb_prg pga
* wires between blocks, as in frontend; the PGA's own settle lines as the LNA's
cw_lna_p lna_p vss 20f
cw_lna_n lna_n vss 20f
cw_vg_ref vg_ref vss 10f
cw_settle settle_i vss 5f
cw_settle_b settle_i_b vss 5f
cw_settle_p settle_p vss 5f
cw_settle_p_b settle_p_b vss 5f
.ends frontend_split
