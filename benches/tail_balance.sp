* tail_balance.sp  -  first-stage common mode and input margins against tail imbalance
.include benches/leaf_cells.inc
.include cells/lna.spice
.include cells/pga.spice
.include benches/fixture.spice

* A DC source in series with the gate of the LNA's NMOS tail unbalances it
* against the PMOS tail: 8 mV moves the NMOS tail by about 20 %. Only the
* tail and the stack start-up's 6 nA sink sit on the LNA's vbn.
.param offset=0
vdd    vdd    0 {vdd}
vrst   rst_n  0 dc {vdd} pwl(0 0 100u 0 100.002u {vdd})
vsettle settle 0 0
vload  load   0 dc 0 pwl(0 0 200u 0 200.002u {vdd} 300u {vdd} 300.002u 0)
vgain0 gain0  0 0
vgain1 gain1  0 0
.include benches/guess_blocks.inc

vsrc_p src_p 0 dc 50m
vsrc_n src_n 0 dc 0
xel_p src_p in_p electrode
xel_n src_n in_n electrode

xbias vdd 0 vbn vbp vg_ref vcm vb_prl vb_prg settle_i_b bias
xctrl vdd 0 gain0 gain1 load rst_n settle en1 en1_b en2 en2_b en3 en3_b settle_i settle_i_b gain_ctrl
vtail vbn_lna vbn dc {offset}
xlna  vdd 0 in_p in_n lna_p lna_n settle_i settle_i_b vbn_lna vbp vg_ref vb_prl lna
xpga  vdd 0 lna_p lna_n out_p out_n en1 en1_b en2 en2_b en3 en3_b settle_i settle_i_b vbn vbp vg_ref vcm vb_prg pga
cw_lna_p lna_p 0 20f
cw_lna_n lna_n 0 20f
cload_p out_p 0 2p
cload_n out_n 0 2p

* The state is read at the end of the reset transient, not from an operating
* point, because the state check of the other benches would stop the run on
* exactly the triode state that this bench is to report. Only the register
* code, settle and the gate level are checked here.
.include build/probes/balance_save.inc
.control
save v(vdd) v(vg_ref) v(xlna.s1p) v(xlna.s1n) v(xlna.xota.ns) v(xlna.xota.ps) v(en1) v(en2) v(en3) v(settle_i) v(xlna.gate_p) v(xlna.gate_n)
tran 2u 0.6m 0 5u
.endc
.include build/probes/balance_vdss.inc
.control
let last = length(time) - 1

* state that the figures rely on: code 0, settle released, gates at VG_REF
let half = v(vdd)[last] / 2
let code = (v(en1)[last] gt half) + (v(en2)[last] gt half) + (v(en3)[last] gt half)
let settled = v(settle_i)[last] gt half
let gate_offset_mv = 1000 * ((v(xlna.gate_p)[last] + v(xlna.gate_n)[last]) / 2 - v(vg_ref)[last])
echo "code = $&code"
echo "gate_offset_mv = $&gate_offset_mv"
if (code ne 0) or (settled ne 0) or (abs(gate_offset_mv) gt 50)
  echo "state: not the state expected after reset with code 0"
  quit 1
end

let stage1_cm_mv = 1000 * ((v(xlna.s1p)[last] + v(xlna.s1n)[last]) / 2 - v(vg_ref)[last])

* margins past the saturation voltage, xn1 and xp1 on s1n, xn2 and xp2 on s1p
let margin_n1 = v(xlna.s1n)[last] - v(xlna.xota.ns)[last] - vdss_n1[last]
let margin_n2 = v(xlna.s1p)[last] - v(xlna.xota.ns)[last] - vdss_n2[last]
let margin_p1 = v(xlna.xota.ps)[last] - v(xlna.s1n)[last] - vdss_p1[last]
let margin_p2 = v(xlna.xota.ps)[last] - v(xlna.s1p)[last] - vdss_p2[last]
let n_margin_mv = 1000 * margin_n1
if margin_n2 lt margin_n1
  let n_margin_mv = 1000 * margin_n2
end
let p_margin_mv = 1000 * margin_p1
if margin_p2 lt margin_p1
  let p_margin_mv = 1000 * margin_p2
end
let margin_mv = n_margin_mv
if p_margin_mv lt n_margin_mv
  let margin_mv = p_margin_mv
end
echo "stage1_cm_mv = $&stage1_cm_mv"
echo "n_margin_mv = $&n_margin_mv"
echo "p_margin_mv = $&p_margin_mv"
echo "margin_mv = $&margin_mv"
.endc
.end
