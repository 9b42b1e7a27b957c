* lna_loops.sp  -  LNA loop gains, gate loop at 1 kHz and source bias
.include benches/leaf_cells.inc
.include cells/lna.spice
.include cells/pga.spice
.include benches/fixture.spice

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
* LNA opened at four points
* ------------------------------------------------------------------------------
* Each point has a series voltage source (return side to forward side) and a
* current source into the forward side. The loop gain is taken by double
* injection, T = (Tv Ti - 1) / (Tv + Ti + 2), because the tail gates and the
* load gates are not light against their sources at high frequency.

* differential: network gates to the amplifier inputs
vdm_p  amp_p       gate_p 0
vdm_n  amp_n       gate_n 0
idm_p  0 amp_p     0
idm_n  0 amp_n     0
* output common mode: outputs to the loop amplifier's sense gates
vcmo_p sense_out_p lna_p  0
vcmo_n sense_out_n lna_n  0
icmo_p 0 sense_out_p 0
icmo_n 0 sense_out_n 0
* local first-stage loop: the loop amplifier's tail diode to the controlled tail gate
vloc   tail_ctl    ctl_a  0
iloc   0 tail_ctl  0
* input-gate loop: gates to the servo's sense inputs
vcmi_p sense_p     gate_p 0
vcmi_n sense_n     gate_n 0
icmi_p 0 sense_p   0
icmi_n 0 sense_n   0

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
let gate_cm_v  = (v(gate_p) + v(gate_n)) / 2
let vg_ref_v   = v(vg_ref)
let source_p_v = v(xservo.source_gate)
let sink_n_v   = v(xservo.sink_gate)
let out_cm_v   = (v(lna_p) + v(lna_n)) / 2
let stage1_v   = (v(s1p) + v(s1n)) / 2
echo "gate_cm_v = $&gate_cm_v"
echo "vg_ref_v = $&vg_ref_v"
echo "servo_source_gate_v = $&source_p_v"
echo "servo_sink_gate_v = $&sink_n_v"
echo "lna_out_cm_v = $&out_cm_v"
echo "stage1_cm_v = $&stage1_v"

* The plots are ac1 to ac8 in order; each loop takes Tv from the odd plot.

* differential loop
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
alter @idm_p[acmag] = 0
alter @idm_n[acmag] = 0

* output common-mode loop
alter @vcmo_p[acmag] = 1
alter @vcmo_n[acmag] = 1
ac dec 20 0.01 100meg
let tv = -(v(lna_p) + v(lna_n)) / (v(sense_out_p) + v(sense_out_n))
alter @vcmo_p[acmag] = 0
alter @vcmo_n[acmag] = 0
alter @icmo_p[acmag] = 1
alter @icmo_n[acmag] = 1
ac dec 20 0.01 100meg
let back = -(i(vcmo_p) + i(vcmo_n))
let ti = -back / (back + 2)
let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
wrdata loop_cmout.txt loop
alter @icmo_p[acmag] = 0
alter @icmo_n[acmag] = 0

* local first-stage loop; one source injects, so the forward share is 1 + back
alter @vloc[acmag] = 1
ac dec 20 0.01 100meg
let tv = -v(ctl_a) / v(tail_ctl)
alter @vloc[acmag] = 0
alter @iloc[acmag] = 1
ac dec 20 0.01 100meg
let back = -i(vloc)
let ti = -back / (back + 1)
let loop = (ac5.tv * ti - 1) / (ac5.tv + ti + 2)
wrdata loop_local.txt loop
alter @iloc[acmag] = 0

* input-gate loop, and its gain at 1 kHz
alter @vcmi_p[acmag] = 1
alter @vcmi_n[acmag] = 1
ac dec 20 0.01 100meg
let tv = -(v(gate_p) + v(gate_n)) / (v(sense_p) + v(sense_n))
alter @vcmi_p[acmag] = 0
alter @vcmi_n[acmag] = 0
alter @icmi_p[acmag] = 1
alter @icmi_n[acmag] = 1
ac dec 20 0.01 100meg
let back = -(i(vcmi_p) + i(vcmi_n))
let ti = -back / (back + 2)
let loop = (ac7.tv * ti - 1) / (ac7.tv + ti + 2)
wrdata loop_cmin.txt loop
let loop_mag = mag(loop)
meas ac cm_in_t_1k find loop_mag at=1k
.endc
.end
