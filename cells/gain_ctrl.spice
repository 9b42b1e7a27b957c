* ==============================================================================
* gain_ctrl.spice  -  gain register, settle gate and decoder
* ==============================================================================
* Kit standard cells only, so the logic runs as transistors in every bench.
.subckt gain_ctrl vdd vss gain0 gain1 load rst_n settle en1 en1_b en2 en2_b en3 en3_b settle_o settle_o_b

* gain register, cleared to 0 dB by rst_n
xq0 q0 load gain0 rst_n vdd vss sg13g2_dfrbpq_1
xq1 q1 load gain1 rst_n vdd vss sg13g2_dfrbpq_1

* settle while settle is high or rst_n is low
xsettle   settle_o   settle rst_n vdd vss sg13g2_nand2b_1
xsettle_b settle_o_b settle rst_n vdd vss sg13g2_nor2b_1

* thermometer decoder, true and complement
xen1   en1   q0 q1 vdd vss sg13g2_or2_1
xen1_b en1_b q0 q1 vdd vss sg13g2_nor2_1
xen2   en2   q1    vdd vss sg13g2_buf_1
xen2_b en2_b q1    vdd vss sg13g2_inv_1
xen3   en3   q0 q1 vdd vss sg13g2_and2_1
xen3_b en3_b q0 q1 vdd vss sg13g2_nand2_1

.ends gain_ctrl
