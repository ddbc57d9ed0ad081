* ============================================================================
* cmfb_nodeset.sp    Loop bench operating-point hints (generated)
* ============================================================================
*
* Written by tools/make_nodeset.py from the end of a typical-corner wake-up.
* Run `make nodeset` after a change of the filter's nodes.

.nodeset v(lpp)=1.0291
.nodeset v(lpn)=1.0291
.nodeset v(xb1.pdb)={vdd-0.0000}
.nodeset v(xb2.pdb)={vdd-0.0000}
.nodeset v(xb3.pdb)={vdd-0.0000}
.nodeset v(xb1.preb)={vdd-0.0000}
.nodeset v(xb2.preb)={vdd-0.0000}
.nodeset v(xb3.preb)={vdd-0.0000}
.nodeset v(xb1.tenb)={vdd-0.0000}
.nodeset v(xb2.tenb)={vdd-0.0000}
.nodeset v(xb3.tenb)={vdd-0.0000}
.nodeset v(xb1.tn)=0.0000
.nodeset v(xb2.tn)=0.0000
.nodeset v(xb3.tn)=0.0000
.nodeset v(xb1.ten)=0.0000
.nodeset v(xb2.ten)=0.0000
.nodeset v(xb3.ten)=0.0000
.nodeset v(vbn1)=0.9200
.nodeset v(vbn2)=0.9200
.nodeset v(vbn3)=0.9200
.nodeset v(vbp1)={vdd-1.0764}
.nodeset v(vbp2)={vdd-1.0764}
.nodeset v(vbp3)={vdd-1.0764}
.nodeset v(xb1.vcg)={vdd-1.3137}
.nodeset v(xb2.vcg)={vdd-1.3137}
.nodeset v(xb3.vcg)={vdd-1.3137}
.nodeset v(xb1.vcr)=1.0318
.nodeset v(xb2.vcr)=1.0318
.nodeset v(xb3.vcr)=1.0318
.nodeset v(vcm1)=1.0437
.nodeset v(vcm2)=1.0437
.nodeset v(vcm3)=1.0437
.nodeset v(xb1.xrcm.dt)=0.0000
.nodeset v(xb2.xrcm.dt)=0.0000
.nodeset v(xb3.xrcm.dt)=0.0000
.nodeset v(xb1.rb1)={vdd-0.0138}
.nodeset v(xb2.rb1)={vdd-0.0138}
.nodeset v(xb3.rb1)={vdd-0.0138}
.nodeset v(xb1.xrb1.dt)=0.0000
.nodeset v(xb2.xrb1.dt)=0.0000
.nodeset v(xb3.xrb1.dt)=0.0000
.nodeset v(xb1.rb2)={vdd-0.0276}
.nodeset v(xb2.rb2)={vdd-0.0276}
.nodeset v(xb3.rb2)={vdd-0.0276}
.nodeset v(xb1.xrb2.dt)=0.0000
.nodeset v(xb2.xrb2.dt)=0.0000
.nodeset v(xb3.xrb2.dt)=0.0000
.nodeset v(xb1.rb3)={vdd-0.0414}
.nodeset v(xb2.rb3)={vdd-0.0414}
.nodeset v(xb3.rb3)={vdd-0.0414}
.nodeset v(xb1.xrb3.dt)=0.0000
.nodeset v(xb2.xrb3.dt)=0.0000
.nodeset v(xb3.xrb3.dt)=0.0000
.nodeset v(xb1.rb4)={vdd-0.0552}
.nodeset v(xb2.rb4)={vdd-0.0552}
.nodeset v(xb3.rb4)={vdd-0.0552}
.nodeset v(xb1.xrb4.dt)=0.0000
.nodeset v(xb2.xrb4.dt)=0.0000
.nodeset v(xb3.xrb4.dt)=0.0000
.nodeset v(xb1.rb5)={vdd-0.0690}
.nodeset v(xb2.rb5)={vdd-0.0690}
.nodeset v(xb3.rb5)={vdd-0.0690}
.nodeset v(xb1.xrb5.dt)=0.0000
.nodeset v(xb2.xrb5.dt)=0.0000
.nodeset v(xb3.xrb5.dt)=0.0000
.nodeset v(xb1.rb6)={vdd-0.0828}
.nodeset v(xb2.rb6)={vdd-0.0828}
.nodeset v(xb3.rb6)={vdd-0.0828}
.nodeset v(xb1.xrb6.dt)=0.0000
.nodeset v(xb2.xrb6.dt)=0.0000
.nodeset v(xb3.xrb6.dt)=0.0000
.nodeset v(xb1.rb7)={vdd-0.0965}
.nodeset v(xb2.rb7)={vdd-0.0965}
.nodeset v(xb3.rb7)={vdd-0.0965}
.nodeset v(xb1.xrb7.dt)=0.0000
.nodeset v(xb2.xrb7.dt)=0.0000
.nodeset v(xb3.xrb7.dt)=0.0000
.nodeset v(vbc1)={vdd-0.9320}
.nodeset v(vbc2)={vdd-0.9320}
.nodeset v(vbc3)={vdd-0.9320}
.nodeset v(xb1.rbx)={vdd-0.0000}
.nodeset v(xb2.rbx)={vdd-0.0000}
.nodeset v(xb3.rbx)={vdd-0.0000}
.nodeset v(xb1.xrbx.dt)=0.0000
.nodeset v(xb2.xrbx.dt)=0.0000
.nodeset v(xb3.xrbx.dt)=0.0000
.nodeset v(xb1.bx)={vdd-0.0000}
.nodeset v(xb2.bx)={vdd-0.0000}
.nodeset v(xb3.bx)={vdd-0.0000}
.nodeset v(xb1.nx)=0.0000
.nodeset v(xb2.nx)=0.0000
.nodeset v(xb3.nx)=0.0000
.nodeset v(xb1.rbt)={vdd-0.0000}
.nodeset v(xb2.rbt)={vdd-0.0000}
.nodeset v(xb3.rbt)={vdd-0.0000}
.nodeset v(xb1.xrbt.dt)=0.0000
.nodeset v(xb2.xrbt.dt)=0.0000
.nodeset v(xb3.xrbt.dt)=0.0000
.nodeset v(vbct1)={vdd-0.0000}
.nodeset v(vbct2)={vdd-0.0000}
.nodeset v(vbct3)={vdd-0.0000}
.nodeset v(xb1.nt)=0.0000
.nodeset v(xb2.nt)=0.0000
.nodeset v(xb3.nt)=0.0000
.nodeset v(vcp1)=1.0762
.nodeset v(vcp2)=1.0762
.nodeset v(vcp3)=1.0762
.nodeset v(xb1.rcp)=0.0043
.nodeset v(xb2.rcp)=0.0043
.nodeset v(xb3.rcp)=0.0043
.nodeset v(vcn1)=1.5391
.nodeset v(vcn2)=1.5391
.nodeset v(vcn3)=1.5391
.nodeset v(xb1.kcn)=0.6674
.nodeset v(xb2.kcn)=0.6674
.nodeset v(xb3.kcn)=0.6674
.nodeset v(xb1.xrcn.dt)=0.0000
.nodeset v(xb2.xrcn.dt)=0.0000
.nodeset v(xb3.xrcn.dt)=0.0000
.nodeset v(xg1.enab)=-0.0000
.nodeset v(xg1.enbb)=-0.0000
.nodeset v(xg1.preab)={vdd-0.0000}
.nodeset v(xg1.xpa.mid)=0.0000
.nodeset v(xg1.prebb)={vdd-0.0000}
.nodeset v(xg1.xpb.mid)=0.0000
.nodeset v(xg1.prea)=0.0000
.nodeset v(xg1.preb)=0.0000
.nodeset v(xg1.xap.rc)={vdd-0.0957}
.nodeset v(xg1.xap.xrc.dt)=0.0000
.nodeset v(xg1.sap)=1.4411
.nodeset v(xg1.xap.gc)={vdd-0.9334}
.nodeset v(xg1.xap.rr)={vdd-0.0942}
.nodeset v(xg1.xap.xrr.dt)=0.0000
.nodeset v(xg1.xap.cr)={vdd-1.0027}
.nodeset v(n1p)=1.0222
.nodeset v(xg1.xap.xcc.1)=0.6000
.nodeset v(xg1.xap.gm)={vdd-0.9321}
.nodeset v(xg1.xap.xrb.dt)=0.0000
.nodeset v(xg1.xap.x)=0.6180
.nodeset v(xg1.xap.gn)=1.2897
.nodeset v(xg1.xap.dn1)=0.2250
.nodeset v(xg1.xap.xrd1.dt)=0.0000
.nodeset v(xg1.xap.kn)=0.6504
.nodeset v(xg1.xap.dn2)=0.2254
.nodeset v(xg1.xap.xrd2.dt)=0.0000
.nodeset v(xg1.xap.fb)=1.4653
.nodeset v(xg1.xap.fr)=1.4537
.nodeset v(xg1.xan.rc)={vdd-0.0957}
.nodeset v(xg1.xan.xrc.dt)=0.0000
.nodeset v(xg1.san)=1.4411
.nodeset v(xg1.xan.gc)={vdd-0.9334}
.nodeset v(xg1.xan.rr)={vdd-0.0942}
.nodeset v(xg1.xan.xrr.dt)=0.0000
.nodeset v(xg1.xan.cr)={vdd-1.0027}
.nodeset v(n1n)=1.0222
.nodeset v(xg1.xan.xcc.1)=0.6000
.nodeset v(xg1.xan.gm)={vdd-0.9321}
.nodeset v(xg1.xan.xrb.dt)=0.0000
.nodeset v(xg1.xan.x)=0.6180
.nodeset v(xg1.xan.gn)=1.2897
.nodeset v(xg1.xan.dn1)=0.2250
.nodeset v(xg1.xan.xrd1.dt)=0.0000
.nodeset v(xg1.xan.kn)=0.6504
.nodeset v(xg1.xan.dn2)=0.2254
.nodeset v(xg1.xan.xrd2.dt)=0.0000
.nodeset v(xg1.xan.fb)=1.4653
.nodeset v(xg1.xan.fr)=1.4537
.nodeset v(xg1.xrsa.dt)=0.0000
.nodeset v(xg1.xcsa.1)=1.4411
.nodeset v(xg1.xbp.rc)={vdd-0.0956}
.nodeset v(xg1.xbp.xrc.dt)=0.0000
.nodeset v(xg1.sbp)={vdd-1.4390}
.nodeset v(xg1.xbp.gc)={vdd-0.9350}
.nodeset v(xg1.xbp.rr)={vdd-0.0948}
.nodeset v(xg1.xbp.xrr.dt)=0.0000
.nodeset v(xg1.xbp.cr)={vdd-1.0021}
.nodeset v(xg1.xbp.xcc.1)=1.0222
.nodeset v(xg1.xbp.gm)={vdd-0.9321}
.nodeset v(xg1.xbp.xrb.dt)=0.0000
.nodeset v(xg1.xbp.x)=0.6180
.nodeset v(xg1.xbp.gn)=1.2891
.nodeset v(xg1.xbp.dn1)=0.2247
.nodeset v(xg1.xbp.xrd1.dt)=0.0000
.nodeset v(xg1.xbp.kn)=0.6505
.nodeset v(xg1.xbp.dn2)=0.2252
.nodeset v(xg1.xbp.xrd2.dt)=0.0000
.nodeset v(xg1.xbp.fb)=1.4652
.nodeset v(xg1.xbp.fr)=1.4537
.nodeset v(xg1.xbn.rc)={vdd-0.0956}
.nodeset v(xg1.xbn.xrc.dt)=0.0000
.nodeset v(xg1.sbn)={vdd-1.4390}
.nodeset v(xg1.xbn.gc)={vdd-0.9350}
.nodeset v(xg1.xbn.rr)={vdd-0.0948}
.nodeset v(xg1.xbn.xrr.dt)=0.0000
.nodeset v(xg1.xbn.cr)={vdd-1.0021}
.nodeset v(xg1.xbn.xcc.1)=1.0222
.nodeset v(xg1.xbn.gm)={vdd-0.9321}
.nodeset v(xg1.xbn.xrb.dt)=0.0000
.nodeset v(xg1.xbn.x)=0.6180
.nodeset v(xg1.xbn.gn)=1.2891
.nodeset v(xg1.xbn.dn1)=0.2247
.nodeset v(xg1.xbn.xrd1.dt)=0.0000
.nodeset v(xg1.xbn.kn)=0.6505
.nodeset v(xg1.xbn.dn2)=0.2252
.nodeset v(xg1.xbn.xrd2.dt)=0.0000
.nodeset v(xg1.xbn.fb)=1.4652
.nodeset v(xg1.xbn.fr)=1.4537
.nodeset v(xg1.xrsb.dt)=0.0000
.nodeset v(xg1.xcsb.1)={vdd-1.4390}
.nodeset v(x1)=0.8896
.nodeset v(y1)=0.8896
.nodeset v(xg1.sp)={vdd-1.0317}
.nodeset v(xg1.sn)={vdd-1.0317}
.nodeset v(xcm1.enb)=0.0000
.nodeset v(xcm1.sp1)=1.0222
.nodeset v(xcm1.xrsp1.dt)=0.0000
.nodeset v(xcm1.sp2)=1.0222
.nodeset v(xcm1.xrsp2.dt)=0.0000
.nodeset v(xcm1.sp3)=1.0222
.nodeset v(xcm1.xrsp3.dt)=0.0000
.nodeset v(xcm1.sense)=1.0222
.nodeset v(xcm1.xrsp4.dt)=0.0000
.nodeset v(xcm1.sn1)=1.0222
.nodeset v(xcm1.xrsn1.dt)=0.0000
.nodeset v(xcm1.sn2)=1.0222
.nodeset v(xcm1.xrsn2.dt)=0.0000
.nodeset v(xcm1.sn3)=1.0222
.nodeset v(xcm1.xrsn3.dt)=0.0000
.nodeset v(xcm1.xrsn4.dt)=0.0000
.nodeset v(xcm1.xcfp.1)=1.0222
.nodeset v(xcm1.xcfn.1)=1.0222
.nodeset v(xcm1.vpb)={vdd-1.1766}
.nodeset v(xcm1.s1)={vdd-1.2771}
.nodeset v(xcm1.s2)={vdd-1.2600}
.nodeset v(xcm1.d1)=0.9152
.nodeset v(xcm1.xrdeg.dt)=0.0000
.nodeset v(xcm1.mo)={vdd-1.4031}
.nodeset v(xg2.enab)=0.0000
.nodeset v(xg2.enbb)=0.0000
.nodeset v(xg2.preab)={vdd-0.0000}
.nodeset v(xg2.xpa.mid)=0.0000
.nodeset v(xg2.prebb)={vdd-0.0000}
.nodeset v(xg2.xpb.mid)=0.0000
.nodeset v(xg2.prea)=-0.0000
.nodeset v(xg2.preb)=-0.0000
.nodeset v(xg2.xap.rc)={vdd-0.0928}
.nodeset v(xg2.xap.xrc.dt)=0.0000
.nodeset v(xg2.sap)={vdd-1.4429}
.nodeset v(xg2.xap.gc)={vdd-0.9275}
.nodeset v(xg2.xap.rr)={vdd-0.0920}
.nodeset v(xg2.xap.xrr.dt)=0.0000
.nodeset v(xg2.xap.cr)={vdd-1.0050}
.nodeset v(bpp)=1.0290
.nodeset v(xg2.xap.xcc.1)=1.0222
.nodeset v(xg2.xap.gm)={vdd-0.9320}
.nodeset v(xg2.xap.xrb.dt)=0.0000
.nodeset v(xg2.xap.x)=0.6176
.nodeset v(xg2.xap.gn)=1.2749
.nodeset v(xg2.xap.dn1)=0.2183
.nodeset v(xg2.xap.xrd1.dt)=0.0000
.nodeset v(xg2.xap.kn)=0.6525
.nodeset v(xg2.xap.dn2)=0.2187
.nodeset v(xg2.xap.xrd2.dt)=0.0000
.nodeset v(xg2.xap.fb)=1.4635
.nodeset v(xg2.xap.fr)=1.4538
.nodeset v(xg2.xan.rc)={vdd-0.0928}
.nodeset v(xg2.xan.xrc.dt)=0.0000
.nodeset v(xg2.san)={vdd-1.4429}
.nodeset v(xg2.xan.gc)={vdd-0.9275}
.nodeset v(xg2.xan.rr)={vdd-0.0920}
.nodeset v(xg2.xan.xrr.dt)=0.0000
.nodeset v(xg2.xan.cr)={vdd-1.0050}
.nodeset v(bpn)=1.0290
.nodeset v(xg2.xan.xcc.1)=1.0222
.nodeset v(xg2.xan.gm)={vdd-0.9320}
.nodeset v(xg2.xan.xrb.dt)=0.0000
.nodeset v(xg2.xan.x)=0.6176
.nodeset v(xg2.xan.gn)=1.2749
.nodeset v(xg2.xan.dn1)=0.2183
.nodeset v(xg2.xan.xrd1.dt)=0.0000
.nodeset v(xg2.xan.kn)=0.6525
.nodeset v(xg2.xan.dn2)=0.2187
.nodeset v(xg2.xan.xrd2.dt)=0.0000
.nodeset v(xg2.xan.fb)=1.4635
.nodeset v(xg2.xan.fr)=1.4538
.nodeset v(xg2.xrsa.dt)=0.0000
.nodeset v(xg2.xcsa.1)={vdd-1.4429}
.nodeset v(xg2.xbp.rc)={vdd-0.0896}
.nodeset v(xg2.xbp.xrc.dt)=0.0000
.nodeset v(xg2.sbp)={vdd-1.4405}
.nodeset v(xg2.xbp.gc)={vdd-0.9191}
.nodeset v(xg2.xbp.rr)={vdd-0.0888}
.nodeset v(xg2.xbp.xrr.dt)=0.0000
.nodeset v(xg2.xbp.cr)={vdd-1.0083}
.nodeset v(xg2.xbp.xcc.1)=1.0291
.nodeset v(xg2.xbp.gm)={vdd-0.9320}
.nodeset v(xg2.xbp.xrb.dt)=0.0000
.nodeset v(xg2.xbp.x)=0.6172
.nodeset v(xg2.xbp.gn)=1.2589
.nodeset v(xg2.xbp.dn1)=0.2111
.nodeset v(xg2.xbp.xrd1.dt)=0.0000
.nodeset v(xg2.xbp.kn)=0.6545
.nodeset v(xg2.xbp.dn2)=0.2116
.nodeset v(xg2.xbp.xrd2.dt)=0.0000
.nodeset v(xg2.xbp.fb)=1.4619
.nodeset v(xg2.xbp.fr)=1.4538
.nodeset v(xg2.xbn.rc)={vdd-0.0896}
.nodeset v(xg2.xbn.xrc.dt)=0.0000
.nodeset v(xg2.sbn)={vdd-1.4405}
.nodeset v(xg2.xbn.gc)={vdd-0.9191}
.nodeset v(xg2.xbn.rr)={vdd-0.0888}
.nodeset v(xg2.xbn.xrr.dt)=0.0000
.nodeset v(xg2.xbn.cr)={vdd-1.0083}
.nodeset v(xg2.xbn.xcc.1)=1.0291
.nodeset v(xg2.xbn.gm)={vdd-0.9320}
.nodeset v(xg2.xbn.xrb.dt)=0.0000
.nodeset v(xg2.xbn.x)=0.6172
.nodeset v(xg2.xbn.gn)=1.2589
.nodeset v(xg2.xbn.dn1)=0.2111
.nodeset v(xg2.xbn.xrd1.dt)=0.0000
.nodeset v(xg2.xbn.kn)=0.6545
.nodeset v(xg2.xbn.dn2)=0.2116
.nodeset v(xg2.xbn.xrd2.dt)=0.0000
.nodeset v(xg2.xbn.fb)=1.4619
.nodeset v(xg2.xbn.fr)=1.4538
.nodeset v(xg2.xrsb.dt)=0.0000
.nodeset v(xg2.xcsb.1)={vdd-1.4405}
.nodeset v(x2)=0.9002
.nodeset v(y2)=0.9002
.nodeset v(xg2.sp)={vdd-1.0317}
.nodeset v(xg2.sn)={vdd-1.0317}
.nodeset v(xg3.enab)=0.0000
.nodeset v(xg3.enbb)={vdd-0.0000}
.nodeset v(xg3.preab)={vdd-0.0000}
.nodeset v(xg3.xpa.mid)=0.0000
.nodeset v(xg3.prebb)={vdd-0.0000}
.nodeset v(xg3.xpb.mid)=1.5123
.nodeset v(xg3.prea)=-0.0000
.nodeset v(xg3.preb)=0.0000
.nodeset v(xg3.xap.rc)={vdd-0.0926}
.nodeset v(xg3.xap.xrc.dt)=0.0000
.nodeset v(xg3.sap)={vdd-1.4363}
.nodeset v(xg3.xap.gc)={vdd-0.9272}
.nodeset v(xg3.xap.rr)={vdd-0.0918}
.nodeset v(xg3.xap.xrr.dt)=0.0000
.nodeset v(xg3.xap.cr)={vdd-1.0051}
.nodeset v(xg3.xap.xcc.1)=1.0290
.nodeset v(xg3.xap.gm)={vdd-0.9320}
.nodeset v(xg3.xap.xrb.dt)=0.0000
.nodeset v(xg3.xap.x)=0.6176
.nodeset v(xg3.xap.gn)=1.2742
.nodeset v(xg3.xap.dn1)=0.2180
.nodeset v(xg3.xap.xrd1.dt)=0.0000
.nodeset v(xg3.xap.kn)=0.6525
.nodeset v(xg3.xap.dn2)=0.2184
.nodeset v(xg3.xap.xrd2.dt)=0.0000
.nodeset v(xg3.xap.fb)=1.4634
.nodeset v(xg3.xap.fr)=1.4538
.nodeset v(xg3.xan.rc)={vdd-0.0926}
.nodeset v(xg3.xan.xrc.dt)=0.0000
.nodeset v(xg3.san)={vdd-1.4363}
.nodeset v(xg3.xan.gc)={vdd-0.9272}
.nodeset v(xg3.xan.rr)={vdd-0.0918}
.nodeset v(xg3.xan.xrr.dt)=0.0000
.nodeset v(xg3.xan.cr)={vdd-1.0051}
.nodeset v(xg3.xan.xcc.1)=1.0290
.nodeset v(xg3.xan.gm)={vdd-0.9320}
.nodeset v(xg3.xan.xrb.dt)=0.0000
.nodeset v(xg3.xan.x)=0.6176
.nodeset v(xg3.xan.gn)=1.2742
.nodeset v(xg3.xan.dn1)=0.2180
.nodeset v(xg3.xan.xrd1.dt)=0.0000
.nodeset v(xg3.xan.kn)=0.6525
.nodeset v(xg3.xan.dn2)=0.2184
.nodeset v(xg3.xan.xrd2.dt)=0.0000
.nodeset v(xg3.xan.fb)=1.4634
.nodeset v(xg3.xan.fr)=1.4538
.nodeset v(xg3.xrsa.dt)=0.0000
.nodeset v(xg3.xcsa.1)={vdd-1.4363}
.nodeset v(xg3.xbp.rc)={vdd-0.0000}
.nodeset v(xg3.xbp.xrc.dt)=0.0000
.nodeset v(xg3.sbp)=1.2431
.nodeset v(xg3.xbp.gc)={vdd-0.0000}
.nodeset v(xg3.xbp.rr)={vdd-0.0000}
.nodeset v(xg3.xbp.xrr.dt)=0.0000
.nodeset v(xg3.xbp.cr)={vdd-1.4395}
.nodeset v(xg3.xbp.xcc.1)=1.0437
.nodeset v(xg3.xbp.gm)={vdd-0.0000}
.nodeset v(xg3.xbp.xrb.dt)=0.0000
.nodeset v(xg3.xbp.x)=0.0000
.nodeset v(xg3.xbp.gn)=0.0000
.nodeset v(xg3.xbp.dn1)=-0.0000
.nodeset v(xg3.xbp.xrd1.dt)=0.0000
.nodeset v(xg3.xbp.kn)=1.0755
.nodeset v(xg3.xbp.dn2)=0.0000
.nodeset v(xg3.xbp.xrd2.dt)=0.0000
.nodeset v(xg3.xbp.fb)={vdd-0.0000}
.nodeset v(xg3.xbp.fr)={vdd-0.0000}
.nodeset v(xg3.xbn.rc)={vdd-0.0000}
.nodeset v(xg3.xbn.xrc.dt)=0.0000
.nodeset v(xg3.sbn)=1.2431
.nodeset v(xg3.xbn.gc)={vdd-0.0000}
.nodeset v(xg3.xbn.rr)={vdd-0.0000}
.nodeset v(xg3.xbn.xrr.dt)=0.0000
.nodeset v(xg3.xbn.cr)={vdd-1.4395}
.nodeset v(xg3.xbn.xcc.1)=1.0437
.nodeset v(xg3.xbn.gm)={vdd-0.0000}
.nodeset v(xg3.xbn.xrb.dt)=0.0000
.nodeset v(xg3.xbn.x)=0.0000
.nodeset v(xg3.xbn.gn)=0.0000
.nodeset v(xg3.xbn.dn1)=-0.0000
.nodeset v(xg3.xbn.xrd1.dt)=0.0000
.nodeset v(xg3.xbn.kn)=1.0755
.nodeset v(xg3.xbn.dn2)=0.0000
.nodeset v(xg3.xbn.xrd2.dt)=0.0000
.nodeset v(xg3.xbn.fb)={vdd-0.0000}
.nodeset v(xg3.xbn.fr)={vdd-0.0000}
.nodeset v(xg3.xrsb.dt)=0.0000
.nodeset v(xg3.xcsb.1)=1.2431
.nodeset v(x3)=0.9003
.nodeset v(y3)=0.9003
.nodeset v(xg3.sp)={vdd-1.0317}
.nodeset v(xg3.sn)={vdd-1.0317}
.nodeset v(xg4.enab)={vdd-0.0000}
.nodeset v(xg4.enbb)=0.0000
.nodeset v(xg4.preab)={vdd-0.0000}
.nodeset v(xg4.xpa.mid)=1.5123
.nodeset v(xg4.prebb)={vdd-0.0000}
.nodeset v(xg4.xpb.mid)=0.0000
.nodeset v(xg4.prea)=0.0000
.nodeset v(xg4.preb)=-0.0000
.nodeset v(xg4.xap.rc)={vdd-0.0000}
.nodeset v(xg4.xap.xrc.dt)=0.0000
.nodeset v(xg4.sap)=1.2431
.nodeset v(xg4.xap.gc)={vdd-0.0000}
.nodeset v(xg4.xap.rr)={vdd-0.0000}
.nodeset v(xg4.xap.xrr.dt)=0.0000
.nodeset v(xg4.xap.cr)={vdd-1.4395}
.nodeset v(xg4.xap.xcc.1)=1.0437
.nodeset v(xg4.xap.gm)={vdd-0.0000}
.nodeset v(xg4.xap.xrb.dt)=0.0000
.nodeset v(xg4.xap.x)=0.0000
.nodeset v(xg4.xap.gn)=0.0000
.nodeset v(xg4.xap.dn1)=-0.0000
.nodeset v(xg4.xap.xrd1.dt)=0.0000
.nodeset v(xg4.xap.kn)=1.0755
.nodeset v(xg4.xap.dn2)=0.0000
.nodeset v(xg4.xap.xrd2.dt)=0.0000
.nodeset v(xg4.xap.fb)={vdd-0.0000}
.nodeset v(xg4.xap.fr)={vdd-0.0000}
.nodeset v(xg4.xan.rc)={vdd-0.0000}
.nodeset v(xg4.xan.xrc.dt)=0.0000
.nodeset v(xg4.san)=1.2431
.nodeset v(xg4.xan.gc)={vdd-0.0000}
.nodeset v(xg4.xan.rr)={vdd-0.0000}
.nodeset v(xg4.xan.xrr.dt)=0.0000
.nodeset v(xg4.xan.cr)={vdd-1.4395}
.nodeset v(xg4.xan.xcc.1)=1.0437
.nodeset v(xg4.xan.gm)={vdd-0.0000}
.nodeset v(xg4.xan.xrb.dt)=0.0000
.nodeset v(xg4.xan.x)=0.0000
.nodeset v(xg4.xan.gn)=0.0000
.nodeset v(xg4.xan.dn1)=-0.0000
.nodeset v(xg4.xan.xrd1.dt)=0.0000
.nodeset v(xg4.xan.kn)=1.0755
.nodeset v(xg4.xan.dn2)=0.0000
.nodeset v(xg4.xan.xrd2.dt)=0.0000
.nodeset v(xg4.xan.fb)={vdd-0.0000}
.nodeset v(xg4.xan.fr)={vdd-0.0000}
.nodeset v(xg4.xrsa.dt)=0.0000
.nodeset v(xg4.xcsa.1)=1.2431
.nodeset v(xg4.xbp.rc)={vdd-0.0932}
.nodeset v(xg4.xbp.xrc.dt)=0.0000
.nodeset v(xg4.sbp)={vdd-1.4354}
.nodeset v(xg4.xbp.gc)={vdd-0.9287}
.nodeset v(xg4.xbp.rr)={vdd-0.0924}
.nodeset v(xg4.xbp.xrr.dt)=0.0000
.nodeset v(xg4.xbp.cr)={vdd-1.0045}
.nodeset v(xg4.xbp.xcc.1)=1.0291
.nodeset v(xg4.xbp.gm)={vdd-0.9320}
.nodeset v(xg4.xbp.xrb.dt)=0.0000
.nodeset v(xg4.xbp.x)=0.6177
.nodeset v(xg4.xbp.gn)=1.2771
.nodeset v(xg4.xbp.dn1)=0.2193
.nodeset v(xg4.xbp.xrd1.dt)=0.0000
.nodeset v(xg4.xbp.kn)=0.6522
.nodeset v(xg4.xbp.dn2)=0.2198
.nodeset v(xg4.xbp.xrd2.dt)=0.0000
.nodeset v(xg4.xbp.fb)=1.4638
.nodeset v(xg4.xbp.fr)=1.4538
.nodeset v(xg4.xbn.rc)={vdd-0.0932}
.nodeset v(xg4.xbn.xrc.dt)=0.0000
.nodeset v(xg4.sbn)={vdd-1.4354}
.nodeset v(xg4.xbn.gc)={vdd-0.9287}
.nodeset v(xg4.xbn.rr)={vdd-0.0924}
.nodeset v(xg4.xbn.xrr.dt)=0.0000
.nodeset v(xg4.xbn.cr)={vdd-1.0045}
.nodeset v(xg4.xbn.xcc.1)=1.0291
.nodeset v(xg4.xbn.gm)={vdd-0.9320}
.nodeset v(xg4.xbn.xrb.dt)=0.0000
.nodeset v(xg4.xbn.x)=0.6177
.nodeset v(xg4.xbn.gn)=1.2771
.nodeset v(xg4.xbn.dn1)=0.2193
.nodeset v(xg4.xbn.xrd1.dt)=0.0000
.nodeset v(xg4.xbn.kn)=0.6522
.nodeset v(xg4.xbn.dn2)=0.2198
.nodeset v(xg4.xbn.xrd2.dt)=0.0000
.nodeset v(xg4.xbn.fb)=1.4638
.nodeset v(xg4.xbn.fr)=1.4538
.nodeset v(xg4.xrsb.dt)=0.0000
.nodeset v(xg4.xcsb.1)={vdd-1.4354}
.nodeset v(xg4.sp)={vdd-1.0317}
.nodeset v(xg4.sn)={vdd-1.0317}
.nodeset v(xcm2.enb)=0.0000
.nodeset v(xcm2.sp1)=1.0290
.nodeset v(xcm2.xrsp1.dt)=0.0000
.nodeset v(xcm2.sp2)=1.0290
.nodeset v(xcm2.xrsp2.dt)=0.0000
.nodeset v(xcm2.sp3)=1.0290
.nodeset v(xcm2.xrsp3.dt)=0.0000
.nodeset v(xcm2.sense)=1.0290
.nodeset v(xcm2.xrsp4.dt)=0.0000
.nodeset v(xcm2.sn1)=1.0290
.nodeset v(xcm2.xrsn1.dt)=0.0000
.nodeset v(xcm2.sn2)=1.0290
.nodeset v(xcm2.xrsn2.dt)=0.0000
.nodeset v(xcm2.sn3)=1.0290
.nodeset v(xcm2.xrsn3.dt)=0.0000
.nodeset v(xcm2.xrsn4.dt)=0.0000
.nodeset v(xcm2.xcfp.1)=1.0290
.nodeset v(xcm2.xcfn.1)=1.0290
.nodeset v(xcm2.vpb)={vdd-1.1766}
.nodeset v(xcm2.s1)={vdd-1.2710}
.nodeset v(xcm2.s2)={vdd-1.2593}
.nodeset v(xcm2.d1)=0.9146
.nodeset v(xcm2.xrdeg.dt)=0.0000
.nodeset v(xcm2.mo)={vdd-1.3925}
.nodeset v(xcm3.enb)=0.0000
.nodeset v(xcm3.sp1)=1.0291
.nodeset v(xcm3.xrsp1.dt)=0.0000
.nodeset v(xcm3.sp2)=1.0291
.nodeset v(xcm3.xrsp2.dt)=0.0000
.nodeset v(xcm3.sp3)=1.0291
.nodeset v(xcm3.xrsp3.dt)=0.0000
.nodeset v(xcm3.sense)=1.0291
.nodeset v(xcm3.xrsp4.dt)=0.0000
.nodeset v(xcm3.sn1)=1.0291
.nodeset v(xcm3.xrsn1.dt)=0.0000
.nodeset v(xcm3.sn2)=1.0291
.nodeset v(xcm3.xrsn2.dt)=0.0000
.nodeset v(xcm3.sn3)=1.0291
.nodeset v(xcm3.xrsn3.dt)=0.0000
.nodeset v(xcm3.xrsn4.dt)=0.0000
.nodeset v(xcm3.xcfp.1)=1.0291
.nodeset v(xcm3.xcfn.1)=1.0291
.nodeset v(xcm3.vpb)={vdd-1.1766}
.nodeset v(xcm3.s1)={vdd-1.2709}
.nodeset v(xcm3.s2)={vdd-1.2593}
.nodeset v(xcm3.d1)=0.9146
.nodeset v(xcm3.xrdeg.dt)=0.0000
.nodeset v(xcm3.mo)={vdd-1.3924}
.nodeset v(xcmp.enb)={vdd-0.0000}
.nodeset v(xcmp.nref)=0.0000
.nodeset v(xcmp.pb)={vdd-0.0000}
.nodeset v(xcmp.tail)=0.7692
.nodeset v(xcmp.xa)=0.2043
.nodeset v(xcmp.xb)=0.2107
.nodeset v(xcmp.ym)={vdd-0.2736}
.nodeset v(xcmp.z)=0.0000
.nodeset v(xcmp.zb)={vdd-0.0000}
.nodeset v(xcmp.wn)={vdd-0.0000}
.nodeset v(xcmp.nand)={vdd-0.5558}
