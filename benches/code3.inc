* ==============================================================================
* code3.inc  -  gain register held at 18 dB, instance xfe.xctrl
* ==============================================================================
* Written by scripts/register_nodesets.py; edit that script, not this file.
.nodeset v(xfe.xctrl.xq0.net5)={vdd} v(xfe.xctrl.xq0.net1)=0 v(xfe.xctrl.xq0.net2)=0 v(xfe.xctrl.xq0.net3)={vdd} v(xfe.xctrl.xq0.net11)=0 v(xfe.xctrl.xq0.net12)=0 v(xfe.xctrl.xq0.db)=0 v(xfe.xctrl.xq0.net6)=0 v(xfe.xctrl.xq0.net4)={vdd} v(xfe.xctrl.xq0.net7)=0 v(xfe.xctrl.xq0.net8)=0 v(xfe.xctrl.xq0.net9)=0 v(xfe.xctrl.xq0.net10)=0 v(xfe.xctrl.xq0.clkneg)={vdd} v(xfe.xctrl.xq0.clkpos)=0
+        v(xfe.xctrl.xq1.net5)={vdd} v(xfe.xctrl.xq1.net1)=0 v(xfe.xctrl.xq1.net2)=0 v(xfe.xctrl.xq1.net3)={vdd} v(xfe.xctrl.xq1.net11)=0 v(xfe.xctrl.xq1.net12)=0 v(xfe.xctrl.xq1.db)=0 v(xfe.xctrl.xq1.net6)=0 v(xfe.xctrl.xq1.net4)={vdd} v(xfe.xctrl.xq1.net7)=0 v(xfe.xctrl.xq1.net8)=0 v(xfe.xctrl.xq1.net9)=0 v(xfe.xctrl.xq1.net10)=0 v(xfe.xctrl.xq1.clkneg)={vdd} v(xfe.xctrl.xq1.clkpos)=0
+        v(xfe.xctrl.q0)={vdd} v(xfe.xctrl.q1)={vdd}
