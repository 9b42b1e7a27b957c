* ==============================================================================
* reach_recovery.inc  -  state of each copy after reset, before the figures
* ==============================================================================
* Written by scripts/op_guess.py; edit that script, not this file.
.save v(vdd)
.save v(xfe_a.en1) v(xfe_a.en2) v(xfe_a.en3) v(xfe_a.settle_i) v(xfe_a.xlna.gate_p) v(xfe_a.xlna.gate_n) v(xfe_a.vg_ref) v(xfe_a.lna_p) v(xfe_a.lna_n) v(xfe_a.xlna.s1p) v(xfe_a.xlna.s1n) v(xfe_a.xlna.xota.ns) v(xfe_a.xlna.xota.ps)
.save v(xfe_b.en1) v(xfe_b.en2) v(xfe_b.en3) v(xfe_b.settle_i) v(xfe_b.xlna.gate_p) v(xfe_b.xlna.gate_n) v(xfe_b.vg_ref) v(xfe_b.lna_p) v(xfe_b.lna_n) v(xfe_b.xlna.s1p) v(xfe_b.xlna.s1n) v(xfe_b.xlna.xota.ns) v(xfe_b.xlna.xota.ps)
.save v(xfe_c.en1) v(xfe_c.en2) v(xfe_c.en3) v(xfe_c.settle_i) v(xfe_c.xlna.gate_p) v(xfe_c.xlna.gate_n) v(xfe_c.vg_ref) v(xfe_c.lna_p) v(xfe_c.lna_n) v(xfe_c.xlna.s1p) v(xfe_c.xlna.s1n) v(xfe_c.xlna.xota.ns) v(xfe_c.xlna.xota.ps) v(xfe_c.settle_p)
.control
* state of each copy at the first point from reach_time, which the figures rely on
* The levels are read as plain vectors and printed as text, not as figures, because
* the summary line of a run in signoff's log holds only its first 30 figures, and the
* record without mismatch reads the bench's own figures from there. A copy counts only
* when all its tests pass. A level that cannot be read leaves its vector undefined,
* and every test on it is then false.
let op_good = 0
let op_late = time ge $reach_time
let op_at = floor(length(time) - mean(op_late) * length(time) + 0.5)
let op_vdd = v(vdd)[op_at]
let op_half = op_vdd / 2

* xfe_a
let op_a_en1_v = v(xfe_a.en1)[op_at]
let op_a_en2_v = v(xfe_a.en2)[op_at]
let op_a_en3_v = v(xfe_a.en3)[op_at]
let op_a_settle_v = v(xfe_a.settle_i)[op_at]
let op_a_gate_p_v = v(xfe_a.xlna.gate_p)[op_at]
let op_a_gate_n_v = v(xfe_a.xlna.gate_n)[op_at]
let op_a_vg_ref_v = v(xfe_a.vg_ref)[op_at]
let op_a_out_p_v = v(xfe_a.lna_p)[op_at]
let op_a_out_n_v = v(xfe_a.lna_n)[op_at]
let op_a_s1p_v = v(xfe_a.xlna.s1p)[op_at]
let op_a_s1n_v = v(xfe_a.xlna.s1n)[op_at]
let op_a_ns_v = v(xfe_a.xlna.xota.ns)[op_at]
let op_a_ps_v = v(xfe_a.xlna.xota.ps)[op_at]
let op_a_code = (op_a_en1_v gt op_half) + (op_a_en2_v gt op_half) + (op_a_en3_v gt op_half)
let op_a_settle = (op_a_settle_v gt op_half)
let op_a_gate_offset_mv = 1000 * ((op_a_gate_p_v + op_a_gate_n_v) / 2 - op_a_vg_ref_v)
let op_a_out_offset_mv = 1000 * ((op_a_out_p_v + op_a_out_n_v) / 2 - op_a_vg_ref_v)
let op_a_margin_0 = 1000 * (op_a_s1p_v - op_a_ns_v)
let op_a_margin_1 = 1000 * (op_a_s1n_v - op_a_ns_v)
let op_a_margin_2 = 1000 * (op_a_ps_v - op_a_s1p_v)
let op_a_margin_3 = 1000 * (op_a_ps_v - op_a_s1n_v)
let op_a_margin_4 = 1000 * (op_a_ns_v)
let op_a_margin_5 = 1000 * (op_vdd - op_a_ps_v)
let op_a_margin_mv = op_a_margin_0
if op_a_margin_1 lt op_a_margin_mv
  let op_a_margin_mv = op_a_margin_1
