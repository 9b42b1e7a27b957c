* core_loop.sp  -  LNA differential loop around the drawn core
.include cells/bias.spice
.include cells/gain_ctrl.spice
.include cells/pseudores.spice
.include cells/settle_switch.spice
.include cells/lna_cmfb_stage1.spice
.include cells/lna_cmfb_out.spice
.include cells/lna_gate_servo.spice
.include cells/pga_ota.spice
.include cells/pga_cmfb.spice
.include cells/pga_switch.spice
.include cells/lna.spice
.include cells/pga.spice
.include benches/fixture.spice

* The drawn core's configuration supplies lna_ota alone, so every other block
* is included here. The circuit and the node names are those of lna_loops.sp,
* whose nodesets and state check apply, with only the differential loop opened.

vdd  vdd 0 {vdd}

* reset, then a load edge at the code: the transient sets the register, and the
* operating point is solved from the guessed levels with the register's state
vrst   rst_n  0 dc {vdd} pwl(0 0 2u 0 2.002u {vdd})
vsettle settle 0 0
vload  load   0 dc 0 pwl(0 0 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0)
vgain0 gain0  0 {vdd}
vgain1 gain1  0 {vdd}
.include benches/guess_lna_loops.inc

vsrc_p src_p 0 dc 50m
vsrc_n src_n 0 dc 0
xel_p src_p in_p electrode
xel_n src_n in_n electrode

xbias vdd 0 vbn vbp vg_ref vcm vb_prl vb_prg settle_i_b bias
xctrl vdd 0 gain0 gain1 load rst_n settle en1 en1_b en2 en2_b en3 en3_b settle_i settle_i_b gain_ctrl

* ------------------------------------------------------------------------------
* LNA opened between the network gates and the amplifier inputs
* ------------------------------------------------------------------------------
* Double injection as in lna_loops.sp; the common-mode break points stay in
* place as zero sources so that the nodesets find their nodes.

vdm_p  amp_p       gate_p 0
vdm_n  amp_n       gate_n 0
idm_p  0 amp_p     0
idm_n  0 amp_n     0
vcmo_p sense_out_p lna_p  0
vcmo_n sense_out_n lna_n  0
vloc   tail_ctl    ctl_a  0
vcmi_p sense_p     gate_p 0
vcmi_n sense_n     gate_n 0

xota   vdd 0 amp_p amp_n lna_p lna_n cmo vbn vbp s1p s1n tail_ctl settle_i lna_ota
xcm1   vdd 0 s1p s1n vg_ref ctl_a vbp lna_cmfb_stage1
xcmfb  vdd 0 sense_out_p sense_out_n vg_ref cmo vbp lna_cmfb_out
xservo vdd 0 sense_p sense_n gate_p gate_n vg_ref vbp settle_i lna_gate_servo
xnet   vdd 0 in_p in_n gate_p gate_n lna_p lna_n settle_i settle_i_b vg_ref vb_prl lna_network

* PGA as the load
xpga  vdd 0 lna_p lna_n out_p out_n en1 en1_b en2 en2_b en3 en3_b settle_i settle_i_b vbn vbp vg_ref vcm vb_prg pga
cload_p out_p 0 2p
cload_n out_n 0 2p

.control
set expect_code = 3
tran 0.1u 6u
.endc
.include benches/reach_lna_loops.inc
.control
let out_cm_v = (v(lna_p) + v(lna_n)) / 2
let gate_cm_v = (v(gate_p) + v(gate_n)) / 2
echo "core_out_cm_v = $&out_cm_v"
echo "core_gate_cm_v = $&gate_cm_v"

alter @vdm_p[acmag] = 1
alter @vdm_n[acmag] = 1
alter @vdm_n[acphase] = 180
ac dec 20 0.01 100meg
let tv = -(v(gate_p) - v(gate_n)) / (v(amp_p) - v(amp_n))
alter @vdm_p[acmag] = 0
alter @vdm_n[acmag] = 0
alter @idm_p[acmag] = 1
alter @idm_n[acmag] = 1
alter @idm_n[acphase] = 180
ac dec 20 0.01 100meg
let back = -(i(vdm_p) - i(vdm_n))
let ti = -back / (back + 2)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
wrdata loop_dm.txt loop
.endc
.end
