* ==============================================================================
* reach_pga_loops.inc  -  operating point reached from reset, and its state
* ==============================================================================
* Written by scripts/op_guess.py; edit that script, not this file.
.control
* register state from the last point of the reset transient, the rest as guessed
let op_value = v(en1)[length(v(en1)) - 1]
alterparam op_0000 = $&op_value
let op_value = v(en1_b)[length(v(en1_b)) - 1]
alterparam op_0001 = $&op_value
let op_value = v(en2)[length(v(en2)) - 1]
alterparam op_0002 = $&op_value
let op_value = v(en2_b)[length(v(en2_b)) - 1]
alterparam op_0003 = $&op_value
let op_value = v(en3)[length(v(en3)) - 1]
alterparam op_0004 = $&op_value
let op_value = v(en3_b)[length(v(en3_b)) - 1]
alterparam op_0005 = $&op_value
let op_value = v(settle_i)[length(v(settle_i)) - 1]
alterparam op_0008 = $&op_value
let op_value = v(settle_i_b)[length(v(settle_i_b)) - 1]
alterparam op_0009 = $&op_value
let op_value = v(xctrl.q0)[length(v(xctrl.q0)) - 1]
alterparam op_0066 = $&op_value
let op_value = v(xctrl.q1)[length(v(xctrl.q1)) - 1]
alterparam op_0067 = $&op_value
let op_value = v(xctrl.xen1.net2)[length(v(xctrl.xen1.net2)) - 1]
alterparam op_0068 = $&op_value
let op_value = v(xctrl.xen1.net3)[length(v(xctrl.xen1.net3)) - 1]
alterparam op_0069 = $&op_value
let op_value = v(xctrl.xen1_b.net1)[length(v(xctrl.xen1_b.net1)) - 1]
alterparam op_0070 = $&op_value
let op_value = v(xctrl.xen2.net1)[length(v(xctrl.xen2.net1)) - 1]
alterparam op_0071 = $&op_value
let op_value = v(xctrl.xen3.net2)[length(v(xctrl.xen3.net2)) - 1]
alterparam op_0072 = $&op_value
let op_value = v(xctrl.xen3.net4)[length(v(xctrl.xen3.net4)) - 1]
alterparam op_0073 = $&op_value
let op_value = v(xctrl.xen3_b.net1)[length(v(xctrl.xen3_b.net1)) - 1]
alterparam op_0074 = $&op_value
let op_value = v(xctrl.xq0.clkneg)[length(v(xctrl.xq0.clkneg)) - 1]
alterparam op_0075 = $&op_value
let op_value = v(xctrl.xq0.clkpos)[length(v(xctrl.xq0.clkpos)) - 1]
alterparam op_0076 = $&op_value
let op_value = v(xctrl.xq0.db)[length(v(xctrl.xq0.db)) - 1]
alterparam op_0077 = $&op_value
let op_value = v(xctrl.xq0.net1)[length(v(xctrl.xq0.net1)) - 1]
alterparam op_0078 = $&op_value
let op_value = v(xctrl.xq0.net10)[length(v(xctrl.xq0.net10)) - 1]
alterparam op_0079 = $&op_value
let op_value = v(xctrl.xq0.net11)[length(v(xctrl.xq0.net11)) - 1]
alterparam op_0080 = $&op_value
let op_value = v(xctrl.xq0.net12)[length(v(xctrl.xq0.net12)) - 1]
alterparam op_0081 = $&op_value
let op_value = v(xctrl.xq0.net2)[length(v(xctrl.xq0.net2)) - 1]
alterparam op_0082 = $&op_value
let op_value = v(xctrl.xq0.net3)[length(v(xctrl.xq0.net3)) - 1]
alterparam op_0083 = $&op_value
let op_value = v(xctrl.xq0.net4)[length(v(xctrl.xq0.net4)) - 1]
alterparam op_0084 = $&op_value
let op_value = v(xctrl.xq0.net5)[length(v(xctrl.xq0.net5)) - 1]
alterparam op_0085 = $&op_value
let op_value = v(xctrl.xq0.net6)[length(v(xctrl.xq0.net6)) - 1]
alterparam op_0086 = $&op_value
let op_value = v(xctrl.xq0.net7)[length(v(xctrl.xq0.net7)) - 1]
alterparam op_0087 = $&op_value
let op_value = v(xctrl.xq0.net8)[length(v(xctrl.xq0.net8)) - 1]
alterparam op_0088 = $&op_value
let op_value = v(xctrl.xq0.net9)[length(v(xctrl.xq0.net9)) - 1]
alterparam op_0089 = $&op_value
let op_value = v(xctrl.xq1.clkneg)[length(v(xctrl.xq1.clkneg)) - 1]
alterparam op_0090 = $&op_value
let op_value = v(xctrl.xq1.clkpos)[length(v(xctrl.xq1.clkpos)) - 1]
alterparam op_0091 = $&op_value
let op_value = v(xctrl.xq1.db)[length(v(xctrl.xq1.db)) - 1]
alterparam op_0092 = $&op_value
let op_value = v(xctrl.xq1.net1)[length(v(xctrl.xq1.net1)) - 1]
alterparam op_0093 = $&op_value
let op_value = v(xctrl.xq1.net10)[length(v(xctrl.xq1.net10)) - 1]
alterparam op_0094 = $&op_value
let op_value = v(xctrl.xq1.net11)[length(v(xctrl.xq1.net11)) - 1]
alterparam op_0095 = $&op_value
let op_value = v(xctrl.xq1.net12)[length(v(xctrl.xq1.net12)) - 1]
alterparam op_0096 = $&op_value
let op_value = v(xctrl.xq1.net2)[length(v(xctrl.xq1.net2)) - 1]
alterparam op_0097 = $&op_value
let op_value = v(xctrl.xq1.net3)[length(v(xctrl.xq1.net3)) - 1]
alterparam op_0098 = $&op_value
let op_value = v(xctrl.xq1.net4)[length(v(xctrl.xq1.net4)) - 1]
alterparam op_0099 = $&op_value
let op_value = v(xctrl.xq1.net5)[length(v(xctrl.xq1.net5)) - 1]
alterparam op_0100 = $&op_value
let op_value = v(xctrl.xq1.net6)[length(v(xctrl.xq1.net6)) - 1]
alterparam op_0101 = $&op_value
let op_value = v(xctrl.xq1.net7)[length(v(xctrl.xq1.net7)) - 1]
alterparam op_0102 = $&op_value
let op_value = v(xctrl.xq1.net8)[length(v(xctrl.xq1.net8)) - 1]
alterparam op_0103 = $&op_value
let op_value = v(xctrl.xq1.net9)[length(v(xctrl.xq1.net9)) - 1]
alterparam op_0104 = $&op_value
let op_value = v(xctrl.xsettle.net1)[length(v(xctrl.xsettle.net1)) - 1]
alterparam op_0105 = $&op_value
let op_value = v(xctrl.xsettle.net2)[length(v(xctrl.xsettle.net2)) - 1]
alterparam op_0106 = $&op_value
let op_value = v(xctrl.xsettle_b.b)[length(v(xctrl.xsettle_b.b)) - 1]
alterparam op_0107 = $&op_value
let op_value = v(xctrl.xsettle_b.net1)[length(v(xctrl.xsettle_b.net1)) - 1]
alterparam op_0108 = $&op_value
reset
set op_ok = 0
op