end
if op_a_margin_2 lt op_a_margin_mv
  let op_a_margin_mv = op_a_margin_2
end
if op_a_margin_3 lt op_a_margin_mv
  let op_a_margin_mv = op_a_margin_3
end
if op_a_margin_4 lt op_a_margin_mv
  let op_a_margin_mv = op_a_margin_4
end
if op_a_margin_5 lt op_a_margin_mv
  let op_a_margin_mv = op_a_margin_5
end
echo "xfe_a state: code $&op_a_code, settle $&op_a_settle, gate offset $&op_a_gate_offset_mv mV, output offset $&op_a_out_offset_mv mV, margin $&op_a_margin_mv mV"
if (op_at lt length(time)) and (op_a_code eq $expect_code) and (op_a_settle eq 0) and (abs(op_a_gate_offset_mv) le 50) and (abs(op_a_out_offset_mv) le 50) and (op_a_margin_0 ge 100) and (op_a_margin_1 ge 100) and (op_a_margin_2 ge 100) and (op_a_margin_3 ge 100) and (op_a_margin_4 ge 100) and (op_a_margin_5 ge 100)
  let op_good = op_good + 1
end

* xfe_b
let op_b_en1_v = v(xfe_b.en1)[op_at]
let op_b_en2_v = v(xfe_b.en2)[op_at]
let op_b_en3_v = v(xfe_b.en3)[op_at]
let op_b_settle_v = v(xfe_b.settle_i)[op_at]
let op_b_gate_p_v = v(xfe_b.xlna.gate_p)[op_at]
let op_b_gate_n_v = v(xfe_b.xlna.gate_n)[op_at]
let op_b_vg_ref_v = v(xfe_b.vg_ref)[op_at]
let op_b_out_p_v = v(xfe_b.lna_p)[op_at]
let op_b_out_n_v = v(xfe_b.lna_n)[op_at]
let op_b_s1p_v = v(xfe_b.xlna.s1p)[op_at]
let op_b_s1n_v = v(xfe_b.xlna.s1n)[op_at]
let op_b_ns_v = v(xfe_b.xlna.xota.ns)[op_at]
let op_b_ps_v = v(xfe_b.xlna.xota.ps)[op_at]
let op_b_code = (op_b_en1_v gt op_half) + (op_b_en2_v gt op_half) + (op_b_en3_v gt op_half)
let op_b_settle = (op_b_settle_v gt op_half)
let op_b_gate_offset_mv = 1000 * ((op_b_gate_p_v + op_b_gate_n_v) / 2 - op_b_vg_ref_v)
let op_b_out_offset_mv = 1000 * ((op_b_out_p_v + op_b_out_n_v) / 2 - op_b_vg_ref_v)
let op_b_margin_0 = 1000 * (op_b_s1p_v - op_b_ns_v)
let op_b_margin_1 = 1000 * (op_b_s1n_v - op_b_ns_v)
let op_b_margin_2 = 1000 * (op_b_ps_v - op_b_s1p_v)
let op_b_margin_3 = 1000 * (op_b_ps_v - op_b_s1n_v)
let op_b_margin_4 = 1000 * (op_b_ns_v)
let op_b_margin_5 = 1000 * (op_vdd - op_b_ps_v)
let op_b_margin_mv = op_b_margin_0
if op_b_margin_1 lt op_b_margin_mv
  let op_b_margin_mv = op_b_margin_1
end
if op_b_margin_2 lt op_b_margin_mv
  let op_b_margin_mv = op_b_margin_2
end
if op_b_margin_3 lt op_b_margin_mv
  let op_b_margin_mv = op_b_margin_3
end
if op_b_margin_4 lt op_b_margin_mv
  let op_b_margin_mv = op_b_margin_4
end
if op_b_margin_5 lt op_b_margin_mv
  let op_b_margin_mv = op_b_margin_5
