* ==============================================================================
* reach_blocks.inc  -  operating point reached from reset, and its state
* ==============================================================================
* Written by scripts/op_guess.py; edit that script, not this file.
.control
* last point of the reset transient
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
let op_value = v(lna_n)[length(v(lna_n)) - 1]
alterparam op_0006 = $&op_value
let op_value = v(lna_p)[length(v(lna_p)) - 1]
alterparam op_0007 = $&op_value
let op_value = v(settle_i)[length(v(settle_i)) - 1]
alterparam op_0008 = $&op_value
let op_value = v(settle_i_b)[length(v(settle_i_b)) - 1]
alterparam op_0009 = $&op_value
let op_value = v(vb_prg)[length(v(vb_prg)) - 1]
alterparam op_0010 = $&op_value
let op_value = v(vb_prl)[length(v(vb_prl)) - 1]
alterparam op_0011 = $&op_value
let op_value = v(vbn)[length(v(vbn)) - 1]
alterparam op_0012 = $&op_value
let op_value = v(vbp)[length(v(vbp)) - 1]
alterparam op_0013 = $&op_value
let op_value = v(vcm)[length(v(vcm)) - 1]
alterparam op_0014 = $&op_value
let op_value = v(vg_ref)[length(v(vg_ref)) - 1]
alterparam op_0015 = $&op_value
let op_value = v(xbias.agd)[length(v(xbias.agd)) - 1]
alterparam op_0016 = $&op_value
let op_value = v(xbias.agt)[length(v(xbias.agt)) - 1]
alterparam op_0017 = $&op_value
let op_value = v(xbias.ald)[length(v(xbias.ald)) - 1]
alterparam op_0018 = $&op_value
let op_value = v(xbias.alt)[length(v(xbias.alt)) - 1]
alterparam op_0019 = $&op_value
let op_value = v(xbias.avg)[length(v(xbias.avg)) - 1]
alterparam op_0020 = $&op_value
let op_value = v(xbias.avgc)[length(v(xbias.avgc)) - 1]
alterparam op_0021 = $&op_value
let op_value = v(xbias.cdiode)[length(v(xbias.cdiode)) - 1]
alterparam op_0022 = $&op_value
let op_value = v(xbias.ctail)[length(v(xbias.ctail)) - 1]
alterparam op_0023 = $&op_value
let op_value = v(xbias.dega1)[length(v(xbias.dega1)) - 1]
alterparam op_0024 = $&op_value
let op_value = v(xbias.dega2)[length(v(xbias.dega2)) - 1]
alterparam op_0025 = $&op_value
let op_value = v(xbias.degb1)[length(v(xbias.degb1)) - 1]
alterparam op_0026 = $&op_value
let op_value = v(xbias.degb2)[length(v(xbias.degb2)) - 1]
alterparam op_0027 = $&op_value
let op_value = v(xbias.fboost)[length(v(xbias.fboost)) - 1]
alterparam op_0028 = $&op_value
let op_value = v(xbias.fdiode)[length(v(xbias.fdiode)) - 1]
alterparam op_0029 = $&op_value
let op_value = v(xbias.fgs)[length(v(xbias.fgs)) - 1]
alterparam op_0030 = $&op_value
let op_value = v(xbias.fls)[length(v(xbias.fls)) - 1]
alterparam op_0031 = $&op_value
let op_value = v(xbias.ftail)[length(v(xbias.ftail)) - 1]
alterparam op_0032 = $&op_value
let op_value = v(xbias.gdiode)[length(v(xbias.gdiode)) - 1]
alterparam op_0033 = $&op_value
let op_value = v(xbias.gsrc)[length(v(xbias.gsrc)) - 1]
alterparam op_0034 = $&op_value
let op_value = v(xbias.gtail)[length(v(xbias.gtail)) - 1]
alterparam op_0035 = $&op_value
let op_value = v(xbias.ldiode)[length(v(xbias.ldiode)) - 1]
alterparam op_0036 = $&op_value
let op_value = v(xbias.lsrc)[length(v(xbias.lsrc)) - 1]
alterparam op_0037 = $&op_value
let op_value = v(xbias.ltail)[length(v(xbias.ltail)) - 1]
alterparam op_0038 = $&op_value
let op_value = v(xbias.midb)[length(v(xbias.midb)) - 1]
alterparam op_0039 = $&op_value
let op_value = v(xbias.ncore)[length(v(xbias.ncore)) - 1]
alterparam op_0040 = $&op_value
let op_value = v(xbias.pcore)[length(v(xbias.pcore)) - 1]
alterparam op_0041 = $&op_value
let op_value = v(xbias.prg)[length(v(xbias.prg)) - 1]
alterparam op_0042 = $&op_value
let op_value = v(xbias.prl)[length(v(xbias.prl)) - 1]
alterparam op_0043 = $&op_value
let op_value = v(xbias.r1)[length(v(xbias.r1)) - 1]
alterparam op_0044 = $&op_value
let op_value = v(xbias.r2)[length(v(xbias.r2)) - 1]
alterparam op_0045 = $&op_value
let op_value = v(xbias.r3)[length(v(xbias.r3)) - 1]
alterparam op_0046 = $&op_value
let op_value = v(xbias.r4)[length(v(xbias.r4)) - 1]
alterparam op_0047 = $&op_value
let op_value = v(xbias.r5)[length(v(xbias.r5)) - 1]
alterparam op_0048 = $&op_value
let op_value = v(xbias.r6)[length(v(xbias.r6)) - 1]
alterparam op_0049 = $&op_value
let op_value = v(xbias.r7)[length(v(xbias.r7)) - 1]
alterparam op_0050 = $&op_value
let op_value = v(xbias.rtop)[length(v(xbias.rtop)) - 1]
alterparam op_0051 = $&op_value
let op_value = v(xbias.srcaa)[length(v(xbias.srcaa)) - 1]
alterparam op_0052 = $&op_value
let op_value = v(xbias.srcax)[length(v(xbias.srcax)) - 1]
alterparam op_0053 = $&op_value
let op_value = v(xbias.srcbb)[length(v(xbias.srcbb)) - 1]
alterparam op_0054 = $&op_value
let op_value = v(xbias.srcbx)[length(v(xbias.srcbx)) - 1]
alterparam op_0055 = $&op_value
let op_value = v(xbias.stacka)[length(v(xbias.stacka)) - 1]
alterparam op_0056 = $&op_value
let op_value = v(xbias.stackb)[length(v(xbias.stackb)) - 1]
alterparam op_0057 = $&op_value
let op_value = v(xbias.stackbc)[length(v(xbias.stackbc)) - 1]
alterparam op_0058 = $&op_value
let op_value = v(xbias.start)[length(v(xbias.start)) - 1]
alterparam op_0059 = $&op_value
let op_value = v(xbias.sumin)[length(v(xbias.sumin)) - 1]
alterparam op_0060 = $&op_value
let op_value = v(xbias.trickle)[length(v(xbias.trickle)) - 1]
alterparam op_0061 = $&op_value
let op_value = v(xbias.up1)[length(v(xbias.up1)) - 1]
alterparam op_0062 = $&op_value
let op_value = v(xbias.up2)[length(v(xbias.up2)) - 1]
alterparam op_0063 = $&op_value
let op_value = v(xbias.vbpc)[length(v(xbias.vbpc)) - 1]
alterparam op_0064 = $&op_value
let op_value = v(xbias.vgcopy)[length(v(xbias.vgcopy)) - 1]
alterparam op_0065 = $&op_value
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
let op_value = v(xlna.cmo)[length(v(xlna.cmo)) - 1]
alterparam op_0109 = $&op_value
let op_value = v(xlna.gate_n)[length(v(xlna.gate_n)) - 1]
alterparam op_0110 = $&op_value
let op_value = v(xlna.gate_p)[length(v(xlna.gate_p)) - 1]
alterparam op_0111 = $&op_value
let op_value = v(xlna.s1n)[length(v(xlna.s1n)) - 1]
alterparam op_0112 = $&op_value
let op_value = v(xlna.s1p)[length(v(xlna.s1p)) - 1]
alterparam op_0113 = $&op_value
let op_value = v(xlna.tail_ctl)[length(v(xlna.tail_ctl)) - 1]
alterparam op_0114 = $&op_value
let op_value = v(xlna.xcm1.dsen)[length(v(xlna.xcm1.dsen)) - 1]
alterparam op_0115 = $&op_value
let op_value = v(xlna.xcm1.rda1)[length(v(xlna.xcm1.rda1)) - 1]
alterparam op_0116 = $&op_value
let op_value = v(xlna.xcm1.rda10)[length(v(xlna.xcm1.rda10)) - 1]
alterparam op_0117 = $&op_value
let op_value = v(xlna.xcm1.rda11)[length(v(xlna.xcm1.rda11)) - 1]
alterparam op_0118 = $&op_value
let op_value = v(xlna.xcm1.rda2)[length(v(xlna.xcm1.rda2)) - 1]
alterparam op_0119 = $&op_value
let op_value = v(xlna.xcm1.rda3)[length(v(xlna.xcm1.rda3)) - 1]
alterparam op_0120 = $&op_value
let op_value = v(xlna.xcm1.rda4)[length(v(xlna.xcm1.rda4)) - 1]
alterparam op_0121 = $&op_value
let op_value = v(xlna.xcm1.rda5)[length(v(xlna.xcm1.rda5)) - 1]
alterparam op_0122 = $&op_value
let op_value = v(xlna.xcm1.rda6)[length(v(xlna.xcm1.rda6)) - 1]
alterparam op_0123 = $&op_value
let op_value = v(xlna.xcm1.rda7)[length(v(xlna.xcm1.rda7)) - 1]
alterparam op_0124 = $&op_value
let op_value = v(xlna.xcm1.rda8)[length(v(xlna.xcm1.rda8)) - 1]
alterparam op_0125 = $&op_value
let op_value = v(xlna.xcm1.rda9)[length(v(xlna.xcm1.rda9)) - 1]
alterparam op_0126 = $&op_value
let op_value = v(xlna.xcm1.rdb1)[length(v(xlna.xcm1.rdb1)) - 1]
alterparam op_0127 = $&op_value
let op_value = v(xlna.xcm1.rdb10)[length(v(xlna.xcm1.rdb10)) - 1]
alterparam op_0128 = $&op_value
let op_value = v(xlna.xcm1.rdb11)[length(v(xlna.xcm1.rdb11)) - 1]
alterparam op_0129 = $&op_value
let op_value = v(xlna.xcm1.rdb2)[length(v(xlna.xcm1.rdb2)) - 1]
alterparam op_0130 = $&op_value
let op_value = v(xlna.xcm1.rdb3)[length(v(xlna.xcm1.rdb3)) - 1]
alterparam op_0131 = $&op_value
let op_value = v(xlna.xcm1.rdb4)[length(v(xlna.xcm1.rdb4)) - 1]
alterparam op_0132 = $&op_value
let op_value = v(xlna.xcm1.rdb5)[length(v(xlna.xcm1.rdb5)) - 1]
alterparam op_0133 = $&op_value
let op_value = v(xlna.xcm1.rdb6)[length(v(xlna.xcm1.rdb6)) - 1]
alterparam op_0134 = $&op_value
let op_value = v(xlna.xcm1.rdb7)[length(v(xlna.xcm1.rdb7)) - 1]
alterparam op_0135 = $&op_value
let op_value = v(xlna.xcm1.rdb8)[length(v(xlna.xcm1.rdb8)) - 1]
alterparam op_0136 = $&op_value
let op_value = v(xlna.xcm1.rdb9)[length(v(xlna.xcm1.rdb9)) - 1]
alterparam op_0137 = $&op_value
let op_value = v(xlna.xcm1.sa1)[length(v(xlna.xcm1.sa1)) - 1]
alterparam op_0138 = $&op_value
let op_value = v(xlna.xcm1.sa2)[length(v(xlna.xcm1.sa2)) - 1]
alterparam op_0139 = $&op_value
let op_value = v(xlna.xcm1.sb1)[length(v(xlna.xcm1.sb1)) - 1]
alterparam op_0140 = $&op_value
let op_value = v(xlna.xcm1.sb2)[length(v(xlna.xcm1.sb2)) - 1]
alterparam op_0141 = $&op_value
let op_value = v(xlna.xcm1.ta1)[length(v(xlna.xcm1.ta1)) - 1]
alterparam op_0142 = $&op_value
let op_value = v(xlna.xcm1.ta2)[length(v(xlna.xcm1.ta2)) - 1]
alterparam op_0143 = $&op_value
let op_value = v(xlna.xcm1.tb1)[length(v(xlna.xcm1.tb1)) - 1]
alterparam op_0144 = $&op_value
let op_value = v(xlna.xcm1.tb2)[length(v(xlna.xcm1.tb2)) - 1]
alterparam op_0145 = $&op_value
let op_value = v(xlna.xcmfb.sense)[length(v(xlna.xcmfb.sense)) - 1]
alterparam op_0146 = $&op_value
let op_value = v(xlna.xcmfb.ta)[length(v(xlna.xcmfb.ta)) - 1]
alterparam op_0147 = $&op_value
let op_value = v(xlna.xcmfb.tb)[length(v(xlna.xcmfb.tb)) - 1]
alterparam op_0148 = $&op_value
let op_value = v(xlna.xnet.xrn_gate_a)[length(v(xlna.xnet.xrn_gate_a)) - 1]
alterparam op_0149 = $&op_value
let op_value = v(xlna.xnet.xrn_gate_b)[length(v(xlna.xnet.xrn_gate_b)) - 1]
alterparam op_0150 = $&op_value
let op_value = v(xlna.xnet.xrn_gate_mid)[length(v(xlna.xnet.xrn_gate_mid)) - 1]
alterparam op_0151 = $&op_value
let op_value = v(xlna.xnet.xrn_inner_a)[length(v(xlna.xnet.xrn_inner_a)) - 1]
alterparam op_0152 = $&op_value
let op_value = v(xlna.xnet.xrn_inner_b)[length(v(xlna.xnet.xrn_inner_b)) - 1]
alterparam op_0153 = $&op_value
let op_value = v(xlna.xnet.xrn_mid)[length(v(xlna.xnet.xrn_mid)) - 1]
alterparam op_0154 = $&op_value
let op_value = v(xlna.xnet.xrp_gate_a)[length(v(xlna.xnet.xrp_gate_a)) - 1]
alterparam op_0155 = $&op_value
let op_value = v(xlna.xnet.xrp_gate_b)[length(v(xlna.xnet.xrp_gate_b)) - 1]
alterparam op_0156 = $&op_value
let op_value = v(xlna.xnet.xrp_gate_mid)[length(v(xlna.xnet.xrp_gate_mid)) - 1]
alterparam op_0157 = $&op_value
let op_value = v(xlna.xnet.xrp_inner_a)[length(v(xlna.xnet.xrp_inner_a)) - 1]
alterparam op_0158 = $&op_value
let op_value = v(xlna.xnet.xrp_inner_b)[length(v(xlna.xnet.xrp_inner_b)) - 1]
alterparam op_0159 = $&op_value
let op_value = v(xlna.xnet.xrp_mid)[length(v(xlna.xnet.xrp_mid)) - 1]
alterparam op_0160 = $&op_value
let op_value = v(xlna.xota.alarm)[length(v(xlna.xota.alarm)) - 1]
alterparam op_0161 = $&op_value
let op_value = v(xlna.xota.ns)[length(v(xlna.xota.ns)) - 1]
alterparam op_0162 = $&op_value
let op_value = v(xlna.xota.ps)[length(v(xlna.xota.ps)) - 1]
alterparam op_0163 = $&op_value
let op_value = v(xlna.xota.rescue)[length(v(xlna.xota.rescue)) - 1]
alterparam op_0164 = $&op_value
let op_value = v(xlna.xota.t2)[length(v(xlna.xota.t2)) - 1]
alterparam op_0165 = $&op_value
let op_value = v(xlna.xota.zn)[length(v(xlna.xota.zn)) - 1]
alterparam op_0166 = $&op_value
let op_value = v(xlna.xota.zp)[length(v(xlna.xota.zp)) - 1]
alterparam op_0167 = $&op_value
let op_value = v(xlna.xservo.follow)[length(v(xlna.xservo.follow)) - 1]
alterparam op_0168 = $&op_value
let op_value = v(xlna.xservo.hold)[length(v(xlna.xservo.hold)) - 1]
alterparam op_0169 = $&op_value
let op_value = v(xlna.xservo.lift)[length(v(xlna.xservo.lift)) - 1]
alterparam op_0170 = $&op_value
let op_value = v(xlna.xservo.rest)[length(v(xlna.xservo.rest)) - 1]
alterparam op_0171 = $&op_value
let op_value = v(xlna.xservo.rr1)[length(v(xlna.xservo.rr1)) - 1]
alterparam op_0172 = $&op_value
let op_value = v(xlna.xservo.rr2)[length(v(xlna.xservo.rr2)) - 1]
alterparam op_0173 = $&op_value
let op_value = v(xlna.xservo.rr3)[length(v(xlna.xservo.rr3)) - 1]
alterparam op_0174 = $&op_value
let op_value = v(xlna.xservo.rr4)[length(v(xlna.xservo.rr4)) - 1]
alterparam op_0175 = $&op_value
let op_value = v(xlna.xservo.rr5)[length(v(xlna.xservo.rr5)) - 1]
alterparam op_0176 = $&op_value
let op_value = v(xlna.xservo.rs1)[length(v(xlna.xservo.rs1)) - 1]
alterparam op_0177 = $&op_value
let op_value = v(xlna.xservo.rs2)[length(v(xlna.xservo.rs2)) - 1]
alterparam op_0178 = $&op_value
let op_value = v(xlna.xservo.rs3)[length(v(xlna.xservo.rs3)) - 1]
alterparam op_0179 = $&op_value
let op_value = v(xlna.xservo.rs4)[length(v(xlna.xservo.rs4)) - 1]
alterparam op_0180 = $&op_value
let op_value = v(xlna.xservo.rs5)[length(v(xlna.xservo.rs5)) - 1]
alterparam op_0181 = $&op_value
let op_value = v(xlna.xservo.sense_load)[length(v(xlna.xservo.sense_load)) - 1]
alterparam op_0182 = $&op_value
let op_value = v(xlna.xservo.shift)[length(v(xlna.xservo.shift)) - 1]
alterparam op_0183 = $&op_value
let op_value = v(xlna.xservo.sink_gate)[length(v(xlna.xservo.sink_gate)) - 1]
alterparam op_0184 = $&op_value
let op_value = v(xlna.xservo.source_gate)[length(v(xlna.xservo.source_gate)) - 1]
alterparam op_0185 = $&op_value
let op_value = v(xlna.xservo.tail)[length(v(xlna.xservo.tail)) - 1]
alterparam op_0186 = $&op_value
let op_value = v(xlna.xservo.tail_r)[length(v(xlna.xservo.tail_r)) - 1]
alterparam op_0187 = $&op_value
let op_value = v(xlna.xservo.tail_s)[length(v(xlna.xservo.tail_s)) - 1]
alterparam op_0188 = $&op_value
let op_value = v(xpga.cmc)[length(v(xpga.cmc)) - 1]
alterparam op_0189 = $&op_value
let op_value = v(xpga.sum_n)[length(v(xpga.sum_n)) - 1]
alterparam op_0190 = $&op_value
let op_value = v(xpga.sum_p)[length(v(xpga.sum_p)) - 1]
alterparam op_0191 = $&op_value
let op_value = v(xpga.xcmfb.ref)[length(v(xpga.xcmfb.ref)) - 1]
alterparam op_0192 = $&op_value
let op_value = v(xpga.xcmfb.sense)[length(v(xpga.xcmfb.sense)) - 1]
alterparam op_0193 = $&op_value
let op_value = v(xpga.xcmfb.tail1)[length(v(xpga.xcmfb.tail1)) - 1]
alterparam op_0194 = $&op_value
let op_value = v(xpga.xcmfb.tail2)[length(v(xpga.xcmfb.tail2)) - 1]
alterparam op_0195 = $&op_value
let op_value = v(xpga.xnet.p1n)[length(v(xpga.xnet.p1n)) - 1]
alterparam op_0196 = $&op_value
let op_value = v(xpga.xnet.p1p)[length(v(xpga.xnet.p1p)) - 1]
alterparam op_0197 = $&op_value
let op_value = v(xpga.xnet.p2an)[length(v(xpga.xnet.p2an)) - 1]
alterparam op_0198 = $&op_value
let op_value = v(xpga.xnet.p2ap)[length(v(xpga.xnet.p2ap)) - 1]
alterparam op_0199 = $&op_value
let op_value = v(xpga.xnet.p2bn)[length(v(xpga.xnet.p2bn)) - 1]
alterparam op_0200 = $&op_value
let op_value = v(xpga.xnet.p2bp)[length(v(xpga.xnet.p2bp)) - 1]
alterparam op_0201 = $&op_value
let op_value = v(xpga.xnet.p3an)[length(v(xpga.xnet.p3an)) - 1]
alterparam op_0202 = $&op_value
let op_value = v(xpga.xnet.p3ap)[length(v(xpga.xnet.p3ap)) - 1]
alterparam op_0203 = $&op_value
let op_value = v(xpga.xnet.p3bn)[length(v(xpga.xnet.p3bn)) - 1]
alterparam op_0204 = $&op_value
let op_value = v(xpga.xnet.p3bp)[length(v(xpga.xnet.p3bp)) - 1]
alterparam op_0205 = $&op_value
let op_value = v(xpga.xnet.p3cn)[length(v(xpga.xnet.p3cn)) - 1]
alterparam op_0206 = $&op_value
let op_value = v(xpga.xnet.p3cp)[length(v(xpga.xnet.p3cp)) - 1]
alterparam op_0207 = $&op_value
let op_value = v(xpga.xnet.p3dn)[length(v(xpga.xnet.p3dn)) - 1]
alterparam op_0208 = $&op_value
let op_value = v(xpga.xnet.p3dp)[length(v(xpga.xnet.p3dp)) - 1]
alterparam op_0209 = $&op_value
let op_value = v(xpga.xnet.xrfn.gate_a)[length(v(xpga.xnet.xrfn.gate_a)) - 1]
alterparam op_0210 = $&op_value
let op_value = v(xpga.xnet.xrfn.gate_b)[length(v(xpga.xnet.xrfn.gate_b)) - 1]
alterparam op_0211 = $&op_value
let op_value = v(xpga.xnet.xrfn.gate_mid)[length(v(xpga.xnet.xrfn.gate_mid)) - 1]
alterparam op_0212 = $&op_value
let op_value = v(xpga.xnet.xrfn.inner_a)[length(v(xpga.xnet.xrfn.inner_a)) - 1]
alterparam op_0213 = $&op_value
let op_value = v(xpga.xnet.xrfn.inner_b)[length(v(xpga.xnet.xrfn.inner_b)) - 1]
alterparam op_0214 = $&op_value
let op_value = v(xpga.xnet.xrfn.mid)[length(v(xpga.xnet.xrfn.mid)) - 1]
alterparam op_0215 = $&op_value
let op_value = v(xpga.xnet.xrfp.gate_a)[length(v(xpga.xnet.xrfp.gate_a)) - 1]
alterparam op_0216 = $&op_value
let op_value = v(xpga.xnet.xrfp.gate_b)[length(v(xpga.xnet.xrfp.gate_b)) - 1]
alterparam op_0217 = $&op_value
let op_value = v(xpga.xnet.xrfp.gate_mid)[length(v(xpga.xnet.xrfp.gate_mid)) - 1]
alterparam op_0218 = $&op_value
let op_value = v(xpga.xnet.xrfp.inner_a)[length(v(xpga.xnet.xrfp.inner_a)) - 1]
alterparam op_0219 = $&op_value
let op_value = v(xpga.xnet.xrfp.inner_b)[length(v(xpga.xnet.xrfp.inner_b)) - 1]
alterparam op_0220 = $&op_value
let op_value = v(xpga.xnet.xrfp.mid)[length(v(xpga.xnet.xrfp.mid)) - 1]
alterparam op_0221 = $&op_value
let op_value = v(xpga.xota.d1n)[length(v(xpga.xota.d1n)) - 1]
alterparam op_0222 = $&op_value
let op_value = v(xpga.xota.d1p)[length(v(xpga.xota.d1p)) - 1]
alterparam op_0223 = $&op_value
let op_value = v(xpga.xota.tail)[length(v(xpga.xota.tail)) - 1]
alterparam op_0224 = $&op_value
let op_value = v(xpga.xota.tailc)[length(v(xpga.xota.tailc)) - 1]
alterparam op_0225 = $&op_value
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
