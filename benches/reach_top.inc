* ==============================================================================
* reach_top.inc  -  operating point reached from reset, and its state
* ==============================================================================
* Written by scripts/op_guess.py; edit that script, not this file.
.control
* last point of the reset transient
let op_value = v(xfe.en1)[length(v(xfe.en1)) - 1]
alterparam op_0000 = $&op_value
let op_value = v(xfe.en1_b)[length(v(xfe.en1_b)) - 1]
alterparam op_0001 = $&op_value
let op_value = v(xfe.en2)[length(v(xfe.en2)) - 1]
alterparam op_0002 = $&op_value
let op_value = v(xfe.en2_b)[length(v(xfe.en2_b)) - 1]
alterparam op_0003 = $&op_value
let op_value = v(xfe.en3)[length(v(xfe.en3)) - 1]
alterparam op_0004 = $&op_value
let op_value = v(xfe.en3_b)[length(v(xfe.en3_b)) - 1]
alterparam op_0005 = $&op_value
let op_value = v(xfe.lna_n)[length(v(xfe.lna_n)) - 1]
alterparam op_0006 = $&op_value
let op_value = v(xfe.lna_p)[length(v(xfe.lna_p)) - 1]
alterparam op_0007 = $&op_value
let op_value = v(xfe.rst_i)[length(v(xfe.rst_i)) - 1]
alterparam op_0008 = $&op_value
let op_value = v(xfe.settle_i)[length(v(xfe.settle_i)) - 1]
alterparam op_0009 = $&op_value
let op_value = v(xfe.settle_i_b)[length(v(xfe.settle_i_b)) - 1]
alterparam op_0010 = $&op_value
let op_value = v(xfe.vb_prg)[length(v(xfe.vb_prg)) - 1]
alterparam op_0011 = $&op_value
let op_value = v(xfe.vb_prl)[length(v(xfe.vb_prl)) - 1]
alterparam op_0012 = $&op_value
let op_value = v(xfe.vbn)[length(v(xfe.vbn)) - 1]
alterparam op_0013 = $&op_value
let op_value = v(xfe.vbp)[length(v(xfe.vbp)) - 1]
alterparam op_0014 = $&op_value
let op_value = v(xfe.vcm)[length(v(xfe.vcm)) - 1]
alterparam op_0015 = $&op_value
let op_value = v(xfe.vg_ref)[length(v(xfe.vg_ref)) - 1]
alterparam op_0016 = $&op_value
let op_value = v(xfe.xbias.agd)[length(v(xfe.xbias.agd)) - 1]
alterparam op_0017 = $&op_value
let op_value = v(xfe.xbias.agt)[length(v(xfe.xbias.agt)) - 1]
alterparam op_0018 = $&op_value
let op_value = v(xfe.xbias.ald)[length(v(xfe.xbias.ald)) - 1]
alterparam op_0019 = $&op_value
let op_value = v(xfe.xbias.alt)[length(v(xfe.xbias.alt)) - 1]
alterparam op_0020 = $&op_value
let op_value = v(xfe.xbias.avg)[length(v(xfe.xbias.avg)) - 1]
alterparam op_0021 = $&op_value
let op_value = v(xfe.xbias.avgc)[length(v(xfe.xbias.avgc)) - 1]
alterparam op_0022 = $&op_value
let op_value = v(xfe.xbias.cdiode)[length(v(xfe.xbias.cdiode)) - 1]
alterparam op_0023 = $&op_value
let op_value = v(xfe.xbias.ctail)[length(v(xfe.xbias.ctail)) - 1]
alterparam op_0024 = $&op_value
let op_value = v(xfe.xbias.dega1)[length(v(xfe.xbias.dega1)) - 1]
alterparam op_0025 = $&op_value
let op_value = v(xfe.xbias.dega2)[length(v(xfe.xbias.dega2)) - 1]
alterparam op_0026 = $&op_value
let op_value = v(xfe.xbias.degb1)[length(v(xfe.xbias.degb1)) - 1]
alterparam op_0027 = $&op_value
let op_value = v(xfe.xbias.degb2)[length(v(xfe.xbias.degb2)) - 1]
alterparam op_0028 = $&op_value
let op_value = v(xfe.xbias.fboost)[length(v(xfe.xbias.fboost)) - 1]
alterparam op_0029 = $&op_value
let op_value = v(xfe.xbias.fdiode)[length(v(xfe.xbias.fdiode)) - 1]
alterparam op_0030 = $&op_value
let op_value = v(xfe.xbias.fgs)[length(v(xfe.xbias.fgs)) - 1]
alterparam op_0031 = $&op_value
let op_value = v(xfe.xbias.fls)[length(v(xfe.xbias.fls)) - 1]
alterparam op_0032 = $&op_value
let op_value = v(xfe.xbias.ftail)[length(v(xfe.xbias.ftail)) - 1]
alterparam op_0033 = $&op_value
let op_value = v(xfe.xbias.gdiode)[length(v(xfe.xbias.gdiode)) - 1]
alterparam op_0034 = $&op_value
let op_value = v(xfe.xbias.gsrc)[length(v(xfe.xbias.gsrc)) - 1]
alterparam op_0035 = $&op_value
let op_value = v(xfe.xbias.gtail)[length(v(xfe.xbias.gtail)) - 1]
alterparam op_0036 = $&op_value
let op_value = v(xfe.xbias.ldiode)[length(v(xfe.xbias.ldiode)) - 1]
alterparam op_0037 = $&op_value
let op_value = v(xfe.xbias.lsrc)[length(v(xfe.xbias.lsrc)) - 1]
alterparam op_0038 = $&op_value
let op_value = v(xfe.xbias.ltail)[length(v(xfe.xbias.ltail)) - 1]
alterparam op_0039 = $&op_value
let op_value = v(xfe.xbias.midb)[length(v(xfe.xbias.midb)) - 1]
alterparam op_0040 = $&op_value
let op_value = v(xfe.xbias.ncore)[length(v(xfe.xbias.ncore)) - 1]
alterparam op_0041 = $&op_value
let op_value = v(xfe.xbias.pcore)[length(v(xfe.xbias.pcore)) - 1]
alterparam op_0042 = $&op_value
let op_value = v(xfe.xbias.prg)[length(v(xfe.xbias.prg)) - 1]
alterparam op_0043 = $&op_value
let op_value = v(xfe.xbias.prl)[length(v(xfe.xbias.prl)) - 1]
alterparam op_0044 = $&op_value
let op_value = v(xfe.xbias.r1)[length(v(xfe.xbias.r1)) - 1]
alterparam op_0045 = $&op_value
let op_value = v(xfe.xbias.r2)[length(v(xfe.xbias.r2)) - 1]
alterparam op_0046 = $&op_value
let op_value = v(xfe.xbias.r3)[length(v(xfe.xbias.r3)) - 1]
alterparam op_0047 = $&op_value
let op_value = v(xfe.xbias.r4)[length(v(xfe.xbias.r4)) - 1]
alterparam op_0048 = $&op_value
let op_value = v(xfe.xbias.r5)[length(v(xfe.xbias.r5)) - 1]
alterparam op_0049 = $&op_value
let op_value = v(xfe.xbias.r6)[length(v(xfe.xbias.r6)) - 1]
alterparam op_0050 = $&op_value
let op_value = v(xfe.xbias.r7)[length(v(xfe.xbias.r7)) - 1]
alterparam op_0051 = $&op_value
let op_value = v(xfe.xbias.rtop)[length(v(xfe.xbias.rtop)) - 1]
alterparam op_0052 = $&op_value
let op_value = v(xfe.xbias.srcaa)[length(v(xfe.xbias.srcaa)) - 1]
alterparam op_0053 = $&op_value
let op_value = v(xfe.xbias.srcax)[length(v(xfe.xbias.srcax)) - 1]
alterparam op_0054 = $&op_value
let op_value = v(xfe.xbias.srcbb)[length(v(xfe.xbias.srcbb)) - 1]
alterparam op_0055 = $&op_value
let op_value = v(xfe.xbias.srcbx)[length(v(xfe.xbias.srcbx)) - 1]
alterparam op_0056 = $&op_value
let op_value = v(xfe.xbias.stacka)[length(v(xfe.xbias.stacka)) - 1]
alterparam op_0057 = $&op_value
let op_value = v(xfe.xbias.stackb)[length(v(xfe.xbias.stackb)) - 1]
alterparam op_0058 = $&op_value
let op_value = v(xfe.xbias.stackbc)[length(v(xfe.xbias.stackbc)) - 1]
alterparam op_0059 = $&op_value
let op_value = v(xfe.xbias.start)[length(v(xfe.xbias.start)) - 1]
alterparam op_0060 = $&op_value
let op_value = v(xfe.xbias.sumin)[length(v(xfe.xbias.sumin)) - 1]
alterparam op_0061 = $&op_value
let op_value = v(xfe.xbias.trickle)[length(v(xfe.xbias.trickle)) - 1]
alterparam op_0062 = $&op_value
let op_value = v(xfe.xbias.up1)[length(v(xfe.xbias.up1)) - 1]
alterparam op_0063 = $&op_value
let op_value = v(xfe.xbias.up2)[length(v(xfe.xbias.up2)) - 1]
alterparam op_0064 = $&op_value
let op_value = v(xfe.xbias.vbpc)[length(v(xfe.xbias.vbpc)) - 1]
alterparam op_0065 = $&op_value
let op_value = v(xfe.xbias.vgcopy)[length(v(xfe.xbias.vgcopy)) - 1]
alterparam op_0066 = $&op_value
let op_value = v(xfe.xctrl.q0)[length(v(xfe.xctrl.q0)) - 1]
alterparam op_0067 = $&op_value
let op_value = v(xfe.xctrl.q1)[length(v(xfe.xctrl.q1)) - 1]
alterparam op_0068 = $&op_value
let op_value = v(xfe.xctrl.xen1.net2)[length(v(xfe.xctrl.xen1.net2)) - 1]
alterparam op_0069 = $&op_value
let op_value = v(xfe.xctrl.xen1.net3)[length(v(xfe.xctrl.xen1.net3)) - 1]
alterparam op_0070 = $&op_value
let op_value = v(xfe.xctrl.xen1_b.net1)[length(v(xfe.xctrl.xen1_b.net1)) - 1]
alterparam op_0071 = $&op_value
let op_value = v(xfe.xctrl.xen2.net1)[length(v(xfe.xctrl.xen2.net1)) - 1]
alterparam op_0072 = $&op_value
let op_value = v(xfe.xctrl.xen3.net2)[length(v(xfe.xctrl.xen3.net2)) - 1]
alterparam op_0073 = $&op_value
let op_value = v(xfe.xctrl.xen3.net4)[length(v(xfe.xctrl.xen3.net4)) - 1]
alterparam op_0074 = $&op_value
let op_value = v(xfe.xctrl.xen3_b.net1)[length(v(xfe.xctrl.xen3_b.net1)) - 1]
alterparam op_0075 = $&op_value
let op_value = v(xfe.xctrl.xq0.clkneg)[length(v(xfe.xctrl.xq0.clkneg)) - 1]
alterparam op_0076 = $&op_value
let op_value = v(xfe.xctrl.xq0.clkpos)[length(v(xfe.xctrl.xq0.clkpos)) - 1]
alterparam op_0077 = $&op_value
let op_value = v(xfe.xctrl.xq0.db)[length(v(xfe.xctrl.xq0.db)) - 1]
alterparam op_0078 = $&op_value
let op_value = v(xfe.xctrl.xq0.net1)[length(v(xfe.xctrl.xq0.net1)) - 1]
alterparam op_0079 = $&op_value
let op_value = v(xfe.xctrl.xq0.net10)[length(v(xfe.xctrl.xq0.net10)) - 1]
alterparam op_0080 = $&op_value
let op_value = v(xfe.xctrl.xq0.net11)[length(v(xfe.xctrl.xq0.net11)) - 1]
alterparam op_0081 = $&op_value
let op_value = v(xfe.xctrl.xq0.net12)[length(v(xfe.xctrl.xq0.net12)) - 1]
alterparam op_0082 = $&op_value
let op_value = v(xfe.xctrl.xq0.net2)[length(v(xfe.xctrl.xq0.net2)) - 1]
alterparam op_0083 = $&op_value
let op_value = v(xfe.xctrl.xq0.net3)[length(v(xfe.xctrl.xq0.net3)) - 1]
alterparam op_0084 = $&op_value
let op_value = v(xfe.xctrl.xq0.net4)[length(v(xfe.xctrl.xq0.net4)) - 1]
alterparam op_0085 = $&op_value
let op_value = v(xfe.xctrl.xq0.net5)[length(v(xfe.xctrl.xq0.net5)) - 1]
alterparam op_0086 = $&op_value
let op_value = v(xfe.xctrl.xq0.net6)[length(v(xfe.xctrl.xq0.net6)) - 1]
alterparam op_0087 = $&op_value
let op_value = v(xfe.xctrl.xq0.net7)[length(v(xfe.xctrl.xq0.net7)) - 1]
alterparam op_0088 = $&op_value
let op_value = v(xfe.xctrl.xq0.net8)[length(v(xfe.xctrl.xq0.net8)) - 1]
alterparam op_0089 = $&op_value
let op_value = v(xfe.xctrl.xq0.net9)[length(v(xfe.xctrl.xq0.net9)) - 1]
alterparam op_0090 = $&op_value
let op_value = v(xfe.xctrl.xq1.clkneg)[length(v(xfe.xctrl.xq1.clkneg)) - 1]
alterparam op_0091 = $&op_value
let op_value = v(xfe.xctrl.xq1.clkpos)[length(v(xfe.xctrl.xq1.clkpos)) - 1]
alterparam op_0092 = $&op_value
let op_value = v(xfe.xctrl.xq1.db)[length(v(xfe.xctrl.xq1.db)) - 1]
alterparam op_0093 = $&op_value
let op_value = v(xfe.xctrl.xq1.net1)[length(v(xfe.xctrl.xq1.net1)) - 1]
alterparam op_0094 = $&op_value
let op_value = v(xfe.xctrl.xq1.net10)[length(v(xfe.xctrl.xq1.net10)) - 1]
alterparam op_0095 = $&op_value
let op_value = v(xfe.xctrl.xq1.net11)[length(v(xfe.xctrl.xq1.net11)) - 1]
alterparam op_0096 = $&op_value
let op_value = v(xfe.xctrl.xq1.net12)[length(v(xfe.xctrl.xq1.net12)) - 1]
alterparam op_0097 = $&op_value
let op_value = v(xfe.xctrl.xq1.net2)[length(v(xfe.xctrl.xq1.net2)) - 1]
alterparam op_0098 = $&op_value
let op_value = v(xfe.xctrl.xq1.net3)[length(v(xfe.xctrl.xq1.net3)) - 1]
alterparam op_0099 = $&op_value
let op_value = v(xfe.xctrl.xq1.net4)[length(v(xfe.xctrl.xq1.net4)) - 1]
alterparam op_0100 = $&op_value
let op_value = v(xfe.xctrl.xq1.net5)[length(v(xfe.xctrl.xq1.net5)) - 1]
alterparam op_0101 = $&op_value
let op_value = v(xfe.xctrl.xq1.net6)[length(v(xfe.xctrl.xq1.net6)) - 1]
alterparam op_0102 = $&op_value
let op_value = v(xfe.xctrl.xq1.net7)[length(v(xfe.xctrl.xq1.net7)) - 1]
alterparam op_0103 = $&op_value
let op_value = v(xfe.xctrl.xq1.net8)[length(v(xfe.xctrl.xq1.net8)) - 1]
alterparam op_0104 = $&op_value
let op_value = v(xfe.xctrl.xq1.net9)[length(v(xfe.xctrl.xq1.net9)) - 1]
alterparam op_0105 = $&op_value
let op_value = v(xfe.xctrl.xsettle.net1)[length(v(xfe.xctrl.xsettle.net1)) - 1]
alterparam op_0106 = $&op_value
let op_value = v(xfe.xctrl.xsettle.net2)[length(v(xfe.xctrl.xsettle.net2)) - 1]
alterparam op_0107 = $&op_value
let op_value = v(xfe.xctrl.xsettle_b.b)[length(v(xfe.xctrl.xsettle_b.b)) - 1]
alterparam op_0108 = $&op_value
let op_value = v(xfe.xctrl.xsettle_b.net1)[length(v(xfe.xctrl.xsettle_b.net1)) - 1]
alterparam op_0109 = $&op_value
let op_value = v(xfe.xlna.cmo)[length(v(xfe.xlna.cmo)) - 1]
alterparam op_0110 = $&op_value
let op_value = v(xfe.xlna.gate_n)[length(v(xfe.xlna.gate_n)) - 1]
alterparam op_0111 = $&op_value
let op_value = v(xfe.xlna.gate_p)[length(v(xfe.xlna.gate_p)) - 1]
alterparam op_0112 = $&op_value
let op_value = v(xfe.xlna.s1n)[length(v(xfe.xlna.s1n)) - 1]
alterparam op_0113 = $&op_value
let op_value = v(xfe.xlna.s1p)[length(v(xfe.xlna.s1p)) - 1]
alterparam op_0114 = $&op_value
let op_value = v(xfe.xlna.tail_ctl)[length(v(xfe.xlna.tail_ctl)) - 1]
alterparam op_0115 = $&op_value
let op_value = v(xfe.xlna.xcm1.dsen)[length(v(xfe.xlna.xcm1.dsen)) - 1]
alterparam op_0116 = $&op_value
let op_value = v(xfe.xlna.xcm1.rda1)[length(v(xfe.xlna.xcm1.rda1)) - 1]
alterparam op_0117 = $&op_value
let op_value = v(xfe.xlna.xcm1.rda10)[length(v(xfe.xlna.xcm1.rda10)) - 1]
alterparam op_0118 = $&op_value
let op_value = v(xfe.xlna.xcm1.rda11)[length(v(xfe.xlna.xcm1.rda11)) - 1]
alterparam op_0119 = $&op_value
let op_value = v(xfe.xlna.xcm1.rda2)[length(v(xfe.xlna.xcm1.rda2)) - 1]
alterparam op_0120 = $&op_value
let op_value = v(xfe.xlna.xcm1.rda3)[length(v(xfe.xlna.xcm1.rda3)) - 1]
alterparam op_0121 = $&op_value
let op_value = v(xfe.xlna.xcm1.rda4)[length(v(xfe.xlna.xcm1.rda4)) - 1]
alterparam op_0122 = $&op_value
let op_value = v(xfe.xlna.xcm1.rda5)[length(v(xfe.xlna.xcm1.rda5)) - 1]
alterparam op_0123 = $&op_value
let op_value = v(xfe.xlna.xcm1.rda6)[length(v(xfe.xlna.xcm1.rda6)) - 1]
alterparam op_0124 = $&op_value
let op_value = v(xfe.xlna.xcm1.rda7)[length(v(xfe.xlna.xcm1.rda7)) - 1]
alterparam op_0125 = $&op_value
let op_value = v(xfe.xlna.xcm1.rda8)[length(v(xfe.xlna.xcm1.rda8)) - 1]
alterparam op_0126 = $&op_value
let op_value = v(xfe.xlna.xcm1.rda9)[length(v(xfe.xlna.xcm1.rda9)) - 1]
alterparam op_0127 = $&op_value
let op_value = v(xfe.xlna.xcm1.rdb1)[length(v(xfe.xlna.xcm1.rdb1)) - 1]
alterparam op_0128 = $&op_value
let op_value = v(xfe.xlna.xcm1.rdb10)[length(v(xfe.xlna.xcm1.rdb10)) - 1]
alterparam op_0129 = $&op_value
let op_value = v(xfe.xlna.xcm1.rdb11)[length(v(xfe.xlna.xcm1.rdb11)) - 1]
alterparam op_0130 = $&op_value
let op_value = v(xfe.xlna.xcm1.rdb2)[length(v(xfe.xlna.xcm1.rdb2)) - 1]
alterparam op_0131 = $&op_value
let op_value = v(xfe.xlna.xcm1.rdb3)[length(v(xfe.xlna.xcm1.rdb3)) - 1]
alterparam op_0132 = $&op_value
let op_value = v(xfe.xlna.xcm1.rdb4)[length(v(xfe.xlna.xcm1.rdb4)) - 1]
alterparam op_0133 = $&op_value
let op_value = v(xfe.xlna.xcm1.rdb5)[length(v(xfe.xlna.xcm1.rdb5)) - 1]
alterparam op_0134 = $&op_value
let op_value = v(xfe.xlna.xcm1.rdb6)[length(v(xfe.xlna.xcm1.rdb6)) - 1]
alterparam op_0135 = $&op_value
let op_value = v(xfe.xlna.xcm1.rdb7)[length(v(xfe.xlna.xcm1.rdb7)) - 1]
alterparam op_0136 = $&op_value
let op_value = v(xfe.xlna.xcm1.rdb8)[length(v(xfe.xlna.xcm1.rdb8)) - 1]
alterparam op_0137 = $&op_value
let op_value = v(xfe.xlna.xcm1.rdb9)[length(v(xfe.xlna.xcm1.rdb9)) - 1]
alterparam op_0138 = $&op_value
let op_value = v(xfe.xlna.xcm1.sa1)[length(v(xfe.xlna.xcm1.sa1)) - 1]
alterparam op_0139 = $&op_value
let op_value = v(xfe.xlna.xcm1.sa2)[length(v(xfe.xlna.xcm1.sa2)) - 1]
alterparam op_0140 = $&op_value
let op_value = v(xfe.xlna.xcm1.sb1)[length(v(xfe.xlna.xcm1.sb1)) - 1]
alterparam op_0141 = $&op_value
let op_value = v(xfe.xlna.xcm1.sb2)[length(v(xfe.xlna.xcm1.sb2)) - 1]
alterparam op_0142 = $&op_value
let op_value = v(xfe.xlna.xcm1.ta1)[length(v(xfe.xlna.xcm1.ta1)) - 1]
alterparam op_0143 = $&op_value
let op_value = v(xfe.xlna.xcm1.ta2)[length(v(xfe.xlna.xcm1.ta2)) - 1]
alterparam op_0144 = $&op_value
let op_value = v(xfe.xlna.xcm1.tb1)[length(v(xfe.xlna.xcm1.tb1)) - 1]
alterparam op_0145 = $&op_value
let op_value = v(xfe.xlna.xcm1.tb2)[length(v(xfe.xlna.xcm1.tb2)) - 1]
alterparam op_0146 = $&op_value
let op_value = v(xfe.xlna.xcmfb.sense)[length(v(xfe.xlna.xcmfb.sense)) - 1]
alterparam op_0147 = $&op_value
let op_value = v(xfe.xlna.xcmfb.ta)[length(v(xfe.xlna.xcmfb.ta)) - 1]
alterparam op_0148 = $&op_value
let op_value = v(xfe.xlna.xcmfb.tb)[length(v(xfe.xlna.xcmfb.tb)) - 1]
alterparam op_0149 = $&op_value
let op_value = v(xfe.xlna.xnet.xrn_gate_a)[length(v(xfe.xlna.xnet.xrn_gate_a)) - 1]
alterparam op_0150 = $&op_value
let op_value = v(xfe.xlna.xnet.xrn_gate_b)[length(v(xfe.xlna.xnet.xrn_gate_b)) - 1]
alterparam op_0151 = $&op_value
let op_value = v(xfe.xlna.xnet.xrn_gate_mid)[length(v(xfe.xlna.xnet.xrn_gate_mid)) - 1]
alterparam op_0152 = $&op_value
let op_value = v(xfe.xlna.xnet.xrn_inner_a)[length(v(xfe.xlna.xnet.xrn_inner_a)) - 1]
alterparam op_0153 = $&op_value
let op_value = v(xfe.xlna.xnet.xrn_inner_b)[length(v(xfe.xlna.xnet.xrn_inner_b)) - 1]
alterparam op_0154 = $&op_value
let op_value = v(xfe.xlna.xnet.xrn_mid)[length(v(xfe.xlna.xnet.xrn_mid)) - 1]
alterparam op_0155 = $&op_value
let op_value = v(xfe.xlna.xnet.xrp_gate_a)[length(v(xfe.xlna.xnet.xrp_gate_a)) - 1]
alterparam op_0156 = $&op_value
let op_value = v(xfe.xlna.xnet.xrp_gate_b)[length(v(xfe.xlna.xnet.xrp_gate_b)) - 1]
alterparam op_0157 = $&op_value
let op_value = v(xfe.xlna.xnet.xrp_gate_mid)[length(v(xfe.xlna.xnet.xrp_gate_mid)) - 1]
alterparam op_0158 = $&op_value
let op_value = v(xfe.xlna.xnet.xrp_inner_a)[length(v(xfe.xlna.xnet.xrp_inner_a)) - 1]
alterparam op_0159 = $&op_value
let op_value = v(xfe.xlna.xnet.xrp_inner_b)[length(v(xfe.xlna.xnet.xrp_inner_b)) - 1]
alterparam op_0160 = $&op_value
let op_value = v(xfe.xlna.xnet.xrp_mid)[length(v(xfe.xlna.xnet.xrp_mid)) - 1]
alterparam op_0161 = $&op_value
let op_value = v(xfe.xlna.xota.alarm)[length(v(xfe.xlna.xota.alarm)) - 1]
alterparam op_0162 = $&op_value
let op_value = v(xfe.xlna.xota.ns)[length(v(xfe.xlna.xota.ns)) - 1]
alterparam op_0163 = $&op_value
let op_value = v(xfe.xlna.xota.ps)[length(v(xfe.xlna.xota.ps)) - 1]
alterparam op_0164 = $&op_value
let op_value = v(xfe.xlna.xota.rescue)[length(v(xfe.xlna.xota.rescue)) - 1]
alterparam op_0165 = $&op_value
let op_value = v(xfe.xlna.xota.t2)[length(v(xfe.xlna.xota.t2)) - 1]
alterparam op_0166 = $&op_value
let op_value = v(xfe.xlna.xota.zn)[length(v(xfe.xlna.xota.zn)) - 1]
alterparam op_0167 = $&op_value
let op_value = v(xfe.xlna.xota.zp)[length(v(xfe.xlna.xota.zp)) - 1]
alterparam op_0168 = $&op_value
let op_value = v(xfe.xlna.xservo.follow)[length(v(xfe.xlna.xservo.follow)) - 1]
alterparam op_0169 = $&op_value
let op_value = v(xfe.xlna.xservo.hold)[length(v(xfe.xlna.xservo.hold)) - 1]
alterparam op_0170 = $&op_value
let op_value = v(xfe.xlna.xservo.lift)[length(v(xfe.xlna.xservo.lift)) - 1]
alterparam op_0171 = $&op_value
let op_value = v(xfe.xlna.xservo.rest)[length(v(xfe.xlna.xservo.rest)) - 1]
alterparam op_0172 = $&op_value
let op_value = v(xfe.xlna.xservo.rr1)[length(v(xfe.xlna.xservo.rr1)) - 1]
alterparam op_0173 = $&op_value
let op_value = v(xfe.xlna.xservo.rr2)[length(v(xfe.xlna.xservo.rr2)) - 1]
alterparam op_0174 = $&op_value
let op_value = v(xfe.xlna.xservo.rr3)[length(v(xfe.xlna.xservo.rr3)) - 1]
alterparam op_0175 = $&op_value
let op_value = v(xfe.xlna.xservo.rr4)[length(v(xfe.xlna.xservo.rr4)) - 1]
alterparam op_0176 = $&op_value
let op_value = v(xfe.xlna.xservo.rr5)[length(v(xfe.xlna.xservo.rr5)) - 1]
alterparam op_0177 = $&op_value
let op_value = v(xfe.xlna.xservo.rs1)[length(v(xfe.xlna.xservo.rs1)) - 1]
alterparam op_0178 = $&op_value
let op_value = v(xfe.xlna.xservo.rs2)[length(v(xfe.xlna.xservo.rs2)) - 1]
alterparam op_0179 = $&op_value
let op_value = v(xfe.xlna.xservo.rs3)[length(v(xfe.xlna.xservo.rs3)) - 1]
alterparam op_0180 = $&op_value
let op_value = v(xfe.xlna.xservo.rs4)[length(v(xfe.xlna.xservo.rs4)) - 1]
alterparam op_0181 = $&op_value
let op_value = v(xfe.xlna.xservo.rs5)[length(v(xfe.xlna.xservo.rs5)) - 1]
alterparam op_0182 = $&op_value
let op_value = v(xfe.xlna.xservo.sense_load)[length(v(xfe.xlna.xservo.sense_load)) - 1]
alterparam op_0183 = $&op_value
let op_value = v(xfe.xlna.xservo.shift)[length(v(xfe.xlna.xservo.shift)) - 1]
alterparam op_0184 = $&op_value
let op_value = v(xfe.xlna.xservo.sink_gate)[length(v(xfe.xlna.xservo.sink_gate)) - 1]
alterparam op_0185 = $&op_value
let op_value = v(xfe.xlna.xservo.source_gate)[length(v(xfe.xlna.xservo.source_gate)) - 1]
alterparam op_0186 = $&op_value
let op_value = v(xfe.xlna.xservo.tail)[length(v(xfe.xlna.xservo.tail)) - 1]
alterparam op_0187 = $&op_value
let op_value = v(xfe.xlna.xservo.tail_r)[length(v(xfe.xlna.xservo.tail_r)) - 1]
alterparam op_0188 = $&op_value
let op_value = v(xfe.xlna.xservo.tail_s)[length(v(xfe.xlna.xservo.tail_s)) - 1]
alterparam op_0189 = $&op_value
let op_value = v(xfe.xpga.cmc)[length(v(xfe.xpga.cmc)) - 1]
alterparam op_0190 = $&op_value
let op_value = v(xfe.xpga.sum_n)[length(v(xfe.xpga.sum_n)) - 1]
alterparam op_0191 = $&op_value
let op_value = v(xfe.xpga.sum_p)[length(v(xfe.xpga.sum_p)) - 1]
alterparam op_0192 = $&op_value
let op_value = v(xfe.xpga.xcmfb.ref)[length(v(xfe.xpga.xcmfb.ref)) - 1]
alterparam op_0193 = $&op_value
let op_value = v(xfe.xpga.xcmfb.sense)[length(v(xfe.xpga.xcmfb.sense)) - 1]
alterparam op_0194 = $&op_value
let op_value = v(xfe.xpga.xcmfb.tail1)[length(v(xfe.xpga.xcmfb.tail1)) - 1]
alterparam op_0195 = $&op_value
let op_value = v(xfe.xpga.xcmfb.tail2)[length(v(xfe.xpga.xcmfb.tail2)) - 1]
alterparam op_0196 = $&op_value
let op_value = v(xfe.xpga.xnet.p1n)[length(v(xfe.xpga.xnet.p1n)) - 1]
alterparam op_0197 = $&op_value
let op_value = v(xfe.xpga.xnet.p1p)[length(v(xfe.xpga.xnet.p1p)) - 1]
alterparam op_0198 = $&op_value
let op_value = v(xfe.xpga.xnet.p2an)[length(v(xfe.xpga.xnet.p2an)) - 1]
alterparam op_0199 = $&op_value
let op_value = v(xfe.xpga.xnet.p2ap)[length(v(xfe.xpga.xnet.p2ap)) - 1]
alterparam op_0200 = $&op_value
let op_value = v(xfe.xpga.xnet.p2bn)[length(v(xfe.xpga.xnet.p2bn)) - 1]
alterparam op_0201 = $&op_value
let op_value = v(xfe.xpga.xnet.p2bp)[length(v(xfe.xpga.xnet.p2bp)) - 1]
alterparam op_0202 = $&op_value
let op_value = v(xfe.xpga.xnet.p3an)[length(v(xfe.xpga.xnet.p3an)) - 1]
alterparam op_0203 = $&op_value
let op_value = v(xfe.xpga.xnet.p3ap)[length(v(xfe.xpga.xnet.p3ap)) - 1]
alterparam op_0204 = $&op_value
let op_value = v(xfe.xpga.xnet.p3bn)[length(v(xfe.xpga.xnet.p3bn)) - 1]
alterparam op_0205 = $&op_value
let op_value = v(xfe.xpga.xnet.p3bp)[length(v(xfe.xpga.xnet.p3bp)) - 1]
alterparam op_0206 = $&op_value
let op_value = v(xfe.xpga.xnet.p3cn)[length(v(xfe.xpga.xnet.p3cn)) - 1]
alterparam op_0207 = $&op_value
let op_value = v(xfe.xpga.xnet.p3cp)[length(v(xfe.xpga.xnet.p3cp)) - 1]
alterparam op_0208 = $&op_value
let op_value = v(xfe.xpga.xnet.p3dn)[length(v(xfe.xpga.xnet.p3dn)) - 1]
alterparam op_0209 = $&op_value
let op_value = v(xfe.xpga.xnet.p3dp)[length(v(xfe.xpga.xnet.p3dp)) - 1]
alterparam op_0210 = $&op_value
let op_value = v(xfe.xpga.xnet.xrfn.gate_a)[length(v(xfe.xpga.xnet.xrfn.gate_a)) - 1]
alterparam op_0211 = $&op_value
let op_value = v(xfe.xpga.xnet.xrfn.gate_b)[length(v(xfe.xpga.xnet.xrfn.gate_b)) - 1]
alterparam op_0212 = $&op_value
let op_value = v(xfe.xpga.xnet.xrfn.gate_mid)[length(v(xfe.xpga.xnet.xrfn.gate_mid)) - 1]
alterparam op_0213 = $&op_value
let op_value = v(xfe.xpga.xnet.xrfn.inner_a)[length(v(xfe.xpga.xnet.xrfn.inner_a)) - 1]
alterparam op_0214 = $&op_value
let op_value = v(xfe.xpga.xnet.xrfn.inner_b)[length(v(xfe.xpga.xnet.xrfn.inner_b)) - 1]
alterparam op_0215 = $&op_value
let op_value = v(xfe.xpga.xnet.xrfn.mid)[length(v(xfe.xpga.xnet.xrfn.mid)) - 1]
alterparam op_0216 = $&op_value
let op_value = v(xfe.xpga.xnet.xrfp.gate_a)[length(v(xfe.xpga.xnet.xrfp.gate_a)) - 1]
alterparam op_0217 = $&op_value
let op_value = v(xfe.xpga.xnet.xrfp.gate_b)[length(v(xfe.xpga.xnet.xrfp.gate_b)) - 1]
alterparam op_0218 = $&op_value
let op_value = v(xfe.xpga.xnet.xrfp.gate_mid)[length(v(xfe.xpga.xnet.xrfp.gate_mid)) - 1]
alterparam op_0219 = $&op_value
let op_value = v(xfe.xpga.xnet.xrfp.inner_a)[length(v(xfe.xpga.xnet.xrfp.inner_a)) - 1]
alterparam op_0220 = $&op_value
let op_value = v(xfe.xpga.xnet.xrfp.inner_b)[length(v(xfe.xpga.xnet.xrfp.inner_b)) - 1]
alterparam op_0221 = $&op_value
let op_value = v(xfe.xpga.xnet.xrfp.mid)[length(v(xfe.xpga.xnet.xrfp.mid)) - 1]
alterparam op_0222 = $&op_value
let op_value = v(xfe.xpga.xota.d1n)[length(v(xfe.xpga.xota.d1n)) - 1]
alterparam op_0223 = $&op_value
let op_value = v(xfe.xpga.xota.d1p)[length(v(xfe.xpga.xota.d1p)) - 1]
alterparam op_0224 = $&op_value
let op_value = v(xfe.xpga.xota.tail)[length(v(xfe.xpga.xota.tail)) - 1]
alterparam op_0225 = $&op_value
let op_value = v(xfe.xpga.xota.tailc)[length(v(xfe.xpga.xota.tailc)) - 1]
alterparam op_0226 = $&op_value
let op_value = v(xfe.xpor.det)[length(v(xfe.xpor.det)) - 1]
alterparam op_0227 = $&op_value
let op_value = v(xfe.xpor.mid)[length(v(xfe.xpor.mid)) - 1]
alterparam op_0228 = $&op_value
let op_value = v(xfe.xpor.rst_b)[length(v(xfe.xpor.rst_b)) - 1]
alterparam op_0229 = $&op_value
let op_value = v(xfe.xpor.timer)[length(v(xfe.xpor.timer)) - 1]
alterparam op_0230 = $&op_value
reset
set op_ok = 0
op