end
echo "xfe_b state: code $&op_b_code, settle $&op_b_settle, gate offset $&op_b_gate_offset_mv mV, output offset $&op_b_out_offset_mv mV, margin $&op_b_margin_mv mV"
if (op_at lt length(time)) and (op_b_code eq $expect_code) and (op_b_settle eq 0) and (abs(op_b_gate_offset_mv) le 50) and (abs(op_b_out_offset_mv) le 50) and (op_b_margin_0 ge 100) and (op_b_margin_1 ge 100) and (op_b_margin_2 ge 100) and (op_b_margin_3 ge 100) and (op_b_margin_4 ge 100) and (op_b_margin_5 ge 100)
  let op_good = op_good + 1
end

* xfe_c
let op_c_en1_v = v(xfe_c.en1)[op_at]
let op_c_en2_v = v(xfe_c.en2)[op_at]
let op_c_en3_v = v(xfe_c.en3)[op_at]
let op_c_settle_v = v(xfe_c.settle_i)[op_at]
let op_c_gate_p_v = v(xfe_c.xlna.gate_p)[op_at]
let op_c_gate_n_v = v(xfe_c.xlna.gate_n)[op_at]
let op_c_vg_ref_v = v(xfe_c.vg_ref)[op_at]
let op_c_out_p_v = v(xfe_c.lna_p)[op_at]
let op_c_out_n_v = v(xfe_c.lna_n)[op_at]
let op_c_s1p_v = v(xfe_c.xlna.s1p)[op_at]
let op_c_s1n_v = v(xfe_c.xlna.s1n)[op_at]
let op_c_ns_v = v(xfe_c.xlna.xota.ns)[op_at]
let op_c_ps_v = v(xfe_c.xlna.xota.ps)[op_at]
let op_c_settle_pga_v = v(xfe_c.settle_p)[op_at]
let op_c_code = (op_c_en1_v gt op_half) + (op_c_en2_v gt op_half) + (op_c_en3_v gt op_half)
let op_c_settle = (op_c_settle_v gt op_half) + (op_c_settle_pga_v gt op_half)
let op_c_gate_offset_mv = 1000 * ((op_c_gate_p_v + op_c_gate_n_v) / 2 - op_c_vg_ref_v)
let op_c_out_offset_mv = 1000 * ((op_c_out_p_v + op_c_out_n_v) / 2 - op_c_vg_ref_v)
let op_c_margin_0 = 1000 * (op_c_s1p_v - op_c_ns_v)
let op_c_margin_1 = 1000 * (op_c_s1n_v - op_c_ns_v)
let op_c_margin_2 = 1000 * (op_c_ps_v - op_c_s1p_v)
let op_c_margin_3 = 1000 * (op_c_ps_v - op_c_s1n_v)
let op_c_margin_4 = 1000 * (op_c_ns_v)
let op_c_margin_5 = 1000 * (op_vdd - op_c_ps_v)
let op_c_margin_mv = op_c_margin_0
if op_c_margin_1 lt op_c_margin_mv
  let op_c_margin_mv = op_c_margin_1
end
if op_c_margin_2 lt op_c_margin_mv
  let op_c_margin_mv = op_c_margin_2
end
if op_c_margin_3 lt op_c_margin_mv
  let op_c_margin_mv = op_c_margin_3
end
if op_c_margin_4 lt op_c_margin_mv
  let op_c_margin_mv = op_c_margin_4
end
if op_c_margin_5 lt op_c_margin_mv
  let op_c_margin_mv = op_c_margin_5
end
echo "xfe_c state: code $&op_c_code, settle $&op_c_settle, gate offset $&op_c_gate_offset_mv mV, output offset $&op_c_out_offset_mv mV, margin $&op_c_margin_mv mV"
if (op_at lt length(time)) and (op_c_code eq $expect_code) and (op_c_settle eq 0) and (abs(op_c_gate_offset_mv) le 50) and (abs(op_c_out_offset_mv) le 50) and (op_c_margin_0 ge 100) and (op_c_margin_1 ge 100) and (op_c_margin_2 ge 100) and (op_c_margin_3 ge 100) and (op_c_margin_4 ge 100) and (op_c_margin_5 ge 100)
  let op_good = op_good + 1
end

if op_good lt 3
  echo "op_state: a copy is not in the state expected after reset with code $expect_code"
  quit 1
end
.endc
