* Channel nodesets at tt, written by tools/make_nodesets.py; do not edit
* Each node follows the supply and the code pins. The drawn preamplifier's nets do so under their
* extracted names, and stand as plain numbers under their schematic names, because ngspice
* ignores a plain nodeset on a missing node. Nodes inside its devices have no extracted name.
.nodeset v(dda_div)={1.44388 + 0.0209167*(vdd - 3.3) + 0.00724*(bit(tcode, 1) - 0) + 0.01448*(bit(tcode, 2) - 0) + 0.02896*(bit(tcode, 4) - 0) + 0.05793*(bit(tcode, 8) - 1)}
.nodeset v(dda_out)={1.44388 + 0.0209167*(vdd - 3.3) + 0.00724*(bit(tcode, 1) - 0) + 0.01448*(bit(tcode, 2) - 0) + 0.02896*(bit(tcode, 4) - 0) + 0.05793*(bit(tcode, 8) - 1)}
.nodeset v(fast)={1.46783 + 0.0204833*(vdd - 3.3)}
.nodeset v(fast_fb)={1.46783 + 0.0204833*(vdd - 3.3)}
.nodeset v(icmp)={2.34608 + 0.998383*(vdd - 3.3)}
.nodeset v(idda)={2.44861 + 0.9988*(vdd - 3.3)}
.nodeset v(ilpff)={2.54571 + 0.9968*(vdd - 3.3) + -0.00491*(bit(ccode, 1) - 0) + -0.00964*(bit(ccode, 2) - 0) + -0.01862*(bit(ccode, 4) - 0) + -0.04977*(bit(ccode, 8) - 1)}
.nodeset v(ilpfs)={2.62594 + 0.9975*(vdd - 3.3) + -0.00345*(bit(ccode, 1) - 0) + -0.00675*(bit(ccode, 2) - 0) + -0.01296*(bit(ccode, 4) - 0) + -0.03633*(bit(ccode, 8) - 1)}
.nodeset v(inn)={0 + 0*(vdd - 3.3)}
.nodeset v(inp)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(ipre)={2.0942 + 0.993967*(vdd - 3.3)}
.nodeset v(iref)={1.43291 + 0.0014*(vdd - 3.3)}
.nodeset v(ith)={1.45081 + 0.0211167*(vdd - 3.3) + 0.00801*(bit(tcode, 1) - 0) + 0.01601*(bit(tcode, 2) - 0) + 0.03202*(bit(tcode, 4) - 0) + 0.06403*(bit(tcode, 8) - 1)}
.nodeset v(por)={7.13913e-10 + 1.4897e-09*(vdd - 3.3)}
.nodeset v(por_bias)={7.13913e-10 + 1.4897e-09*(vdd - 3.3)}
.nodeset v(pre_out)={1.46794 + 0.0204833*(vdd - 3.3)}
.nodeset v(pre_vg)={1.4679 + 0.0205*(vdd - 3.3)}
.nodeset v(pre_vn)={1.4679 + 0.0205*(vdd - 3.3)}
.nodeset v(slow)={1.46784 + 0.0204833*(vdd - 3.3)}
.nodeset v(slow_fb)={1.46784 + 0.0204833*(vdd - 3.3)}
.nodeset v(spike)={7.55313e-10 + 1.53266e-09*(vdd - 3.3)}
.nodeset v(vcm_out)={1.44394 + 0.0209167*(vdd - 3.3) + 0.00724*(bit(tcode, 1) - 0) + 0.01449*(bit(tcode, 2) - 0) + 0.02897*(bit(tcode, 4) - 0) + 0.05792*(bit(tcode, 8) - 1)}
.nodeset v(vcm_pre)={1.46794 + 0.0205*(vdd - 3.3)}
.nodeset v(xbias.cmpcas)={0.603102 + 0.00365667*(vdd - 3.3)}
.nodeset v(xbias.ddacas)={0.603414 + 0.00359667*(vdd - 3.3)}
.nodeset v(xbias.det1)={2.45974 + 0.9973*(vdd - 3.3)}
.nodeset v(xbias.det2)={1.61951 + 0.9946*(vdd - 3.3)}
.nodeset v(xbias.fast0)={1.13793e-07 + 1.95833e-08*(vdd - 3.3) + 2.33401*(bit(ccode, 1) - 0)}
.nodeset v(xbias.fast1)={5.68967e-08 + 9.79133e-09*(vdd - 3.3) + 2.31595*(bit(ccode, 2) - 0)}
.nodeset v(xbias.fast2)={2.84484e-08 + 4.89583e-09*(vdd - 3.3) + 2.29761*(bit(ccode, 4) - 0)}
.nodeset v(xbias.fast3)={2.27909 + 0.858633*(vdd - 3.3) + 2.27909*(bit(ccode, 8) - 1)}
.nodeset v(xbias.nfast)={0.472742 + 0.00116833*(vdd - 3.3)}
.nodeset v(xbias.nref)={0.59989 + 0.000583333*(vdd - 3.3)}
.nodeset v(xbias.nslow)={0.428791 + 0.00122833*(vdd - 3.3)}
.nodeset v(xbias.pfast)={2.58255 + 0.997983*(vdd - 3.3)}
.nodeset v(xbias.porramp)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xbias.porstack)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xbias.porx)={9.82912e-09 + 2.53681e-08*(vdd - 3.3)}
.nodeset v(xbias.pory)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xbias.pslow)={2.65253 + 0.99835*(vdd - 3.3)}
.nodeset v(xbias.pth)={2.59875 + 0.998133*(vdd - 3.3)}
.nodeset v(xbias.pvcm)={2.48202 + 0.998917*(vdd - 3.3)}
.nodeset v(xbias.rout1)={1.23767 + 0.0179333*(vdd - 3.3) + 0.0062*(bit(tcode, 1) - 0) + 0.01241*(bit(tcode, 2) - 0) + 0.02482*(bit(tcode, 4) - 0) + 0.04966*(bit(tcode, 8) - 1)}
.nodeset v(xbias.rout2)={1.03139 + 0.0149333*(vdd - 3.3) + 0.00517*(bit(tcode, 1) - 0) + 0.01034*(bit(tcode, 2) - 0) + 0.02069*(bit(tcode, 4) - 0) + 0.041378*(bit(tcode, 8) - 1)}
.nodeset v(xbias.rout3)={0.82511 + 0.01195*(vdd - 3.3) + 0.004138*(bit(tcode, 1) - 0) + 0.008275*(bit(tcode, 2) - 0) + 0.01655*(bit(tcode, 4) - 0) + 0.033101*(bit(tcode, 8) - 1)}
.nodeset v(xbias.rout4)={0.618832 + 0.00896167*(vdd - 3.3) + 0.003104*(bit(tcode, 1) - 0) + 0.006207*(bit(tcode, 2) - 0) + 0.012413*(bit(tcode, 4) - 0) + 0.024825*(bit(tcode, 8) - 1)}
.nodeset v(xbias.rout5)={0.412555 + 0.005975*(vdd - 3.3) + 0.002069*(bit(tcode, 1) - 0) + 0.004137*(bit(tcode, 2) - 0) + 0.008275*(bit(tcode, 4) - 0) + 0.016551*(bit(tcode, 8) - 1)}
.nodeset v(xbias.rout6)={0.206277 + 0.00298833*(vdd - 3.3) + 0.001035*(bit(tcode, 1) - 0) + 0.002069*(bit(tcode, 2) - 0) + 0.004138*(bit(tcode, 4) - 0) + 0.008275*(bit(tcode, 8) - 1)}
.nodeset v(xbias.rpre1)={1.41551 + 0.01975*(vdd - 3.3)}
.nodeset v(xbias.rpre10)={0.943674 + 0.0131733*(vdd - 3.3)}
.nodeset v(xbias.rpre11)={0.891248 + 0.0124417*(vdd - 3.3)}
.nodeset v(xbias.rpre12)={0.838822 + 0.01171*(vdd - 3.3)}
.nodeset v(xbias.rpre13)={0.786395 + 0.0109767*(vdd - 3.3)}
.nodeset v(xbias.rpre14)={0.733969 + 0.010245*(vdd - 3.3)}
.nodeset v(xbias.rpre15)={0.681542 + 0.00951333*(vdd - 3.3)}
.nodeset v(xbias.rpre16)={0.629116 + 0.00878167*(vdd - 3.3)}
.nodeset v(xbias.rpre17)={0.57669 + 0.00805*(vdd - 3.3)}
.nodeset v(xbias.rpre18)={0.524263 + 0.00731833*(vdd - 3.3)}
.nodeset v(xbias.rpre19)={0.471837 + 0.00658667*(vdd - 3.3)}
.nodeset v(xbias.rpre2)={1.36309 + 0.0190167*(vdd - 3.3)}
.nodeset v(xbias.rpre20)={0.41941 + 0.005855*(vdd - 3.3)}
.nodeset v(xbias.rpre21)={0.366984 + 0.00512333*(vdd - 3.3)}
.nodeset v(xbias.rpre22)={0.314558 + 0.00439167*(vdd - 3.3)}
.nodeset v(xbias.rpre23)={0.262131 + 0.00366*(vdd - 3.3)}
.nodeset v(xbias.rpre24)={0.209705 + 0.00292667*(vdd - 3.3)}
.nodeset v(xbias.rpre25)={0.157279 + 0.002195*(vdd - 3.3)}
.nodeset v(xbias.rpre26)={0.104853 + 0.00146333*(vdd - 3.3)}
.nodeset v(xbias.rpre27)={0.0524263 + 0.000731833*(vdd - 3.3)}
.nodeset v(xbias.rpre3)={1.31066 + 0.0183*(vdd - 3.3)}
.nodeset v(xbias.rpre4)={1.25823 + 0.0175667*(vdd - 3.3)}
.nodeset v(xbias.rpre5)={1.20581 + 0.0168333*(vdd - 3.3)}
.nodeset v(xbias.rpre6)={1.15338 + 0.0161*(vdd - 3.3)}
.nodeset v(xbias.rpre7)={1.10095 + 0.0153667*(vdd - 3.3)}
.nodeset v(xbias.rpre8)={1.04853 + 0.0146333*(vdd - 3.3)}
.nodeset v(xbias.rpre9)={0.996101 + 0.0138983*(vdd - 3.3)}
.nodeset v(xbias.slow0)={3.61212e-07 + 5.994e-08*(vdd - 3.3) + 2.3656*(bit(ccode, 1) - 0)}
.nodeset v(xbias.slow1)={1.80606e-07 + 2.997e-08*(vdd - 3.3) + 2.34772*(bit(ccode, 2) - 0)}
.nodeset v(xbias.slow2)={9.03032e-08 + 1.4985e-08*(vdd - 3.3) + 2.32974*(bit(ccode, 4) - 0)}
.nodeset v(xbias.slow3)={2.3118 + 0.858517*(vdd - 3.3) + 2.3118*(bit(ccode, 8) - 1)}
.nodeset v(xbias.thb0)={3.29998 + 1*(vdd - 3.3) + -3.29998*(bit(tcode, 1) - 0)}
.nodeset v(xbias.thb1)={3.29998 + 1*(vdd - 3.3) + -3.29998*(bit(tcode, 2) - 0)}
.nodeset v(xbias.thb2)={3.29998 + 1*(vdd - 3.3) + -3.29998*(bit(tcode, 4) - 0)}
.nodeset v(xbias.thb3)={7.55248e-10 + 1.53273e-09*(vdd - 3.3) + -3.29998*(bit(tcode, 8) - 1)}
.nodeset v(xbias.thd0)={3.29998 + 1*(vdd - 3.3) + -1.83919*(bit(tcode, 1) - 0)}
.nodeset v(xbias.thd1)={3.29998 + 1*(vdd - 3.3) + -1.82949*(bit(tcode, 2) - 0)}
.nodeset v(xbias.thd2)={3.29998 + 1*(vdd - 3.3) + -1.81073*(bit(tcode, 4) - 0)}
.nodeset v(xbias.thd3)={1.46673 + 0.0539833*(vdd - 3.3) + 0.00703*(bit(tcode, 1) - 0) + 0.01416*(bit(tcode, 2) - 0) + 0.02865*(bit(tcode, 4) - 0) + -1.83325*(bit(tcode, 8) - 1)}
.nodeset v(xbias.thdon)={1.45293 + 0.0263667*(vdd - 3.3) + 0.00786*(bit(tcode, 1) - 0) + 0.01574*(bit(tcode, 2) - 0) + 0.03153*(bit(tcode, 4) - 0) + 0.06174*(bit(tcode, 8) - 1)}
.nodeset v(xbias.vcmcas)={0.605673 + 0.00374667*(vdd - 3.3)}
.nodeset v(xbias.vddlow)={0.00709418 + -0.00809985*(vdd - 3.3)}
.nodeset v(xbias.xcpor.1)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xbias.xcvcmout1.1)={1.44394 + 0.0209167*(vdd - 3.3) + 0.00724*(bit(tcode, 1) - 0) + 0.01449*(bit(tcode, 2) - 0) + 0.02897*(bit(tcode, 4) - 0) + 0.05792*(bit(tcode, 8) - 1)}
.nodeset v(xbias.xcvcmout2.1)={1.44394 + 0.0209167*(vdd - 3.3) + 0.00724*(bit(tcode, 1) - 0) + 0.01449*(bit(tcode, 2) - 0) + 0.02897*(bit(tcode, 4) - 0) + 0.05792*(bit(tcode, 8) - 1)}
.nodeset v(xbias.xcvcmpre.1)={1.46794 + 0.0205*(vdd - 3.3)}
.nodeset v(xbias.xrrout1.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrout2.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrout3.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrout4.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrout5.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrout6.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrout7.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre1.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre10.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre11.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre12.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre13.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre14.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre15.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre16.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre17.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre18.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre19.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre2.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre20.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre21.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre22.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre23.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre24.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre25.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre26.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre27.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre28.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre3.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre4.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre5.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre6.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre7.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre8.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrrpre9.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xcmp.diode)={0.732558 + 0.00137167*(vdd - 3.3) + 0.001096*(bit(tcode, 2) - 0) + 0.002183*(bit(tcode, 4) - 0) + 0.004463*(bit(tcode, 8) - 1)}
.nodeset v(xcmp.first)={0.125494 + -0.00044*(vdd - 3.3) + -0.003622*(bit(tcode, 1) - 0) + -0.006941*(bit(tcode, 2) - 0) + -0.012861*(bit(tcode, 4) - 0) + -0.083489*(bit(tcode, 8) - 1)}
.nodeset v(xcmp.gain)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xcmp.hgate)={1.36312 + 0.00131667*(vdd - 3.3)}
.nodeset v(xcmp.high)={1.33251e-09 + 3.14697e-09*(vdd - 3.3)}
.nodeset v(xcmp.hp1)={3.28111 + 0.9999*(vdd - 3.3)}
.nodeset v(xcmp.hp2)={3.2599 + 0.999817*(vdd - 3.3)}
.nodeset v(xcmp.hp3)={3.23529 + 0.999717*(vdd - 3.3)}
.nodeset v(xcmp.hp4)={3.20507 + 0.999567*(vdd - 3.3)}
.nodeset v(xcmp.hp5)={3.16308 + 0.999383*(vdd - 3.3)}
.nodeset v(xcmp.href)={0.59556 + 0.000593333*(vdd - 3.3)}
.nodeset v(xcmp.low)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xcmp.na)={0.0473908 + 0.000218167*(vdd - 3.3)}
.nodeset v(xcmp.ny)={0.0417155 + 5.43333e-05*(vdd - 3.3) + -0.0019511*(bit(tcode, 4) - 0) + -0.0042828*(bit(tcode, 8) - 1)}
.nodeset v(xcmp.sh)={0.0867928 + 0.000123833*(vdd - 3.3) + 0.0012096*(bit(tcode, 4) - 0) + 0.0024324*(bit(tcode, 8) - 1)}
.nodeset v(xcmp.sl)={0.195529 + 0.00111333*(vdd - 3.3) + 0.001031*(bit(tcode, 2) - 0) + 0.002057*(bit(tcode, 4) - 0) + 0.004174*(bit(tcode, 8) - 1)}
.nodeset v(xcmp.steer)={0.0867926 + 0.000123667*(vdd - 3.3) + 0.0012096*(bit(tcode, 4) - 0) + 0.002434*(bit(tcode, 8) - 1)}
.nodeset v(xcmp.tail)={2.16236 + 0.0218167*(vdd - 3.3) + 0.0076*(bit(tcode, 1) - 0) + 0.01521*(bit(tcode, 2) - 0) + 0.03041*(bit(tcode, 4) - 0) + 0.06091*(bit(tcode, 8) - 1)}
.nodeset v(xcmp.xrth.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdda.a)={0.952759 + 0.00220167*(vdd - 3.3)}
.nodeset v(xdda.divider1)={1.4439 + 0.0209167*(vdd - 3.3) + 0.00724*(bit(tcode, 1) - 0) + 0.01448*(bit(tcode, 2) - 0) + 0.02896*(bit(tcode, 4) - 0) + 0.05793*(bit(tcode, 8) - 1)}
.nodeset v(xdda.divider2)={1.44391 + 0.0209*(vdd - 3.3) + 0.00724*(bit(tcode, 1) - 0) + 0.01448*(bit(tcode, 2) - 0) + 0.02896*(bit(tcode, 4) - 0) + 0.05793*(bit(tcode, 8) - 1)}
.nodeset v(xdda.mna1)={0.24135 + 0.00107167*(vdd - 3.3)}
.nodeset v(xdda.mna10)={0.0532381 + 0.000252167*(vdd - 3.3)}
.nodeset v(xdda.mna11)={0.0414654 + 0.000197*(vdd - 3.3)}
.nodeset v(xdda.mna12)={0.0303327 + 0.000144333*(vdd - 3.3)}
.nodeset v(xdda.mna13)={0.0197545 + 9.41667e-05*(vdd - 3.3)}
.nodeset v(xdda.mna14)={0.00966216 + 4.61833e-05*(vdd - 3.3)}
.nodeset v(xdda.mna2)={0.19985 + 0.000906667*(vdd - 3.3)}
.nodeset v(xdda.mna3)={0.170599 + 0.000783333*(vdd - 3.3)}
.nodeset v(xdda.mna4)={0.147119 + 0.00068*(vdd - 3.3)}
.nodeset v(xdda.mna5)={0.127129 + 0.000591667*(vdd - 3.3)}
.nodeset v(xdda.mna6)={0.109524 + 0.000511667*(vdd - 3.3)}
.nodeset v(xdda.mna7)={0.0936714 + 0.0004395*(vdd - 3.3)}
.nodeset v(xdda.mna8)={0.0791734 + 0.000372667*(vdd - 3.3)}
.nodeset v(xdda.mna9)={0.0657598 + 0.000310667*(vdd - 3.3)}
.nodeset v(xdda.mnx1)={0.24133 + 0.00107167*(vdd - 3.3)}
.nodeset v(xdda.mnx10)={0.0532364 + 0.000252167*(vdd - 3.3)}
.nodeset v(xdda.mnx11)={0.0414642 + 0.000196833*(vdd - 3.3)}
.nodeset v(xdda.mnx12)={0.0303319 + 0.000144333*(vdd - 3.3)}
.nodeset v(xdda.mnx13)={0.0197539 + 9.41667e-05*(vdd - 3.3)}
.nodeset v(xdda.mnx14)={0.00966189 + 4.61833e-05*(vdd - 3.3)}
.nodeset v(xdda.mnx2)={0.199838 + 0.000905*(vdd - 3.3)}
.nodeset v(xdda.mnx3)={0.17059 + 0.000783333*(vdd - 3.3)}
.nodeset v(xdda.mnx4)={0.147113 + 0.00068*(vdd - 3.3)}
.nodeset v(xdda.mnx5)={0.127124 + 0.000591667*(vdd - 3.3)}
.nodeset v(xdda.mnx6)={0.10952 + 0.000511667*(vdd - 3.3)}
.nodeset v(xdda.mnx7)={0.0936681 + 0.0004395*(vdd - 3.3)}
.nodeset v(xdda.mnx8)={0.0791708 + 0.000372667*(vdd - 3.3)}
.nodeset v(xdda.mnx9)={0.0657577 + 0.000310667*(vdd - 3.3)}
.nodeset v(xdda.moa1)={0.145204 + 0.000646667*(vdd - 3.3)}
.nodeset v(xdda.moa2)={0.0820779 + 0.000372167*(vdd - 3.3)}
.nodeset v(xdda.moa3)={0.0367434 + 0.000168333*(vdd - 3.3)}
.nodeset v(xdda.mob1)={0.145204 + 0.000646667*(vdd - 3.3)}
.nodeset v(xdda.mob2)={0.0820779 + 0.000372167*(vdd - 3.3)}
.nodeset v(xdda.mob3)={0.0367434 + 0.000168333*(vdd - 3.3)}
.nodeset v(xdda.tail1)={2.00381 + 0.0209667*(vdd - 3.3)}
.nodeset v(xdda.tail2)={1.97991 + 0.0213833*(vdd - 3.3) + 0.00724*(bit(tcode, 1) - 0) + 0.01448*(bit(tcode, 2) - 0) + 0.02896*(bit(tcode, 4) - 0) + 0.05792*(bit(tcode, 8) - 1)}
.nodeset v(xdda.tap)={1.44393 + 0.0209167*(vdd - 3.3) + 0.00724*(bit(tcode, 1) - 0) + 0.01448*(bit(tcode, 2) - 0) + 0.02896*(bit(tcode, 4) - 0) + 0.05793*(bit(tcode, 8) - 1)}
.nodeset v(xdda.x)={0.931673 + 0.00204167*(vdd - 3.3)}
.nodeset v(xdda.xcc.1)={0.931673 + 0.00204167*(vdd - 3.3)}
.nodeset v(xdda.xr1.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdda.xr2a.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdda.xr2b.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdda.xr2c.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdda.xrz.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdda.zero)={0.931673 + 0.00204167*(vdd - 3.3)}
.nodeset v(xfast.mirror)={0.54054 + 0.00193167*(vdd - 3.3) + 0.002902*(bit(ccode, 1) - 0) + 0.005671*(bit(ccode, 2) - 0) + 0.010865*(bit(ccode, 4) - 0) + 0.030935*(bit(ccode, 8) - 1)}
.nodeset v(xfast.tail)={2.02532 + 0.0221667*(vdd - 3.3) + 0.00249*(bit(ccode, 1) - 0) + 0.00485*(bit(ccode, 2) - 0) + 0.00921*(bit(ccode, 4) - 0) + 0.02809*(bit(ccode, 8) - 1)}
.nodeset v(xfast.xcfilter1.1)={1.46783 + 0.0204833*(vdd - 3.3)}
.nodeset v(xfast.xcfilter2.1)={1.46783 + 0.0204833*(vdd - 3.3)}
.nodeset v(xpre.fold_out)={0.751964 + 0.00302833*(vdd - 3.3)}
.nodeset v(xpre.fold_ref)={0.754611 + 0.006235*(vdd - 3.3)}
.nodeset v(xpre.load_out)={2.49067 + 0.995133*(vdd - 3.3)}
.nodeset v(xpre.load_ref)={2.49121 + 0.995617*(vdd - 3.3)}
.nodeset v(xpre.mirror)={2.17647 + 0.99685*(vdd - 3.3)}
.nodeset v(xpre.nbias)={0.987425 + 0.00457667*(vdd - 3.3)}
.nodeset v(xpre.ncasc)={1.6012 + 0.00446667*(vdd - 3.3)}
.nodeset v(xpre.nstack)={0.731562 + 0.00222833*(vdd - 3.3)}
.nodeset v(xpre.pcasc)={1.35873 + 0.992733*(vdd - 3.3)}
.nodeset v(xpre.prgate)={2.15809 + 0.0255*(vdd - 3.3)}
.nodeset v(xpre.prs1)={3.24957 + 0.999467*(vdd - 3.3)}
.nodeset v(xpre.prs2)={3.18875 + 0.998833*(vdd - 3.3)}
.nodeset v(xpre.prs3)={3.10702 + 0.997967*(vdd - 3.3)}
.nodeset v(xpre.pstack)={2.42033 + 0.996033*(vdd - 3.3)}
.nodeset v(xpre.tail)={2.06892 + 0.0215833*(vdd - 3.3)}
.nodeset v(xpre.vp)={1.4679 + 0.0204833*(vdd - 3.3)}
.nodeset v(xpre.xcfn.1)={1.46794 + 0.0204833*(vdd - 3.3)}
.nodeset v(xpre.xcfp.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn1.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn10.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn100.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn11.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn12.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn13.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn14.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn15.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn16.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn17.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn18.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn19.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn2.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn20.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn21.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn22.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn23.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn24.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn25.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn26.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn27.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn28.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn29.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn3.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn30.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn31.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn32.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn33.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn34.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn35.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn36.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn37.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn38.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn39.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn4.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn40.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn41.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn42.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn43.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn44.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn45.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn46.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn47.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn48.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn49.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn5.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn50.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn51.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn52.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn53.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn54.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn55.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn56.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn57.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn58.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn59.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn6.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn60.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn61.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn62.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn63.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn64.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn65.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn66.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn67.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn68.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn69.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn7.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn70.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn71.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn72.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn73.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn74.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn75.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn76.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn77.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn78.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn79.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn8.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn80.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn81.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn82.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn83.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn84.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn85.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn86.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn87.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn88.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn89.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn9.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn90.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn91.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn92.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn93.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn94.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn95.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn96.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn97.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn98.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinn99.1)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp1.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp10.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp100.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp11.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp12.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp13.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp14.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp15.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp16.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp17.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp18.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp19.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp2.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp20.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp21.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp22.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp23.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp24.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp25.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp26.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp27.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp28.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp29.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp3.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp30.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp31.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp32.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp33.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp34.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp35.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp36.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp37.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp38.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp39.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp4.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp40.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp41.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp42.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp43.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp44.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp45.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp46.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp47.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp48.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp49.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp5.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp50.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp51.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp52.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp53.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp54.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp55.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp56.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp57.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp58.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp59.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp6.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp60.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp61.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp62.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp63.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp64.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp65.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp66.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp67.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp68.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp69.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp7.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp70.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp71.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp72.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp73.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp74.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp75.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp76.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp77.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp78.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp79.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp8.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp80.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp81.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp82.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp83.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp84.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp85.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp86.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp87.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp88.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp89.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp9.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp90.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp91.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp92.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp93.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp94.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp95.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp96.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp97.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp98.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcinp99.1)={0 + 0*(vdd - 3.3)}
.nodeset v(xpre.xcprgate.1)={2.15809 + 0.0255*(vdd - 3.3)}
.nodeset v(xslow.mirror)={0.488962 + 0.00178*(vdd - 3.3) + 0.002414*(bit(ccode, 1) - 0) + 0.004704*(bit(ccode, 2) - 0) + 0.008963*(bit(ccode, 4) - 0) + 0.026661*(bit(ccode, 8) - 1)}
.nodeset v(xslow.tail)={1.97702 + 0.0222833*(vdd - 3.3) + 0.00242*(bit(ccode, 1) - 0) + 0.0047*(bit(ccode, 2) - 0) + 0.00891*(bit(ccode, 4) - 0) + 0.02754*(bit(ccode, 8) - 1)}
.nodeset v(xslow.xcfilter1.1)={1.46784 + 0.0204833*(vdd - 3.3)}
.nodeset v(xslow.xcfilter2.1)={1.46784 + 0.0204833*(vdd - 3.3)}