* state that the figures rely on
* A failed operating point leaves these vectors undefined, every test below then fails,
* and op_ok stays 0.
let op_half = v(vdd) / 2
let op_code = (v(xfe.en1) gt op_half) + (v(xfe.en2) gt op_half) + (v(xfe.en3) gt op_half)
let op_settle = v(xfe.settle_i) gt op_half
let op_gate_offset_mv = 1000 * ((v(xfe.xlna.gate_p) + v(xfe.xlna.gate_n)) / 2 - v(xfe.vg_ref))
let op_out_offset_mv = 1000 * ((v(xfe.lna_p) + v(xfe.lna_n)) / 2 - v(xfe.vg_ref))
let op_margin_mv = 1000 * (v(xfe.xlna.s1p) - v(xfe.xlna.xota.ns))
let op_value = 1000 * (v(xfe.xlna.s1n) - v(xfe.xlna.xota.ns))
if op_value lt op_margin_mv
  let op_margin_mv = op_value
end
let op_value = 1000 * (v(xfe.xlna.xota.ps) - v(xfe.xlna.s1p))
if op_value lt op_margin_mv
  let op_margin_mv = op_value
end
let op_value = 1000 * (v(xfe.xlna.xota.ps) - v(xfe.xlna.s1n))
if op_value lt op_margin_mv
  let op_margin_mv = op_value
end
let op_value = 1000 * (v(xfe.xlna.xota.ns))
if op_value lt op_margin_mv
  let op_margin_mv = op_value
end
let op_value = 1000 * (v(vdd) - v(xfe.xlna.xota.ps))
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
