* ============================================================================
* awake_nodeset.sp    Awake operating-point hints (generated)
* ============================================================================
*
* Written by tools/make_nodeset.py from the end of a typical-corner wake-up.
* Run `make nodeset` after a change of the filter's nodes.

.nodeset v(outp)=1.0291
.nodeset v(outn)=1.0291
.nodeset v(xdut.xlpd.inb)=1.2000
.nodeset v(xdut.xlpd.xb)={vdd-0.0000}
.nodeset v(xdut.xlpd.x)=0.0000
.nodeset v(xdut.pda)=-0.0000
.nodeset v(xdut.pdb)={vdd-0.0000}
.nodeset v(xdut.testa)=0.0000
.nodeset v(xdut.testb)={vdd-0.0000}
.nodeset v(xdut.xbias.pdb)={vdd-0.0000}
.nodeset v(xdut.xbias.preb)={vdd-0.0000}
.nodeset v(xdut.pre)=-0.0000
.nodeset v(xdut.xbias.tenb)={vdd-0.0000}
.nodeset v(xdut.xbias.tn)=0.0000
.nodeset v(xdut.xbias.ten)=0.0000
.nodeset v(xdut.vbn)=0.9200
.nodeset v(xdut.vbp)={vdd-1.0764}
.nodeset v(xdut.xbias.vcg)={vdd-1.3137}
.nodeset v(xdut.xbias.vcr)=1.0318
.nodeset v(xdut.vcm)=1.0437
.nodeset v(xdut.xbias.xrcm.dt)=0.0000
.nodeset v(xdut.xbias.rb1)={vdd-0.0138}
.nodeset v(xdut.xbias.xrb1.dt)=0.0000
.nodeset v(xdut.xbias.rb2)={vdd-0.0276}
.nodeset v(xdut.xbias.xrb2.dt)=0.0000
.nodeset v(xdut.xbias.rb3)={vdd-0.0414}
.nodeset v(xdut.xbias.xrb3.dt)=0.0000
.nodeset v(xdut.xbias.rb4)={vdd-0.0552}
.nodeset v(xdut.xbias.xrb4.dt)=0.0000
.nodeset v(xdut.xbias.rb5)={vdd-0.0690}
.nodeset v(xdut.xbias.xrb5.dt)=0.0000
.nodeset v(xdut.xbias.rb6)={vdd-0.0828}
.nodeset v(xdut.xbias.xrb6.dt)=0.0000
.nodeset v(xdut.xbias.rb7)={vdd-0.0965}
.nodeset v(xdut.xbias.xrb7.dt)=0.0000
.nodeset v(xdut.vbc)={vdd-0.9320}
.nodeset v(xdut.xbias.rbx)={vdd-0.0000}
.nodeset v(xdut.xbias.xrbx.dt)=0.0000
.nodeset v(xdut.xbias.bx)={vdd-0.0000}
.nodeset v(xdut.xbias.nx)=0.0000
.nodeset v(xdut.xbias.rbt)={vdd-0.0000}
.nodeset v(xdut.xbias.xrbt.dt)=0.0000
.nodeset v(xdut.vbct)={vdd-0.0000}
.nodeset v(xdut.xbias.nt)=0.0000
.nodeset v(xdut.vcp)=1.0762
.nodeset v(xdut.xbias.rcp)=0.0043
.nodeset v(xdut.vcn)=1.5391
.nodeset v(xdut.xbias.kcn)=0.6674
.nodeset v(xdut.xbias.xrcn.dt)=0.0000
.nodeset v(xdut.xwake.pdb)={vdd-0.0000}
.nodeset v(xdut.xwake.testb)={vdd-0.0000}
.nodeset v(xdut.xwake.vbpf)={vdd-1.0764}
.nodeset v(xdut.xwake.xrfx.dt)=0.0000
.nodeset v(xdut.xwake.xcfx.1)={vdd-1.0764}
.nodeset v(xdut.xwake.rampx)={vdd-0.0000}
.nodeset v(xdut.xwake.xcx.1)={vdd-0.0000}
.nodeset v(xdut.xwake.my)={vdd-0.0000}
.nodeset v(xdut.xwake.rampy)={vdd-0.0000}
.nodeset v(xdut.xwake.xcy.1)={vdd-0.0000}
.nodeset v(xdut.xwake.ny)=0.0000
.nodeset v(xdut.xwake.tripxb)=0.0000
.nodeset v(xdut.xwake.tripyb)=0.0000
.nodeset v(xdut.xwake.prex)={vdd-0.0000}
.nodeset v(xdut.xwake.npa)={vdd-0.7176}
.nodeset v(xdut.xwake.trip2b)=0.0000
.nodeset v(xdut.xwake.prenx)={vdd-0.0000}
.nodeset v(xdut.xwake.nna)={vdd-0.7163}
.nodeset v(xdut.pren)=0.0000
.nodeset v(xdut.xwake.tripy)={vdd-0.0000}
.nodeset v(xdut.xwake.hold)=0.0000
.nodeset v(xdut.xwake.nha)=0.0000
.nodeset v(xdut.xwake.pre4x)={vdd-0.0000}
.nodeset v(xdut.xwake.nqa)=0.0000
.nodeset v(xdut.pre4)=0.0000
.nodeset v(xdut.xmode.n_en1)={vdd-0.0000}
.nodeset v(xdut.eng2a)={vdd-0.0000}
.nodeset v(xdut.xmode.preb)={vdd-0.0000}
.nodeset v(xdut.xmode.pre4b)={vdd-0.0000}
.nodeset v(xdut.xmode.tailb)={vdd-0.0000}
.nodeset v(xdut.xmode.n_t4)=0.0000
.nodeset v(xdut.preg2)=0.0000
.nodeset v(xdut.xmode.n_t5)=0.0000
.nodeset v(xdut.preg4)=0.0000
.nodeset v(xdut.xmode.n_t6)=0.0000
.nodeset v(xdut.xmode.n_a1)=1.0425
.nodeset v(xdut.xmode.n_a2)=1.0276
.nodeset v(xdut.arm)=0.0000
.nodeset v(xdut.xmode.armdb)=1.2000
.nodeset v(xdut.xg1.enab)=-0.0000
.nodeset v(xdut.xg1.enbb)=-0.0000
.nodeset v(xdut.xg1.preab)={vdd-0.0000}
.nodeset v(xdut.xg1.xpa.mid)=0.0000
.nodeset v(xdut.xg1.prebb)={vdd-0.0000}
.nodeset v(xdut.xg1.xpb.mid)=0.0000
.nodeset v(xdut.xg1.prea)=0.0000
.nodeset v(xdut.xg1.preb)=0.0000
.nodeset v(xdut.xg1.xap.rc)={vdd-0.0957}
.nodeset v(xdut.xg1.xap.xrc.dt)=0.0000
.nodeset v(xdut.xg1.sap)=1.4411
.nodeset v(xdut.xg1.xap.gc)={vdd-0.9334}
.nodeset v(xdut.xg1.xap.rr)={vdd-0.0942}
.nodeset v(xdut.xg1.xap.xrr.dt)=0.0000
.nodeset v(xdut.xg1.xap.cr)={vdd-1.0027}
.nodeset v(xdut.n1p)=1.0222
.nodeset v(xdut.xg1.xap.xcc.1)=0.6000
.nodeset v(xdut.xg1.xap.gm)={vdd-0.9321}
.nodeset v(xdut.xg1.xap.xrb.dt)=0.0000
.nodeset v(xdut.xg1.xap.x)=0.6180
.nodeset v(xdut.xg1.xap.gn)=1.2897
.nodeset v(xdut.xg1.xap.dn1)=0.2250
.nodeset v(xdut.xg1.xap.xrd1.dt)=0.0000
.nodeset v(xdut.xg1.xap.kn)=0.6504
.nodeset v(xdut.xg1.xap.dn2)=0.2254
.nodeset v(xdut.xg1.xap.xrd2.dt)=0.0000
.nodeset v(xdut.xg1.xap.fb)=1.4653
.nodeset v(xdut.xg1.xap.fr)=1.4537
.nodeset v(xdut.xg1.xan.rc)={vdd-0.0957}
.nodeset v(xdut.xg1.xan.xrc.dt)=0.0000
.nodeset v(xdut.xg1.san)=1.4411
.nodeset v(xdut.xg1.xan.gc)={vdd-0.9334}
.nodeset v(xdut.xg1.xan.rr)={vdd-0.0942}
.nodeset v(xdut.xg1.xan.xrr.dt)=0.0000
.nodeset v(xdut.xg1.xan.cr)={vdd-1.0027}
.nodeset v(xdut.n1n)=1.0222
.nodeset v(xdut.xg1.xan.xcc.1)=0.6000
.nodeset v(xdut.xg1.xan.gm)={vdd-0.9321}
.nodeset v(xdut.xg1.xan.xrb.dt)=0.0000
.nodeset v(xdut.xg1.xan.x)=0.6180
.nodeset v(xdut.xg1.xan.gn)=1.2897
.nodeset v(xdut.xg1.xan.dn1)=0.2250
.nodeset v(xdut.xg1.xan.xrd1.dt)=0.0000
.nodeset v(xdut.xg1.xan.kn)=0.6504
.nodeset v(xdut.xg1.xan.dn2)=0.2254
.nodeset v(xdut.xg1.xan.xrd2.dt)=0.0000
.nodeset v(xdut.xg1.xan.fb)=1.4653
.nodeset v(xdut.xg1.xan.fr)=1.4537
.nodeset v(xdut.xg1.xrsa.dt)=0.0000
.nodeset v(xdut.xg1.xcsa.1)=1.4411
.nodeset v(xdut.xg1.xbp.rc)={vdd-0.0956}
.nodeset v(xdut.xg1.xbp.xrc.dt)=0.0000
.nodeset v(xdut.xg1.sbp)={vdd-1.4390}
.nodeset v(xdut.xg1.xbp.gc)={vdd-0.9350}
.nodeset v(xdut.xg1.xbp.rr)={vdd-0.0948}
.nodeset v(xdut.xg1.xbp.xrr.dt)=0.0000
.nodeset v(xdut.xg1.xbp.cr)={vdd-1.0021}
.nodeset v(xdut.xg1.xbp.xcc.1)=1.0222
.nodeset v(xdut.xg1.xbp.gm)={vdd-0.9321}
.nodeset v(xdut.xg1.xbp.xrb.dt)=0.0000
.nodeset v(xdut.xg1.xbp.x)=0.6180
.nodeset v(xdut.xg1.xbp.gn)=1.2891
.nodeset v(xdut.xg1.xbp.dn1)=0.2247
.nodeset v(xdut.xg1.xbp.xrd1.dt)=0.0000
.nodeset v(xdut.xg1.xbp.kn)=0.6505
.nodeset v(xdut.xg1.xbp.dn2)=0.2252
.nodeset v(xdut.xg1.xbp.xrd2.dt)=0.0000
.nodeset v(xdut.xg1.xbp.fb)=1.4652
.nodeset v(xdut.xg1.xbp.fr)=1.4537
.nodeset v(xdut.xg1.xbn.rc)={vdd-0.0956}
.nodeset v(xdut.xg1.xbn.xrc.dt)=0.0000
.nodeset v(xdut.xg1.sbn)={vdd-1.4390}
.nodeset v(xdut.xg1.xbn.gc)={vdd-0.9350}
.nodeset v(xdut.xg1.xbn.rr)={vdd-0.0948}
.nodeset v(xdut.xg1.xbn.xrr.dt)=0.0000
.nodeset v(xdut.xg1.xbn.cr)={vdd-1.0021}
.nodeset v(xdut.xg1.xbn.xcc.1)=1.0222
.nodeset v(xdut.xg1.xbn.gm)={vdd-0.9321}
.nodeset v(xdut.xg1.xbn.xrb.dt)=0.0000
.nodeset v(xdut.xg1.xbn.x)=0.6180
.nodeset v(xdut.xg1.xbn.gn)=1.2891
.nodeset v(xdut.xg1.xbn.dn1)=0.2247
.nodeset v(xdut.xg1.xbn.xrd1.dt)=0.0000
.nodeset v(xdut.xg1.xbn.kn)=0.6505
.nodeset v(xdut.xg1.xbn.dn2)=0.2252
.nodeset v(xdut.xg1.xbn.xrd2.dt)=0.0000
.nodeset v(xdut.xg1.xbn.fb)=1.4652
.nodeset v(xdut.xg1.xbn.fr)=1.4537
.nodeset v(xdut.xg1.xrsb.dt)=0.0000
.nodeset v(xdut.xg1.xcsb.1)={vdd-1.4390}
.nodeset v(xdut.cmc_n1)=0.8896
.nodeset v(xdut.xg1.sp)={vdd-1.0317}
.nodeset v(xdut.xg1.sn)={vdd-1.0317}
.nodeset v(xdut.xcmn1.enb)=0.0000
.nodeset v(xdut.xcmn1.sp1)=1.0222
.nodeset v(xdut.xcmn1.xrsp1.dt)=0.0000
.nodeset v(xdut.xcmn1.sp2)=1.0222
.nodeset v(xdut.xcmn1.xrsp2.dt)=0.0000
.nodeset v(xdut.xcmn1.sp3)=1.0222
.nodeset v(xdut.xcmn1.xrsp3.dt)=0.0000
.nodeset v(xdut.xcmn1.sense)=1.0222
.nodeset v(xdut.xcmn1.xrsp4.dt)=0.0000
.nodeset v(xdut.xcmn1.sn1)=1.0222
.nodeset v(xdut.xcmn1.xrsn1.dt)=0.0000
.nodeset v(xdut.xcmn1.sn2)=1.0222
.nodeset v(xdut.xcmn1.xrsn2.dt)=0.0000
.nodeset v(xdut.xcmn1.sn3)=1.0222
.nodeset v(xdut.xcmn1.xrsn3.dt)=0.0000
.nodeset v(xdut.xcmn1.xrsn4.dt)=0.0000
.nodeset v(xdut.xcmn1.xcfp.1)=1.0222
.nodeset v(xdut.xcmn1.xcfn.1)=1.0222
.nodeset v(xdut.xcmn1.vpb)={vdd-1.1766}
.nodeset v(xdut.xcmn1.s1)={vdd-1.2771}
.nodeset v(xdut.xcmn1.s2)={vdd-1.2600}
.nodeset v(xdut.xcmn1.d1)=0.9152
.nodeset v(xdut.xcmn1.xrdeg.dt)=0.0000
.nodeset v(xdut.xcmn1.mo)={vdd-1.4031}
.nodeset v(xdut.xbq.xg2.enab)=0.0000
.nodeset v(xdut.xbq.xg2.enbb)=0.0000
.nodeset v(xdut.xbq.xg2.preab)={vdd-0.0000}
.nodeset v(xdut.xbq.xg2.xpa.mid)=0.0000
.nodeset v(xdut.xbq.xg2.prebb)={vdd-0.0000}
.nodeset v(xdut.xbq.xg2.xpb.mid)=0.0000
.nodeset v(xdut.xbq.xg2.prea)=-0.0000
.nodeset v(xdut.xbq.xg2.preb)=-0.0000
.nodeset v(xdut.xbq.xg2.xap.rc)={vdd-0.0928}
.nodeset v(xdut.xbq.xg2.xap.xrc.dt)=0.0000
.nodeset v(xdut.xbq.xg2.sap)={vdd-1.4429}
.nodeset v(xdut.xbq.xg2.xap.gc)={vdd-0.9275}
.nodeset v(xdut.xbq.xg2.xap.rr)={vdd-0.0920}
.nodeset v(xdut.xbq.xg2.xap.xrr.dt)=0.0000
.nodeset v(xdut.xbq.xg2.xap.cr)={vdd-1.0050}
.nodeset v(xdut.xbq.bpp)=1.0290
.nodeset v(xdut.xbq.xg2.xap.xcc.1)=1.0222
.nodeset v(xdut.xbq.xg2.xap.gm)={vdd-0.9320}
.nodeset v(xdut.xbq.xg2.xap.xrb.dt)=0.0000
.nodeset v(xdut.xbq.xg2.xap.x)=0.6176
.nodeset v(xdut.xbq.xg2.xap.gn)=1.2749
.nodeset v(xdut.xbq.xg2.xap.dn1)=0.2183
.nodeset v(xdut.xbq.xg2.xap.xrd1.dt)=0.0000
.nodeset v(xdut.xbq.xg2.xap.kn)=0.6525
.nodeset v(xdut.xbq.xg2.xap.dn2)=0.2187
.nodeset v(xdut.xbq.xg2.xap.xrd2.dt)=0.0000
.nodeset v(xdut.xbq.xg2.xap.fb)=1.4635
.nodeset v(xdut.xbq.xg2.xap.fr)=1.4538
.nodeset v(xdut.xbq.xg2.xan.rc)={vdd-0.0928}
.nodeset v(xdut.xbq.xg2.xan.xrc.dt)=0.0000
.nodeset v(xdut.xbq.xg2.san)={vdd-1.4429}
.nodeset v(xdut.xbq.xg2.xan.gc)={vdd-0.9275}
.nodeset v(xdut.xbq.xg2.xan.rr)={vdd-0.0920}
.nodeset v(xdut.xbq.xg2.xan.xrr.dt)=0.0000
.nodeset v(xdut.xbq.xg2.xan.cr)={vdd-1.0050}
.nodeset v(xdut.xbq.bpn)=1.0290
.nodeset v(xdut.xbq.xg2.xan.xcc.1)=1.0222
.nodeset v(xdut.xbq.xg2.xan.gm)={vdd-0.9320}
.nodeset v(xdut.xbq.xg2.xan.xrb.dt)=0.0000
.nodeset v(xdut.xbq.xg2.xan.x)=0.6176
.nodeset v(xdut.xbq.xg2.xan.gn)=1.2749
.nodeset v(xdut.xbq.xg2.xan.dn1)=0.2183
.nodeset v(xdut.xbq.xg2.xan.xrd1.dt)=0.0000
.nodeset v(xdut.xbq.xg2.xan.kn)=0.6525
.nodeset v(xdut.xbq.xg2.xan.dn2)=0.2187
.nodeset v(xdut.xbq.xg2.xan.xrd2.dt)=0.0000
.nodeset v(xdut.xbq.xg2.xan.fb)=1.4635
.nodeset v(xdut.xbq.xg2.xan.fr)=1.4538
.nodeset v(xdut.xbq.xg2.xrsa.dt)=0.0000
.nodeset v(xdut.xbq.xg2.xcsa.1)={vdd-1.4429}
.nodeset v(xdut.xbq.xg2.xbp.rc)={vdd-0.0896}
.nodeset v(xdut.xbq.xg2.xbp.xrc.dt)=0.0000
.nodeset v(xdut.xbq.xg2.sbp)={vdd-1.4405}
.nodeset v(xdut.xbq.xg2.xbp.gc)={vdd-0.9191}
.nodeset v(xdut.xbq.xg2.xbp.rr)={vdd-0.0888}
.nodeset v(xdut.xbq.xg2.xbp.xrr.dt)=0.0000
.nodeset v(xdut.xbq.xg2.xbp.cr)={vdd-1.0083}
.nodeset v(xdut.xbq.xg2.xbp.xcc.1)=1.0291
.nodeset v(xdut.xbq.xg2.xbp.gm)={vdd-0.9320}
.nodeset v(xdut.xbq.xg2.xbp.xrb.dt)=0.0000
.nodeset v(xdut.xbq.xg2.xbp.x)=0.6172
.nodeset v(xdut.xbq.xg2.xbp.gn)=1.2589
.nodeset v(xdut.xbq.xg2.xbp.dn1)=0.2111
.nodeset v(xdut.xbq.xg2.xbp.xrd1.dt)=0.0000
.nodeset v(xdut.xbq.xg2.xbp.kn)=0.6545
.nodeset v(xdut.xbq.xg2.xbp.dn2)=0.2116
.nodeset v(xdut.xbq.xg2.xbp.xrd2.dt)=0.0000
.nodeset v(xdut.xbq.xg2.xbp.fb)=1.4619
.nodeset v(xdut.xbq.xg2.xbp.fr)=1.4538
.nodeset v(xdut.xbq.xg2.xbn.rc)={vdd-0.0896}
.nodeset v(xdut.xbq.xg2.xbn.xrc.dt)=0.0000
.nodeset v(xdut.xbq.xg2.sbn)={vdd-1.4405}
.nodeset v(xdut.xbq.xg2.xbn.gc)={vdd-0.9191}
.nodeset v(xdut.xbq.xg2.xbn.rr)={vdd-0.0888}
.nodeset v(xdut.xbq.xg2.xbn.xrr.dt)=0.0000
.nodeset v(xdut.xbq.xg2.xbn.cr)={vdd-1.0083}
.nodeset v(xdut.xbq.xg2.xbn.xcc.1)=1.0291
.nodeset v(xdut.xbq.xg2.xbn.gm)={vdd-0.9320}
.nodeset v(xdut.xbq.xg2.xbn.xrb.dt)=0.0000
.nodeset v(xdut.xbq.xg2.xbn.x)=0.6172
.nodeset v(xdut.xbq.xg2.xbn.gn)=1.2589
.nodeset v(xdut.xbq.xg2.xbn.dn1)=0.2111
.nodeset v(xdut.xbq.xg2.xbn.xrd1.dt)=0.0000
.nodeset v(xdut.xbq.xg2.xbn.kn)=0.6545
.nodeset v(xdut.xbq.xg2.xbn.dn2)=0.2116
.nodeset v(xdut.xbq.xg2.xbn.xrd2.dt)=0.0000
.nodeset v(xdut.xbq.xg2.xbn.fb)=1.4619
.nodeset v(xdut.xbq.xg2.xbn.fr)=1.4538
.nodeset v(xdut.xbq.xg2.xrsb.dt)=0.0000
.nodeset v(xdut.xbq.xg2.xcsb.1)={vdd-1.4405}
.nodeset v(xdut.xbq.cmc_bp)=0.9002
.nodeset v(xdut.xbq.xg2.sp)={vdd-1.0317}
.nodeset v(xdut.xbq.xg2.sn)={vdd-1.0317}
.nodeset v(xdut.xbq.xg3.enab)=0.0000
.nodeset v(xdut.xbq.xg3.enbb)={vdd-0.0000}
.nodeset v(xdut.xbq.xg3.preab)={vdd-0.0000}
.nodeset v(xdut.xbq.xg3.xpa.mid)=0.0000
.nodeset v(xdut.xbq.xg3.prebb)={vdd-0.0000}
.nodeset v(xdut.xbq.xg3.xpb.mid)=1.5123
.nodeset v(xdut.xbq.xg3.prea)=-0.0000
.nodeset v(xdut.xbq.xg3.preb)=0.0000
.nodeset v(xdut.xbq.xg3.xap.rc)={vdd-0.0926}
.nodeset v(xdut.xbq.xg3.xap.xrc.dt)=0.0000
.nodeset v(xdut.xbq.xg3.sap)={vdd-1.4363}
.nodeset v(xdut.xbq.xg3.xap.gc)={vdd-0.9272}
.nodeset v(xdut.xbq.xg3.xap.rr)={vdd-0.0918}
.nodeset v(xdut.xbq.xg3.xap.xrr.dt)=0.0000
.nodeset v(xdut.xbq.xg3.xap.cr)={vdd-1.0051}
.nodeset v(xdut.xbq.xg3.xap.xcc.1)=1.0290
.nodeset v(xdut.xbq.xg3.xap.gm)={vdd-0.9320}
.nodeset v(xdut.xbq.xg3.xap.xrb.dt)=0.0000
.nodeset v(xdut.xbq.xg3.xap.x)=0.6176
.nodeset v(xdut.xbq.xg3.xap.gn)=1.2742
.nodeset v(xdut.xbq.xg3.xap.dn1)=0.2180
.nodeset v(xdut.xbq.xg3.xap.xrd1.dt)=0.0000
.nodeset v(xdut.xbq.xg3.xap.kn)=0.6525
.nodeset v(xdut.xbq.xg3.xap.dn2)=0.2184
.nodeset v(xdut.xbq.xg3.xap.xrd2.dt)=0.0000
.nodeset v(xdut.xbq.xg3.xap.fb)=1.4634
.nodeset v(xdut.xbq.xg3.xap.fr)=1.4538
.nodeset v(xdut.xbq.xg3.xan.rc)={vdd-0.0926}
.nodeset v(xdut.xbq.xg3.xan.xrc.dt)=0.0000
.nodeset v(xdut.xbq.xg3.san)={vdd-1.4363}
.nodeset v(xdut.xbq.xg3.xan.gc)={vdd-0.9272}
.nodeset v(xdut.xbq.xg3.xan.rr)={vdd-0.0918}
.nodeset v(xdut.xbq.xg3.xan.xrr.dt)=0.0000
.nodeset v(xdut.xbq.xg3.xan.cr)={vdd-1.0051}
.nodeset v(xdut.xbq.xg3.xan.xcc.1)=1.0290
.nodeset v(xdut.xbq.xg3.xan.gm)={vdd-0.9320}
.nodeset v(xdut.xbq.xg3.xan.xrb.dt)=0.0000
.nodeset v(xdut.xbq.xg3.xan.x)=0.6176
.nodeset v(xdut.xbq.xg3.xan.gn)=1.2742
.nodeset v(xdut.xbq.xg3.xan.dn1)=0.2180
.nodeset v(xdut.xbq.xg3.xan.xrd1.dt)=0.0000
.nodeset v(xdut.xbq.xg3.xan.kn)=0.6525
.nodeset v(xdut.xbq.xg3.xan.dn2)=0.2184
.nodeset v(xdut.xbq.xg3.xan.xrd2.dt)=0.0000
.nodeset v(xdut.xbq.xg3.xan.fb)=1.4634
.nodeset v(xdut.xbq.xg3.xan.fr)=1.4538
.nodeset v(xdut.xbq.xg3.xrsa.dt)=0.0000
.nodeset v(xdut.xbq.xg3.xcsa.1)={vdd-1.4363}
.nodeset v(xdut.xbq.xg3.xbp.rc)={vdd-0.0000}
.nodeset v(xdut.xbq.xg3.xbp.xrc.dt)=0.0000
.nodeset v(xdut.xbq.xg3.sbp)=1.2431
.nodeset v(xdut.xbq.xg3.xbp.gc)={vdd-0.0000}
.nodeset v(xdut.xbq.xg3.xbp.rr)={vdd-0.0000}
.nodeset v(xdut.xbq.xg3.xbp.xrr.dt)=0.0000
.nodeset v(xdut.xbq.xg3.xbp.cr)={vdd-1.4395}
.nodeset v(xdut.xbq.xg3.xbp.xcc.1)=1.0437
.nodeset v(xdut.xbq.xg3.xbp.gm)={vdd-0.0000}
.nodeset v(xdut.xbq.xg3.xbp.xrb.dt)=0.0000
.nodeset v(xdut.xbq.xg3.xbp.x)=0.0000
.nodeset v(xdut.xbq.xg3.xbp.gn)=0.0000
.nodeset v(xdut.xbq.xg3.xbp.dn1)=-0.0000
.nodeset v(xdut.xbq.xg3.xbp.xrd1.dt)=0.0000
.nodeset v(xdut.xbq.xg3.xbp.kn)=1.0755
.nodeset v(xdut.xbq.xg3.xbp.dn2)=0.0000
.nodeset v(xdut.xbq.xg3.xbp.xrd2.dt)=0.0000
.nodeset v(xdut.xbq.xg3.xbp.fb)={vdd-0.0000}
.nodeset v(xdut.xbq.xg3.xbp.fr)={vdd-0.0000}
.nodeset v(xdut.xbq.xg3.xbn.rc)={vdd-0.0000}
.nodeset v(xdut.xbq.xg3.xbn.xrc.dt)=0.0000
.nodeset v(xdut.xbq.xg3.sbn)=1.2431
.nodeset v(xdut.xbq.xg3.xbn.gc)={vdd-0.0000}
.nodeset v(xdut.xbq.xg3.xbn.rr)={vdd-0.0000}
.nodeset v(xdut.xbq.xg3.xbn.xrr.dt)=0.0000
.nodeset v(xdut.xbq.xg3.xbn.cr)={vdd-1.4395}
.nodeset v(xdut.xbq.xg3.xbn.xcc.1)=1.0437
.nodeset v(xdut.xbq.xg3.xbn.gm)={vdd-0.0000}
.nodeset v(xdut.xbq.xg3.xbn.xrb.dt)=0.0000
.nodeset v(xdut.xbq.xg3.xbn.x)=0.0000
.nodeset v(xdut.xbq.xg3.xbn.gn)=0.0000
.nodeset v(xdut.xbq.xg3.xbn.dn1)=-0.0000
.nodeset v(xdut.xbq.xg3.xbn.xrd1.dt)=0.0000
.nodeset v(xdut.xbq.xg3.xbn.kn)=1.0755
.nodeset v(xdut.xbq.xg3.xbn.dn2)=0.0000
.nodeset v(xdut.xbq.xg3.xbn.xrd2.dt)=0.0000
.nodeset v(xdut.xbq.xg3.xbn.fb)={vdd-0.0000}
.nodeset v(xdut.xbq.xg3.xbn.fr)={vdd-0.0000}
.nodeset v(xdut.xbq.xg3.xrsb.dt)=0.0000
.nodeset v(xdut.xbq.xg3.xcsb.1)=1.2431
.nodeset v(xdut.xbq.cmc_lp)=0.9003
.nodeset v(xdut.xbq.xg3.sp)={vdd-1.0317}
.nodeset v(xdut.xbq.xg3.sn)={vdd-1.0317}
.nodeset v(xdut.xbq.xg4.enab)={vdd-0.0000}
.nodeset v(xdut.xbq.xg4.enbb)=0.0000
.nodeset v(xdut.xbq.xg4.preab)={vdd-0.0000}
.nodeset v(xdut.xbq.xg4.xpa.mid)=1.5123
.nodeset v(xdut.xbq.xg4.prebb)={vdd-0.0000}
.nodeset v(xdut.xbq.xg4.xpb.mid)=0.0000
.nodeset v(xdut.xbq.xg4.prea)=0.0000
.nodeset v(xdut.xbq.xg4.preb)=-0.0000
.nodeset v(xdut.xbq.xg4.xap.rc)={vdd-0.0000}
.nodeset v(xdut.xbq.xg4.xap.xrc.dt)=0.0000
.nodeset v(xdut.xbq.xg4.sap)=1.2431
.nodeset v(xdut.xbq.xg4.xap.gc)={vdd-0.0000}
.nodeset v(xdut.xbq.xg4.xap.rr)={vdd-0.0000}
.nodeset v(xdut.xbq.xg4.xap.xrr.dt)=0.0000
.nodeset v(xdut.xbq.xg4.xap.cr)={vdd-1.4395}
.nodeset v(xdut.xbq.xg4.xap.xcc.1)=1.0437
.nodeset v(xdut.xbq.xg4.xap.gm)={vdd-0.0000}
.nodeset v(xdut.xbq.xg4.xap.xrb.dt)=0.0000
.nodeset v(xdut.xbq.vbc4)={vdd-0.9320}
.nodeset v(xdut.xbq.xg4.xap.x)=0.0000
.nodeset v(xdut.xbq.xg4.xap.gn)=0.0000
.nodeset v(xdut.xbq.xg4.xap.dn1)=-0.0000
.nodeset v(xdut.xbq.xg4.xap.xrd1.dt)=0.0000
.nodeset v(xdut.xbq.xg4.xap.kn)=1.0755
.nodeset v(xdut.xbq.xg4.xap.dn2)=0.0000
.nodeset v(xdut.xbq.xg4.xap.xrd2.dt)=0.0000
.nodeset v(xdut.xbq.xg4.xap.fb)={vdd-0.0000}
.nodeset v(xdut.xbq.xg4.xap.fr)={vdd-0.0000}
.nodeset v(xdut.xbq.xg4.xan.rc)={vdd-0.0000}
.nodeset v(xdut.xbq.xg4.xan.xrc.dt)=0.0000
.nodeset v(xdut.xbq.xg4.san)=1.2431
.nodeset v(xdut.xbq.xg4.xan.gc)={vdd-0.0000}
.nodeset v(xdut.xbq.xg4.xan.rr)={vdd-0.0000}
.nodeset v(xdut.xbq.xg4.xan.xrr.dt)=0.0000
.nodeset v(xdut.xbq.xg4.xan.cr)={vdd-1.4395}
.nodeset v(xdut.xbq.xg4.xan.xcc.1)=1.0437
.nodeset v(xdut.xbq.xg4.xan.gm)={vdd-0.0000}
.nodeset v(xdut.xbq.xg4.xan.xrb.dt)=0.0000
.nodeset v(xdut.xbq.xg4.xan.x)=0.0000
.nodeset v(xdut.xbq.xg4.xan.gn)=0.0000
.nodeset v(xdut.xbq.xg4.xan.dn1)=-0.0000
.nodeset v(xdut.xbq.xg4.xan.xrd1.dt)=0.0000
.nodeset v(xdut.xbq.xg4.xan.kn)=1.0755
.nodeset v(xdut.xbq.xg4.xan.dn2)=0.0000
.nodeset v(xdut.xbq.xg4.xan.xrd2.dt)=0.0000
.nodeset v(xdut.xbq.xg4.xan.fb)={vdd-0.0000}
.nodeset v(xdut.xbq.xg4.xan.fr)={vdd-0.0000}
.nodeset v(xdut.xbq.xg4.xrsa.dt)=0.0000
.nodeset v(xdut.xbq.xg4.xcsa.1)=1.2431
.nodeset v(xdut.xbq.xg4.xbp.rc)={vdd-0.0932}
.nodeset v(xdut.xbq.xg4.xbp.xrc.dt)=0.0000
.nodeset v(xdut.xbq.xg4.sbp)={vdd-1.4354}
.nodeset v(xdut.xbq.xg4.xbp.gc)={vdd-0.9287}
.nodeset v(xdut.xbq.xg4.xbp.rr)={vdd-0.0924}
.nodeset v(xdut.xbq.xg4.xbp.xrr.dt)=0.0000
.nodeset v(xdut.xbq.xg4.xbp.cr)={vdd-1.0045}
.nodeset v(xdut.xbq.g4cn)=1.0291
.nodeset v(xdut.xbq.xg4.xbp.xcc.1)=1.0291
.nodeset v(xdut.xbq.xg4.xbp.gm)={vdd-0.9320}
.nodeset v(xdut.xbq.xg4.xbp.xrb.dt)=0.0000
.nodeset v(xdut.xbq.xg4.xbp.x)=0.6177
.nodeset v(xdut.xbq.g4p)=1.0291
.nodeset v(xdut.xbq.xg4.xbp.gn)=1.2771
.nodeset v(xdut.xbq.xg4.xbp.dn1)=0.2193
.nodeset v(xdut.xbq.xg4.xbp.xrd1.dt)=0.0000
.nodeset v(xdut.xbq.xg4.xbp.kn)=0.6522
.nodeset v(xdut.xbq.xg4.xbp.dn2)=0.2198
.nodeset v(xdut.xbq.xg4.xbp.xrd2.dt)=0.0000
.nodeset v(xdut.xbq.xg4.xbp.fb)=1.4638
.nodeset v(xdut.xbq.xg4.xbp.fr)=1.4538
.nodeset v(xdut.xbq.xg4.xbn.rc)={vdd-0.0932}
.nodeset v(xdut.xbq.xg4.xbn.xrc.dt)=0.0000
.nodeset v(xdut.xbq.xg4.sbn)={vdd-1.4354}
.nodeset v(xdut.xbq.xg4.xbn.gc)={vdd-0.9287}
.nodeset v(xdut.xbq.xg4.xbn.rr)={vdd-0.0924}
.nodeset v(xdut.xbq.xg4.xbn.xrr.dt)=0.0000
.nodeset v(xdut.xbq.xg4.xbn.cr)={vdd-1.0045}
.nodeset v(xdut.xbq.g4cp)=1.0291
.nodeset v(xdut.xbq.xg4.xbn.xcc.1)=1.0291
.nodeset v(xdut.xbq.xg4.xbn.gm)={vdd-0.9320}
.nodeset v(xdut.xbq.xg4.xbn.xrb.dt)=0.0000
.nodeset v(xdut.xbq.xg4.xbn.x)=0.6177
.nodeset v(xdut.xbq.g4n)=1.0291
.nodeset v(xdut.xbq.xg4.xbn.gn)=1.2771
.nodeset v(xdut.xbq.xg4.xbn.dn1)=0.2193
.nodeset v(xdut.xbq.xg4.xbn.xrd1.dt)=0.0000
.nodeset v(xdut.xbq.xg4.xbn.kn)=0.6522
.nodeset v(xdut.xbq.xg4.xbn.dn2)=0.2198
.nodeset v(xdut.xbq.xg4.xbn.xrd2.dt)=0.0000
.nodeset v(xdut.xbq.xg4.xbn.fb)=1.4638
.nodeset v(xdut.xbq.xg4.xbn.fr)=1.4538
.nodeset v(xdut.xbq.xg4.xrsb.dt)=0.0000
.nodeset v(xdut.xbq.xg4.xcsb.1)={vdd-1.4354}
.nodeset v(xdut.xbq.xg4.sp)={vdd-1.0317}
.nodeset v(xdut.xbq.xg4.sn)={vdd-1.0317}
.nodeset v(xdut.xbq.xcmbp.enb)=0.0000
.nodeset v(xdut.xbq.xcmbp.sp1)=1.0290
.nodeset v(xdut.xbq.xcmbp.xrsp1.dt)=0.0000
.nodeset v(xdut.xbq.xcmbp.sp2)=1.0290
.nodeset v(xdut.xbq.xcmbp.xrsp2.dt)=0.0000
.nodeset v(xdut.xbq.xcmbp.sp3)=1.0290
.nodeset v(xdut.xbq.xcmbp.xrsp3.dt)=0.0000
.nodeset v(xdut.xbq.xcmbp.sense)=1.0290
.nodeset v(xdut.xbq.xcmbp.xrsp4.dt)=0.0000
.nodeset v(xdut.xbq.xcmbp.sn1)=1.0290
.nodeset v(xdut.xbq.xcmbp.xrsn1.dt)=0.0000
.nodeset v(xdut.xbq.xcmbp.sn2)=1.0290
.nodeset v(xdut.xbq.xcmbp.xrsn2.dt)=0.0000
.nodeset v(xdut.xbq.xcmbp.sn3)=1.0290
.nodeset v(xdut.xbq.xcmbp.xrsn3.dt)=0.0000
.nodeset v(xdut.xbq.xcmbp.xrsn4.dt)=0.0000
.nodeset v(xdut.xbq.xcmbp.xcfp.1)=1.0290
.nodeset v(xdut.xbq.xcmbp.xcfn.1)=1.0290
.nodeset v(xdut.xbq.xcmbp.vpb)={vdd-1.1766}
.nodeset v(xdut.xbq.xcmbp.s1)={vdd-1.2710}
.nodeset v(xdut.xbq.xcmbp.s2)={vdd-1.2593}
.nodeset v(xdut.xbq.xcmbp.d1)=0.9146
.nodeset v(xdut.xbq.xcmbp.xrdeg.dt)=0.0000
.nodeset v(xdut.xbq.xcmbp.mo)={vdd-1.3925}
.nodeset v(xdut.xbq.xcmlp.enb)=0.0000
.nodeset v(xdut.xbq.xcmlp.sp1)=1.0291
.nodeset v(xdut.xbq.xcmlp.xrsp1.dt)=0.0000
.nodeset v(xdut.xbq.xcmlp.sp2)=1.0291
.nodeset v(xdut.xbq.xcmlp.xrsp2.dt)=0.0000
.nodeset v(xdut.xbq.xcmlp.sp3)=1.0291
.nodeset v(xdut.xbq.xcmlp.xrsp3.dt)=0.0000
.nodeset v(xdut.xbq.xcmlp.sense)=1.0291
.nodeset v(xdut.xbq.xcmlp.xrsp4.dt)=0.0000
.nodeset v(xdut.xbq.xcmlp.sn1)=1.0291
.nodeset v(xdut.xbq.xcmlp.xrsn1.dt)=0.0000
.nodeset v(xdut.xbq.xcmlp.sn2)=1.0291
.nodeset v(xdut.xbq.xcmlp.xrsn2.dt)=0.0000
.nodeset v(xdut.xbq.xcmlp.sn3)=1.0291
.nodeset v(xdut.xbq.xcmlp.xrsn3.dt)=0.0000
.nodeset v(xdut.xbq.xcmlp.xrsn4.dt)=0.0000
.nodeset v(xdut.xbq.xcmlp.xcfp.1)=1.0291
.nodeset v(xdut.xbq.xcmlp.xcfn.1)=1.0291
.nodeset v(xdut.xbq.xcmlp.vpb)={vdd-1.1766}
.nodeset v(xdut.xbq.xcmlp.s1)={vdd-1.2709}
.nodeset v(xdut.xbq.xcmlp.s2)={vdd-1.2593}
.nodeset v(xdut.xbq.xcmlp.d1)=0.9146
.nodeset v(xdut.xbq.xcmlp.xrdeg.dt)=0.0000
.nodeset v(xdut.xbq.xcmlp.mo)={vdd-1.3924}
.nodeset v(xdut.xbq.xck.1)=1.0290
.nodeset v(xdut.xcmp.enb)={vdd-0.0000}
.nodeset v(xdut.xcmp.nref)=0.0000
.nodeset v(xdut.xcmp.pb)={vdd-0.0000}
.nodeset v(xdut.xcmp.tail)=0.7692
.nodeset v(xdut.xcmp.xa)=0.2043
.nodeset v(xdut.xcmp.xb)=0.2107
.nodeset v(xdut.xcmp.ym)={vdd-0.2736}
.nodeset v(xdut.xcmp.z)=0.0000
.nodeset v(xdut.xcmp.zb)={vdd-0.0000}
.nodeset v(xdut.xcmp.wn)={vdd-0.0000}
.nodeset v(xdut.xcmp.nand)={vdd-0.5558}
