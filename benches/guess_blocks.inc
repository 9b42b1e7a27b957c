* ==============================================================================
* guess_blocks.inc  -  operating-point guess, slow_cold : tt : fast_hot by vdd
* ==============================================================================
* Written by scripts/op_guess.py; edit that script, not this file.
.nodeset v(lna_n)={vdd < 1.14 ? 0.3928 : vdd < 1.26 ? 0.4424 : 0.4947}
.nodeset v(lna_p)={vdd < 1.14 ? 0.3928 : vdd < 1.26 ? 0.4424 : 0.4948}
.nodeset v(vb_prg)={vdd < 1.14 ? 0.3024 : vdd < 1.26 ? 0.1948 : 0.0615}
.nodeset v(vb_prl)={vdd < 1.14 ? 0.2899 : vdd < 1.26 ? 0.1790 : 0.0458}
.nodeset v(vbn)={vdd < 1.14 ? 0.2722 : vdd < 1.26 ? 0.2152 : 0.1531}
.nodeset v(vbp)={vdd < 1.14 ? 0.6511 : vdd < 1.26 ? 0.8227 : 1.0019}
.nodeset v(vcm)={vdd < 1.14 ? 0.5400 : vdd < 1.26 ? 0.6000 : 0.6600}
.nodeset v(vg_ref)={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.nodeset v(xbias.agd)={vdd < 1.14 ? 0.2508 : vdd < 1.26 ? 0.1922 : 0.1300}
.nodeset v(xbias.agt)={vdd < 1.14 ? 0.5803 : vdd < 1.26 ? 0.6676 : 0.7666}
.nodeset v(xbias.ald)={vdd < 1.14 ? 0.2511 : vdd < 1.26 ? 0.1927 : 0.1327}
.nodeset v(xbias.alt)={vdd < 1.14 ? 0.4656 : vdd < 1.26 ? 0.5468 : 0.6413}
.nodeset v(xbias.avg)={vdd < 1.14 ? 0.3976 : vdd < 1.26 ? 0.4517 : 0.5088}
.nodeset v(xbias.avgc)={vdd < 1.14 ? 0.2894 : vdd < 1.26 ? 0.2441 : 0.1960}
.nodeset v(xbias.cdiode)={vdd < 1.14 ? 0.2765 : vdd < 1.26 ? 0.2117 : 0.1413}
.nodeset v(xbias.ctail)={vdd < 1.14 ? 0.7588 : vdd < 1.26 ? 0.7517 : 0.7338}
.nodeset v(xbias.dega1)={vdd < 1.14 ? 0.8525 : vdd < 1.26 ? 0.7407 : 0.6003}
.nodeset v(xbias.dega2)={vdd < 1.14 ? 0.8116 : vdd < 1.26 ? 0.7451 : 0.6505}
.nodeset v(xbias.degb1)={vdd < 1.14 ? 0.6659 : vdd < 1.26 ? 0.7689 : 0.8595}
.nodeset v(xbias.degb2)={vdd < 1.14 ? 0.7041 : vdd < 1.26 ? 0.7614 : 0.8061}
.nodeset v(xbias.fboost)={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.nodeset v(xbias.fdiode)={vdd < 1.14 ? 0.2713 : vdd < 1.26 ? 0.2134 : 0.1505}
.nodeset v(xbias.fgs)={vdd < 1.14 ? 0.2178 : vdd < 1.26 ? 0.3646 : 0.5334}
.nodeset v(xbias.fls)={vdd < 1.14 ? 0.1025 : vdd < 1.26 ? 0.2431 : 0.4052}
.nodeset v(xbias.ftail)={vdd < 1.14 ? 0.7599 : vdd < 1.26 ? 0.7535 : 0.7370}
.nodeset v(xbias.gdiode)={vdd < 1.14 ? 0.1760 : vdd < 1.26 ? 0.1307 : 0.0810}
.nodeset v(xbias.gsrc)={vdd < 1.14 ? 0.5396 : vdd < 1.26 ? 0.5979 : 0.6534}
.nodeset v(xbias.gtail)={vdd < 1.14 ? 0.7896 : vdd < 1.26 ? 0.7891 : 0.7689}
.nodeset v(xbias.ldiode)={vdd < 1.14 ? 0.1767 : vdd < 1.26 ? 0.1313 : 0.0815}
.nodeset v(xbias.lsrc)={vdd < 1.14 ? 0.3956 : vdd < 1.26 ? 0.4447 : 0.4934}
.nodeset v(xbias.ltail)={vdd < 1.14 ? 0.6450 : vdd < 1.26 ? 0.6355 : 0.6087}
.nodeset v(xbias.midb)={vdd < 1.14 ? 0.6536 : vdd < 1.26 ? 0.8234 : 1.0022}
.nodeset v(xbias.ncore)={vdd < 1.14 ? 0.2725 : vdd < 1.26 ? 0.2154 : 0.1532}
.nodeset v(xbias.pcore)={vdd < 1.14 ? 0.6528 : vdd < 1.26 ? 0.8255 : 1.0062}
.nodeset v(xbias.prg)={vdd < 1.14 ? 0.2162 : vdd < 1.26 ? 0.3645 : 0.5413}
.nodeset v(xbias.prl)={vdd < 1.14 ? 0.1012 : vdd < 1.26 ? 0.2436 : 0.4188}
.nodeset v(xbias.r1)={vdd < 1.14 ? 0.0556 : vdd < 1.26 ? 0.0655 : 0.0809}
.nodeset v(xbias.r2)={vdd < 1.14 ? 0.0477 : vdd < 1.26 ? 0.0562 : 0.0693}
.nodeset v(xbias.r3)={vdd < 1.14 ? 0.0397 : vdd < 1.26 ? 0.0468 : 0.0578}
.nodeset v(xbias.r4)={vdd < 1.14 ? 0.0318 : vdd < 1.26 ? 0.0374 : 0.0462}
.nodeset v(xbias.r5)={vdd < 1.14 ? 0.0238 : vdd < 1.26 ? 0.0281 : 0.0347}
.nodeset v(xbias.r6)={vdd < 1.14 ? 0.0159 : vdd < 1.26 ? 0.0187 : 0.0231}
.nodeset v(xbias.r7)={vdd < 1.14 ? 0.0079 : vdd < 1.26 ? 0.0094 : 0.0116}
.nodeset v(xbias.rtop)={vdd < 1.14 ? 0.0635 : vdd < 1.26 ? 0.0749 : 0.0924}
.nodeset v(xbias.srcaa)={vdd < 1.14 ? 0.8935 : vdd < 1.26 ? 0.7364 : 0.5502}
.nodeset v(xbias.srcax)={vdd < 1.14 ? 0.7706 : vdd < 1.26 ? 0.7495 : 0.7006}
.nodeset v(xbias.srcbb)={vdd < 1.14 ? 0.6277 : vdd < 1.26 ? 0.7764 : 0.9129}
.nodeset v(xbias.srcbx)={vdd < 1.14 ? 0.7423 : vdd < 1.26 ? 0.7539 : 0.7527}
.nodeset v(xbias.stacka)={vdd < 1.14 ? 0.5488 : vdd < 1.26 ? 0.4298 : 0.2980}
.nodeset v(xbias.stackb)={vdd < 1.14 ? 0.2523 : vdd < 1.26 ? 0.4745 : 0.7164}
.nodeset v(xbias.stackbc)={vdd < 1.14 ? 0.2461 : vdd < 1.26 ? 0.2460 : 0.2038}
.nodeset v(xbias.start)={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0001 : 0.0009}
.nodeset v(xbias.sumin)={vdd < 1.14 ? 0.2455 : vdd < 1.26 ? 0.1969 : 0.1428}
.nodeset v(xbias.trickle)={vdd < 1.14 ? 0.7212 : vdd < 1.26 ? 0.9276 : 1.1624}
.nodeset v(xbias.up1)={vdd < 1.14 ? 0.7678 : vdd < 1.26 ? 0.8523 : 0.9402}
.nodeset v(xbias.up2)={vdd < 1.14 ? 0.4079 : vdd < 1.26 ? 0.4523 : 0.5002}
.nodeset v(xbias.vbpc)={vdd < 1.14 ? 0.2990 : vdd < 1.26 ? 0.2565 : 0.2102}
.nodeset v(xbias.vgcopy)={vdd < 1.14 ? 0.3947 : vdd < 1.26 ? 0.4458 : 0.4992}
.nodeset v(xlna.cmo)={vdd < 1.14 ? 0.3051 : vdd < 1.26 ? 0.2726 : 0.2441}
.nodeset v(xlna.gate_n)={vdd < 1.14 ? 0.3440 : vdd < 1.26 ? 0.4273 : 0.3961}
.nodeset v(xlna.gate_p)={vdd < 1.14 ? 0.3440 : vdd < 1.26 ? 0.4273 : 0.3961}
.nodeset v(xlna.s1n)={vdd < 1.14 ? 0.3941 : vdd < 1.26 ? 0.4393 : 0.5195}
.nodeset v(xlna.s1p)={vdd < 1.14 ? 0.3941 : vdd < 1.26 ? 0.4393 : 0.5195}
.nodeset v(xlna.tail_ctl)={vdd < 1.14 ? 0.6398 : vdd < 1.26 ? 0.7994 : 0.9916}
.nodeset v(xlna.xcm1.dsen)={vdd < 1.14 ? 0.2730 : vdd < 1.26 ? 0.2200 : 0.1423}
.nodeset v(xlna.xcm1.ta)={vdd < 1.14 ? 0.7372 : vdd < 1.26 ? 0.7237 : 0.7133}
.nodeset v(xlna.xcm1.tb)={vdd < 1.14 ? 0.7372 : vdd < 1.26 ? 0.7237 : 0.7133}
.nodeset v(xlna.xcmfb.sense)={vdd < 1.14 ? 0.3076 : vdd < 1.26 ? 0.2777 : 0.2521}
.nodeset v(xlna.xcmfb.ta)={vdd < 1.14 ? 0.8035 : vdd < 1.26 ? 0.8129 : 0.8144}
.nodeset v(xlna.xcmfb.tb)={vdd < 1.14 ? 0.8035 : vdd < 1.26 ? 0.8129 : 0.8144}
.nodeset v(xlna.xnet.xrn.gate_a)={vdd < 1.14 ? 0.0622 : vdd < 1.26 ? 0.2269 : 0.3148}
.nodeset v(xlna.xnet.xrn.gate_b)={vdd < 1.14 ? 0.1009 : vdd < 1.26 ? 0.2401 : 0.4013}
.nodeset v(xlna.xnet.xrn.gate_mid)={vdd < 1.14 ? 0.0821 : vdd < 1.26 ? 0.2332 : 0.3635}
.nodeset v(xlna.xnet.xrn.inner_a)={vdd < 1.14 ? 0.3550 : vdd < 1.26 ? 0.4307 : 0.4147}
.nodeset v(xlna.xnet.xrn.inner_b)={vdd < 1.14 ? 0.3796 : vdd < 1.26 ? 0.4382 : 0.4675}
.nodeset v(xlna.xnet.xrn.mid)={vdd < 1.14 ? 0.3700 : vdd < 1.26 ? 0.4345 : 0.4517}
.nodeset v(xlna.xnet.xrp.gate_a)={vdd < 1.14 ? 0.0622 : vdd < 1.26 ? 0.2269 : 0.3148}
.nodeset v(xlna.xnet.xrp.gate_b)={vdd < 1.14 ? 0.1009 : vdd < 1.26 ? 0.2402 : 0.4013}
.nodeset v(xlna.xnet.xrp.gate_mid)={vdd < 1.14 ? 0.0821 : vdd < 1.26 ? 0.2333 : 0.3635}
.nodeset v(xlna.xnet.xrp.inner_a)={vdd < 1.14 ? 0.3550 : vdd < 1.26 ? 0.4307 : 0.4147}
.nodeset v(xlna.xnet.xrp.inner_b)={vdd < 1.14 ? 0.3795 : vdd < 1.26 ? 0.4382 : 0.4675}
.nodeset v(xlna.xnet.xrp.mid)={vdd < 1.14 ? 0.3700 : vdd < 1.26 ? 0.4345 : 0.4517}
.nodeset v(xlna.xota.alarm)={vdd < 1.14 ? 0.7491 : vdd < 1.26 ? 0.7836 : 0.6745}
.nodeset v(xlna.xota.ns)={vdd < 1.14 ? 0.1175 : vdd < 1.26 ? 0.2364 : 0.2652}
.nodeset v(xlna.xota.ps)={vdd < 1.14 ? 0.7521 : vdd < 1.26 ? 0.7847 : 0.6919}
.nodeset v(xlna.xota.rescue)={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0001}
.nodeset v(xlna.xota.t2)={vdd < 1.14 ? 0.7762 : vdd < 1.26 ? 0.7659 : 0.7798}
.nodeset v(xlna.xota.zn)={vdd < 1.14 ? 0.3941 : vdd < 1.26 ? 0.4393 : 0.5195}
.nodeset v(xlna.xota.zp)={vdd < 1.14 ? 0.3941 : vdd < 1.26 ? 0.4393 : 0.5195}
.nodeset v(xlna.xservo.dref)={vdd < 1.14 ? 0.0644 : vdd < 1.26 ? 0.0268 : 0.0006}
.nodeset v(xlna.xservo.dsen)={vdd < 1.14 ? 0.1292 : vdd < 1.26 ? 0.0549 : 0.0150}
.nodeset v(xlna.xservo.dsrc)={vdd < 1.14 ? 0.8536 : vdd < 1.26 ? 1.0452 : 1.2103}
.nodeset v(xlna.xservo.ts)={vdd < 1.14 ? 0.7700 : vdd < 1.26 ? 0.8005 : 0.7447}
.nodeset v(xpga.cmc)={vdd < 1.14 ? 0.2709 : vdd < 1.26 ? 0.2149 : 0.1550}
.nodeset v(xpga.sum_n)={vdd < 1.14 ? 0.5376 : vdd < 1.26 ? 0.5914 : 0.6818}
.nodeset v(xpga.sum_p)={vdd < 1.14 ? 0.5376 : vdd < 1.26 ? 0.5914 : 0.6818}
.nodeset v(xpga.xcmfb.ref)={vdd < 1.14 ? 0.6541 : vdd < 1.26 ? 0.8156 : 0.9851}
.nodeset v(xpga.xcmfb.sense)={vdd < 1.14 ? 0.6549 : vdd < 1.26 ? 0.8262 : 1.0038}
.nodeset v(xpga.xcmfb.tail1)={vdd < 1.14 ? 0.2234 : vdd < 1.26 ? 0.3122 : 0.4013}
.nodeset v(xpga.xcmfb.tail2)={vdd < 1.14 ? 0.2234 : vdd < 1.26 ? 0.3122 : 0.4013}
.nodeset v(xpga.xnet.p1n)={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.nodeset v(xpga.xnet.p1p)={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.nodeset v(xpga.xnet.p2an)={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.nodeset v(xpga.xnet.p2ap)={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.nodeset v(xpga.xnet.p2bn)={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.nodeset v(xpga.xnet.p2bp)={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.nodeset v(xpga.xnet.p3an)={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.nodeset v(xpga.xnet.p3ap)={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.nodeset v(xpga.xnet.p3bn)={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.nodeset v(xpga.xnet.p3bp)={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.nodeset v(xpga.xnet.p3cn)={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.nodeset v(xpga.xnet.p3cp)={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.nodeset v(xpga.xnet.p3dn)={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.nodeset v(xpga.xnet.p3dp)={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.nodeset v(xpga.xnet.xrfn.gate_a)={vdd < 1.14 ? 0.2157 : vdd < 1.26 ? 0.3571 : 0.5527}
.nodeset v(xpga.xnet.xrfn.gate_b)={vdd < 1.14 ? 0.2171 : vdd < 1.26 ? 0.3547 : 0.5153}
.nodeset v(xpga.xnet.xrfn.gate_mid)={vdd < 1.14 ? 0.2161 : vdd < 1.26 ? 0.3556 : 0.5345}
.nodeset v(xpga.xnet.xrfn.inner_a)={vdd < 1.14 ? 0.5378 : vdd < 1.26 ? 0.5906 : 0.6702}
.nodeset v(xpga.xnet.xrfn.inner_b)={vdd < 1.14 ? 0.5386 : vdd < 1.26 ? 0.5892 : 0.6489}
.nodeset v(xpga.xnet.xrfn.mid)={vdd < 1.14 ? 0.5381 : vdd < 1.26 ? 0.5897 : 0.6613}
.nodeset v(xpga.xnet.xrfp.gate_a)={vdd < 1.14 ? 0.2157 : vdd < 1.26 ? 0.3571 : 0.5527}
.nodeset v(xpga.xnet.xrfp.gate_b)={vdd < 1.14 ? 0.2171 : vdd < 1.26 ? 0.3548 : 0.5153}
.nodeset v(xpga.xnet.xrfp.gate_mid)={vdd < 1.14 ? 0.2161 : vdd < 1.26 ? 0.3556 : 0.5345}
.nodeset v(xpga.xnet.xrfp.inner_a)={vdd < 1.14 ? 0.5378 : vdd < 1.26 ? 0.5906 : 0.6702}
.nodeset v(xpga.xnet.xrfp.inner_b)={vdd < 1.14 ? 0.5386 : vdd < 1.26 ? 0.5892 : 0.6489}
.nodeset v(xpga.xnet.xrfp.mid)={vdd < 1.14 ? 0.5381 : vdd < 1.26 ? 0.5898 : 0.6613}
.nodeset v(xpga.xota.d1n)={vdd < 1.14 ? 0.7145 : vdd < 1.26 ? 0.8898 : 1.0758}
.nodeset v(xpga.xota.d1p)={vdd < 1.14 ? 0.7145 : vdd < 1.26 ? 0.8898 : 1.0758}
.nodeset v(xpga.xota.tail)={vdd < 1.14 ? 0.3734 : vdd < 1.26 ? 0.4857 : 0.6413}
.nodeset v(xpga.xota.tailc)={vdd < 1.14 ? 0.0451 : vdd < 1.26 ? 0.0520 : 0.0627}
