* pga_loops.sp  -  PGA loop gains and summing-node level, 0 dB setting
.include cells/lna.spice
.include cells/pga.spice
.include benches/fixture.spice

vdd  vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Bias, register and LNA
* ------------------------------------------------------------------------------
xbias vdd 0 vbn vbp vg_ref vcm vb_prl vb_prg settle_i_b bias

* reset, then a load edge at the code: the transient sets the register, and the
* operating point is solved from the guessed levels with the register's state
vrst    rst_n  0 dc {vdd} pwl(0 0 2u 0 2.002u {vdd})
vsettle settle 0 0
vload   load   0 dc 0 pwl(0 0 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0)
vgain0  gain0  0 0
vgain1  gain1  0 0
.include benches/guess_pga_loops.inc
xctrl vdd 0 gain0 gain1 load rst_n settle en1 en1_b en2 en2_b en3 en3_b settle_i settle_i_b gain_ctrl

* electrodes, 50 mV apart
vsrc_p src_p 0 dc 50m
vsrc_n src_n 0 dc 0
xel_p src_p in_p electrode
xel_n src_n in_n electrode

xlna vdd 0 in_p in_n lna_p lna_n settle_i settle_i_b vbn vbp vg_ref vb_prl lna
* LNA-to-PGA wires between blocks, the estimate that frontend carries
cw_lna_p lna_p 0 20f
cw_lna_n lna_n 0 20f

* ------------------------------------------------------------------------------
* PGA with both loops opened
* ------------------------------------------------------------------------------
xota  vdd 0 ota_p ota_n out_p out_n cmc vbn pga_ota
xcmfb vdd 0 sense_p sense_n vcm cmc vbn pga_cmfb
* named apart from the LNA's network instance (xnet in lna.spice), whose nets
* inside sub-instances the extraction renames
xpnet vdd 0 lna_p lna_n sum_p sum_n out_p out_n en1 en1_b en2 en2_b en3 en3_b
+     settle_i settle_i_b vg_ref vcm vb_prg pga_network

* Each loop has a series voltage source (return side to forward side) and a
* current source into the forward side, and its gain is taken by double
* injection, T = (Tv Ti - 1) / (Tv + Ti + 2). The amplifier gates load the
* network by about a quarter of its capacitance, which moves the margin from
* voltage injection alone by about 3 degrees.

* differential: network summing nodes to the amplifier inputs
vdm_p ota_p   sum_p 0
vdm_n ota_n   sum_n 0
idm_p 0 ota_p 0
idm_n 0 ota_n 0

* common mode: outputs to the sense gates of pga_cmfb
vcm_p sense_p out_p 0
vcm_n sense_n out_n 0
icm_p 0 sense_p 0
icm_n 0 sense_n 0

cload_p out_p 0 2p
cload_n out_n 0 2p

.control
set expect_code = 0
tran 0.1u 6u
.endc
.include benches/reach_pga_loops.inc
.control
save sum_p sum_n vcm out_p out_n ota_p ota_n sense_p sense_n vdm_p#branch vdm_n#branch vcm_p#branch vcm_n#branch
let sum_offset_mv = 1000 * ((v(sum_p) + v(sum_n)) / 2 - v(vcm))
let out_cm_v      = (v(out_p) + v(out_n)) / 2
let out_diff_mv   = 1000 * (v(out_p) - v(out_n))
echo "sum_offset_mv = $&sum_offset_mv"
echo "out_cm_v = $&out_cm_v"
echo "out_diff_mv = $&out_diff_mv"

* The plots are ac1 to ac4 in order; each loop takes Tv from the odd plot.

* differential loop
alter @vdm_p[acmag] = 1
alter @vdm_n[acmag] = 1
alter @vdm_n[acphase] = 180
ac dec 20 0.01 1g
let tv = -(v(sum_p) - v(sum_n)) / (v(ota_p) - v(ota_n))
alter @vdm_p[acmag] = 0
alter @vdm_n[acmag] = 0
alter @idm_p[acmag] = 1
alter @idm_n[acmag] = 1
alter @idm_n[acphase] = 180
ac dec 20 0.01 1g
let back = -(i(vdm_p) - i(vdm_n))
let ti = -back / (back + 2)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
wrdata loop_dm.txt loop
alter @idm_p[acmag] = 0
alter @idm_n[acmag] = 0

* common-mode loop
alter @vcm_p[acmag] = 1
alter @vcm_n[acmag] = 1
ac dec 20 0.01 1g
let tv = -(v(out_p) + v(out_n)) / (v(sense_p) + v(sense_n))
alter @vcm_p[acmag] = 0
alter @vcm_n[acmag] = 0
alter @icm_p[acmag] = 1
alter @icm_n[acmag] = 1
ac dec 20 0.01 1g
let back = -(i(vcm_p) + i(vcm_n))
let ti = -back / (back + 2)
let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
wrdata loop_cm.txt loop
.endc
.end