* state that the figures rely on
* A failed operating point leaves these vectors undefined, every test below then fails,
* and op_ok stays 0.
let op_half = v(vdd) / 2
let op_code = (v(en1) gt op_half) + (v(en2) gt op_half) + (v(en3) gt op_half)
let op_settle = v(settle_i) gt op_half
let op_gate_offset_mv = 1000 * ((v(xlna.gate_p) + v(xlna.gate_n)) / 2 - v(vg_ref))
let op_out_offset_mv = 1000 * ((v(lna_p) + v(lna_n)) / 2 - v(vg_ref))
let op_margin_mv = 1000 * (v(xlna.s1p) - v(xlna.xota.ns))
let op_value = 1000 * (v(xlna.s1n) - v(xlna.xota.ns))
if op_value lt op_margin_mv
  let op_margin_mv = op_value
end
let op_value = 1000 * (v(xlna.xota.ps) - v(xlna.s1p))
if op_value lt op_margin_mv
  let op_margin_mv = op_value
end
let op_value = 1000 * (v(xlna.xota.ps) - v(xlna.s1n))
if op_value lt op_margin_mv
  let op_margin_mv = op_value
end
let op_value = 1000 * (v(xlna.xota.ns))
if op_value lt op_margin_mv
  let op_margin_mv = op_value
end
let op_value = 1000 * (v(vdd) - v(xlna.xota.ps))
if op_value lt op_margin_mv
  let op_margin_mv = op_value
end
echo "op_code = $&op_code"
echo "op_settle = $&op_settle"
echo "op_gate_offset_mv = $&op_gate_offset_mv"
echo "op_out_offset_mv = $&op_out_offset_mv"
echo "op_margin_mv = $&op_margin_mv"
let op_points = length(v(vdd))
if (op_points eq 1) and (op_code eq $expect_code) and (op_settle eq 0) and (abs(op_gate_offset_mv) le 50) and (abs(op_out_offset_mv) le 50) and (op_margin_mv ge 100)
  set op_ok = 1
end
if $op_ok eq 0
  echo "op_state: not the operating point expected after reset with code $expect_code"
  quit 1
end
.endc
