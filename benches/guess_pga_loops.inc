* ==============================================================================
* guess_pga_loops.inc  -  operating-point guess, slow_cold : tt : fast_hot by vdd
* ==============================================================================
* Written by scripts/op_guess.py; edit that script, not this file.
.nodeset v(lna_n)={vdd < 1.14 ? 0.4426 : vdd < 1.26 ? 0.4426 : 0.4947}
.nodeset v(lna_p)={vdd < 1.14 ? 0.4424 : vdd < 1.26 ? 0.4424 : 0.4944}
.nodeset v(vb_prg)={vdd < 1.14 ? 0.3645 : vdd < 1.26 ? 0.3645 : 0.5413}
.nodeset v(vb_prl)={vdd < 1.14 ? 0.2980 : vdd < 1.26 ? 0.2980 : 0.4832}
.nodeset v(vbn)={vdd < 1.14 ? 0.2152 : vdd < 1.26 ? 0.2152 : 0.1531}
.nodeset v(vbp)={vdd < 1.14 ? 0.8226 : vdd < 1.26 ? 0.8226 : 1.0018}
.nodeset v(vcm)={vdd < 1.14 ? 0.6000 : vdd < 1.26 ? 0.6000 : 0.6600}
.nodeset v(vg_ref)={vdd < 1.14 ? 0.4452 : vdd < 1.26 ? 0.4452 : 0.4984}
.nodeset v(xbias.avg)={vdd < 1.14 ? 0.4517 : vdd < 1.26 ? 0.4517 : 0.5088}
.nodeset v(xbias.avgc)={vdd < 1.14 ? 0.2441 : vdd < 1.26 ? 0.2441 : 0.1959}
.nodeset v(xbias.cdiode)={vdd < 1.14 ? 0.2118 : vdd < 1.26 ? 0.2118 : 0.1414}
.nodeset v(xbias.ctail)={vdd < 1.14 ? 0.7517 : vdd < 1.26 ? 0.7517 : 0.7339}
.nodeset v(xbias.dega1)={vdd < 1.14 ? 0.7408 : vdd < 1.26 ? 0.7408 : 0.6004}
.nodeset v(xbias.dega2)={vdd < 1.14 ? 0.7452 : vdd < 1.26 ? 0.7452 : 0.6506}
.nodeset v(xbias.degb1)={vdd < 1.14 ? 0.7689 : vdd < 1.26 ? 0.7689 : 0.8596}
.nodeset v(xbias.degb2)={vdd < 1.14 ? 0.7615 : vdd < 1.26 ? 0.7615 : 0.8062}
.nodeset v(xbias.fdiode)={vdd < 1.14 ? 0.2135 : vdd < 1.26 ? 0.2135 : 0.1503}
.nodeset v(xbias.ftail)={vdd < 1.14 ? 0.7535 : vdd < 1.26 ? 0.7535 : 0.7369}
.nodeset v(xbias.gdiode)={vdd < 1.14 ? 0.1307 : vdd < 1.26 ? 0.1307 : 0.0811}
.nodeset v(xbias.gsrc)={vdd < 1.14 ? 0.5979 : vdd < 1.26 ? 0.5979 : 0.6534}
.nodeset v(xbias.gtail)={vdd < 1.14 ? 0.7891 : vdd < 1.26 ? 0.7891 : 0.7690}
.nodeset v(xbias.ldiode)={vdd < 1.14 ? 0.1310 : vdd < 1.26 ? 0.1310 : 0.0813}
.nodeset v(xbias.lsrc)={vdd < 1.14 ? 0.4442 : vdd < 1.26 ? 0.4442 : 0.4925}
.nodeset v(xbias.ltail)={vdd < 1.14 ? 0.6353 : vdd < 1.26 ? 0.6353 : 0.6085}
.nodeset v(xbias.midb)={vdd < 1.14 ? 0.8233 : vdd < 1.26 ? 0.8233 : 1.0022}
.nodeset v(xbias.ncore)={vdd < 1.14 ? 0.2154 : vdd < 1.26 ? 0.2154 : 0.1532}
.nodeset v(xbias.pcore)={vdd < 1.14 ? 0.8255 : vdd < 1.26 ? 0.8255 : 1.0062}
.nodeset v(xbias.r1)={vdd < 1.14 ? 0.0655 : vdd < 1.26 ? 0.0655 : 0.0809}
.nodeset v(xbias.r2)={vdd < 1.14 ? 0.0562 : vdd < 1.26 ? 0.0562 : 0.0693}
.nodeset v(xbias.r3)={vdd < 1.14 ? 0.0468 : vdd < 1.26 ? 0.0468 : 0.0578}
.nodeset v(xbias.r4)={vdd < 1.14 ? 0.0374 : vdd < 1.26 ? 0.0374 : 0.0462}
.nodeset v(xbias.r5)={vdd < 1.14 ? 0.0281 : vdd < 1.26 ? 0.0281 : 0.0347}
.nodeset v(xbias.r6)={vdd < 1.14 ? 0.0187 : vdd < 1.26 ? 0.0187 : 0.0231}
.nodeset v(xbias.r7)={vdd < 1.14 ? 0.0094 : vdd < 1.26 ? 0.0094 : 0.0116}
.nodeset v(xbias.rtop)={vdd < 1.14 ? 0.0749 : vdd < 1.26 ? 0.0749 : 0.0924}
.nodeset v(xbias.srcaa)={vdd < 1.14 ? 0.7364 : vdd < 1.26 ? 0.7364 : 0.5502}
.nodeset v(xbias.srcax)={vdd < 1.14 ? 0.7495 : vdd < 1.26 ? 0.7495 : 0.7008}
.nodeset v(xbias.srcbb)={vdd < 1.14 ? 0.7764 : vdd < 1.26 ? 0.7764 : 0.9131}
.nodeset v(xbias.srcbx)={vdd < 1.14 ? 0.7540 : vdd < 1.26 ? 0.7540 : 0.7528}
.nodeset v(xbias.stacka)={vdd < 1.14 ? 0.4298 : vdd < 1.26 ? 0.4298 : 0.2980}
.nodeset v(xbias.stackb)={vdd < 1.14 ? 0.4745 : vdd < 1.26 ? 0.4745 : 0.7164}
.nodeset v(xbias.stackbc)={vdd < 1.14 ? 0.2460 : vdd < 1.26 ? 0.2460 : 0.2038}
.nodeset v(xbias.start)={vdd < 1.14 ? 0.0001 : vdd < 1.26 ? 0.0001 : 0.0009}
.nodeset v(xbias.sumin)={vdd < 1.14 ? 0.1969 : vdd < 1.26 ? 0.1969 : 0.1429}
.nodeset v(xbias.trickle)={vdd < 1.14 ? 0.9276 : vdd < 1.26 ? 0.9276 : 1.1624}
.nodeset v(xbias.up1)={vdd < 1.14 ? 0.8523 : vdd < 1.26 ? 0.8523 : 0.9402}
.nodeset v(xbias.up2)={vdd < 1.14 ? 0.4523 : vdd < 1.26 ? 0.4523 : 0.5002}
.nodeset v(xbias.vbpc)={vdd < 1.14 ? 0.2565 : vdd < 1.26 ? 0.2565 : 0.2102}
.nodeset v(xbias.vgcopy)={vdd < 1.14 ? 0.4458 : vdd < 1.26 ? 0.4458 : 0.4992}
.nodeset v(xlna.cmo)={vdd < 1.14 ? 0.2728 : vdd < 1.26 ? 0.2728 : 0.2443}
.nodeset v(xlna.gate_n)={vdd < 1.14 ? 0.4284 : vdd < 1.26 ? 0.4284 : 0.3465}
.nodeset v(xlna.gate_p)={vdd < 1.14 ? 0.4284 : vdd < 1.26 ? 0.4284 : 0.3465}
.nodeset v(xlna.s1n)={vdd < 1.14 ? 0.4275 : vdd < 1.26 ? 0.4275 : 0.5223}
.nodeset v(xlna.s1p)={vdd < 1.14 ? 0.4275 : vdd < 1.26 ? 0.4275 : 0.5223}
.nodeset v(xlna.xcmfb.sense)={vdd < 1.14 ? 0.2778 : vdd < 1.26 ? 0.2778 : 0.2523}
.nodeset v(xlna.xcmfb.ta)={vdd < 1.14 ? 0.8129 : vdd < 1.26 ? 0.8129 : 0.8142}
.nodeset v(xlna.xcmfb.tb)={vdd < 1.14 ? 0.8131 : vdd < 1.26 ? 0.8131 : 0.8143}
.nodeset v(xlna.xnet.xrn.gate_a)={vdd < 1.14 ? 0.3009 : vdd < 1.26 ? 0.3009 : 0.4822}
.nodeset v(xlna.xnet.xrn.gate_b)={vdd < 1.14 ? 0.3010 : vdd < 1.26 ? 0.3010 : 0.4827}
.nodeset v(xlna.xnet.xrn.gate_mid)={vdd < 1.14 ? 0.3024 : vdd < 1.26 ? 0.3024 : 0.4823}
.nodeset v(xlna.xnet.xrn.inner_a)={vdd < 1.14 ? 0.4319 : vdd < 1.26 ? 0.4319 : 0.4348}
.nodeset v(xlna.xnet.xrn.inner_b)={vdd < 1.14 ? 0.4391 : vdd < 1.26 ? 0.4391 : 0.4829}
.nodeset v(xlna.xnet.xrn.mid)={vdd < 1.14 ? 0.4356 : vdd < 1.26 ? 0.4356 : 0.4677}
.nodeset v(xlna.xnet.xrp.gate_a)={vdd < 1.14 ? 0.3009 : vdd < 1.26 ? 0.3009 : 0.4822}
.nodeset v(xlna.xnet.xrp.gate_b)={vdd < 1.14 ? 0.3009 : vdd < 1.26 ? 0.3009 : 0.4828}
.nodeset v(xlna.xnet.xrp.gate_mid)={vdd < 1.14 ? 0.3024 : vdd < 1.26 ? 0.3024 : 0.4823}
.nodeset v(xlna.xnet.xrp.inner_a)={vdd < 1.14 ? 0.4320 : vdd < 1.26 ? 0.4320 : 0.4350}
.nodeset v(xlna.xnet.xrp.inner_b)={vdd < 1.14 ? 0.4393 : vdd < 1.26 ? 0.4393 : 0.4832}
.nodeset v(xlna.xnet.xrp.mid)={vdd < 1.14 ? 0.4357 : vdd < 1.26 ? 0.4357 : 0.4680}
.nodeset v(xlna.xota.alarm)={vdd < 1.14 ? 0.7850 : vdd < 1.26 ? 0.7850 : 0.0441}
.nodeset v(xlna.xota.ns)={vdd < 1.14 ? 0.2371 : vdd < 1.26 ? 0.2371 : 0.2234}
.nodeset v(xlna.xota.ps)={vdd < 1.14 ? 0.7859 : vdd < 1.26 ? 0.7859 : 0.6419}
.nodeset v(xlna.xota.rescue)={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.2706}
.nodeset v(xlna.xota.t2)={vdd < 1.14 ? 0.7542 : vdd < 1.26 ? 0.7542 : 0.7827}
.nodeset v(xlna.xota.zn)={vdd < 1.14 ? 0.4275 : vdd < 1.26 ? 0.4275 : 0.5223}
.nodeset v(xlna.xota.zp)={vdd < 1.14 ? 0.4275 : vdd < 1.26 ? 0.4275 : 0.5223}
.nodeset v(xlna.xservo.dref)={vdd < 1.14 ? 0.0273 : vdd < 1.26 ? 0.0273 : 0.0002}
.nodeset v(xlna.xservo.dsen)={vdd < 1.14 ? 0.0546 : vdd < 1.26 ? 0.0546 : 0.0157}
.nodeset v(xlna.xservo.dsrc)={vdd < 1.14 ? 1.0455 : vdd < 1.26 ? 1.0455 : 1.2097}
.nodeset v(xlna.xservo.ts)={vdd < 1.14 ? 0.8011 : vdd < 1.26 ? 0.8011 : 0.7035}
.nodeset v(cmc)={vdd < 1.14 ? 0.2218 : vdd < 1.26 ? 0.2218 : 0.1642}
.nodeset v(sum_n)={vdd < 1.14 ? 0.6103 : vdd < 1.26 ? 0.6103 : 0.6934}
.nodeset v(sum_p)={vdd < 1.14 ? 0.6103 : vdd < 1.26 ? 0.6103 : 0.6934}
.nodeset v(xcmfb.ref)={vdd < 1.14 ? 0.8239 : vdd < 1.26 ? 0.8239 : 0.9957}
.nodeset v(xcmfb.sense)={vdd < 1.14 ? 0.8171 : vdd < 1.26 ? 0.8171 : 0.9916}
.nodeset v(xcmfb.tail1)={vdd < 1.14 ? 0.3199 : vdd < 1.26 ? 0.3199 : 0.4115}
.nodeset v(xcmfb.tail2)={vdd < 1.14 ? 0.3199 : vdd < 1.26 ? 0.3199 : 0.4115}
.nodeset v(xnet.p1n)={vdd < 1.14 ? 0.4452 : vdd < 1.26 ? 0.4452 : 0.4947}
.nodeset v(xnet.p1p)={vdd < 1.14 ? 0.4452 : vdd < 1.26 ? 0.4452 : 0.4944}
.nodeset v(xnet.p2an)={vdd < 1.14 ? 0.4452 : vdd < 1.26 ? 0.4452 : 0.4947}
.nodeset v(xnet.p2ap)={vdd < 1.14 ? 0.4452 : vdd < 1.26 ? 0.4452 : 0.4944}
.nodeset v(xnet.p2bn)={vdd < 1.14 ? 0.4452 : vdd < 1.26 ? 0.4452 : 0.4947}
.nodeset v(xnet.p2bp)={vdd < 1.14 ? 0.4452 : vdd < 1.26 ? 0.4452 : 0.4944}
.nodeset v(xnet.p3an)={vdd < 1.14 ? 0.4452 : vdd < 1.26 ? 0.4452 : 0.4947}
.nodeset v(xnet.p3ap)={vdd < 1.14 ? 0.4452 : vdd < 1.26 ? 0.4452 : 0.4944}
.nodeset v(xnet.p3bn)={vdd < 1.14 ? 0.4452 : vdd < 1.26 ? 0.4452 : 0.4947}
.nodeset v(xnet.p3bp)={vdd < 1.14 ? 0.4452 : vdd < 1.26 ? 0.4452 : 0.4944}
.nodeset v(xnet.p3cn)={vdd < 1.14 ? 0.4452 : vdd < 1.26 ? 0.4452 : 0.4947}
.nodeset v(xnet.p3cp)={vdd < 1.14 ? 0.4452 : vdd < 1.26 ? 0.4452 : 0.4944}
.nodeset v(xnet.p3dn)={vdd < 1.14 ? 0.4452 : vdd < 1.26 ? 0.4452 : 0.4947}
.nodeset v(xnet.p3dp)={vdd < 1.14 ? 0.4452 : vdd < 1.26 ? 0.4452 : 0.4944}
.nodeset v(xnet.xrfn.gate_a)={vdd < 1.14 ? 0.3728 : vdd < 1.26 ? 0.3728 : 0.5457}
.nodeset v(xnet.xrfn.gate_b)={vdd < 1.14 ? 0.3728 : vdd < 1.26 ? 0.3728 : 0.5454}
.nodeset v(xnet.xrfn.gate_mid)={vdd < 1.14 ? 0.3769 : vdd < 1.26 ? 0.3769 : 0.5477}
.nodeset v(xnet.xrfn.inner_a)={vdd < 1.14 ? 0.6096 : vdd < 1.26 ? 0.6096 : 0.6879}
.nodeset v(xnet.xrfn.inner_b)={vdd < 1.14 ? 0.6079 : vdd < 1.26 ? 0.6079 : 0.6735}
.nodeset v(xnet.xrfn.mid)={vdd < 1.14 ? 0.6087 : vdd < 1.26 ? 0.6087 : 0.6815}
.nodeset v(xnet.xrfp.gate_a)={vdd < 1.14 ? 0.3728 : vdd < 1.26 ? 0.3728 : 0.5457}
.nodeset v(xnet.xrfp.gate_b)={vdd < 1.14 ? 0.3727 : vdd < 1.26 ? 0.3727 : 0.5454}
.nodeset v(xnet.xrfp.gate_mid)={vdd < 1.14 ? 0.3768 : vdd < 1.26 ? 0.3768 : 0.5477}
.nodeset v(xnet.xrfp.inner_a)={vdd < 1.14 ? 0.6096 : vdd < 1.26 ? 0.6096 : 0.6879}
.nodeset v(xnet.xrfp.inner_b)={vdd < 1.14 ? 0.6079 : vdd < 1.26 ? 0.6079 : 0.6735}
.nodeset v(xnet.xrfp.mid)={vdd < 1.14 ? 0.6087 : vdd < 1.26 ? 0.6087 : 0.6815}
.nodeset v(xota.d1n)={vdd < 1.14 ? 0.8778 : vdd < 1.26 ? 0.8778 : 1.0609}
.nodeset v(xota.d1p)={vdd < 1.14 ? 0.8778 : vdd < 1.26 ? 0.8778 : 1.0609}
.nodeset v(xota.tail)={vdd < 1.14 ? 0.4931 : vdd < 1.26 ? 0.4931 : 0.6406}
