* Channel nodesets at tt, written by tools/make_nodesets.py; do not edit
* Each node follows the supply and the code pins. The drawn preamplifier's nets do so under their
* extracted names, and stand as plain numbers under their schematic names, because ngspice
* ignores a plain nodeset on a missing node. Nodes inside its devices have no extracted name.
.nodeset v(dda_div)={1.44292 + 0.02065*(vdd - 3.3) + 0.00725*(bit(tcode, 1) - 0) + 0.01451*(bit(tcode, 2) - 0) + 0.02901*(bit(tcode, 4) - 0) + 0.05802*(bit(tcode, 8) - 1)}
.nodeset v(dda_out)={1.44292 + 0.02065*(vdd - 3.3) + 0.00725*(bit(tcode, 1) - 0) + 0.01451*(bit(tcode, 2) - 0) + 0.02901*(bit(tcode, 4) - 0) + 0.05802*(bit(tcode, 8) - 1)}
.nodeset v(fast)={1.46783 + 0.0203*(vdd - 3.3)}
.nodeset v(fast_fb)={1.46783 + 0.0203*(vdd - 3.3)}
.nodeset v(icmp)={2.34608 + 0.9984*(vdd - 3.3)}
.nodeset v(idda)={2.44861 + 0.9988*(vdd - 3.3)}
.nodeset v(ilpff)={2.54571 + 0.9969*(vdd - 3.3) + -0.00491*(bit(ccode, 1) - 0) + -0.00964*(bit(ccode, 2) - 0) + -0.01862*(bit(ccode, 4) - 0) + -0.04977*(bit(ccode, 8) - 1)}
.nodeset v(ilpfs)={2.62594 + 0.9976*(vdd - 3.3) + -0.00345*(bit(ccode, 1) - 0) + -0.00675*(bit(ccode, 2) - 0) + -0.01296*(bit(ccode, 4) - 0) + -0.03633*(bit(ccode, 8) - 1)}
.nodeset v(inn)={0 + 0*(vdd - 3.3)}
.nodeset v(inp)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(ipre)={2.0942 + 0.99405*(vdd - 3.3)}
.nodeset v(iref)={1.43291 + 0.0014*(vdd - 3.3)}
.nodeset v(ith)={1.44986 + 0.02085*(vdd - 3.3) + 0.00801*(bit(tcode, 1) - 0) + 0.01603*(bit(tcode, 2) - 0) + 0.03206*(bit(tcode, 4) - 0) + 0.06413*(bit(tcode, 8) - 1)}
.nodeset v(por)={7.13913e-10 + 1.42955e-09*(vdd - 3.3)}
.nodeset v(por_bias)={7.13913e-10 + 1.42955e-09*(vdd - 3.3)}
.nodeset v(pre_out)={1.46794 + 0.0203*(vdd - 3.3)}
.nodeset v(pre_vg)={1.4679 + 0.0203*(vdd - 3.3)}
.nodeset v(pre_vn)={1.4679 + 0.0203*(vdd - 3.3)}
.nodeset v(slow)={1.46784 + 0.0203*(vdd - 3.3)}
.nodeset v(slow_fb)={1.46784 + 0.0203*(vdd - 3.3)}
.nodeset v(spike)={7.55313e-10 + 1.47109e-09*(vdd - 3.3)}
.nodeset v(vcm_out)={1.44299 + 0.02065*(vdd - 3.3) + 0.00725*(bit(tcode, 1) - 0) + 0.0145*(bit(tcode, 2) - 0) + 0.029*(bit(tcode, 4) - 0) + 0.05802*(bit(tcode, 8) - 1)}
.nodeset v(vcm_pre)={1.46794 + 0.0203*(vdd - 3.3)}
.nodeset v(xbias.cmpcas)={0.603102 + 0.003645*(vdd - 3.3)}
.nodeset v(xbias.ddacas)={0.603414 + 0.00359*(vdd - 3.3)}
.nodeset v(xbias.det1)={2.57666 + 0.9983*(vdd - 3.3)}
.nodeset v(xbias.det2)={1.54312 + 0.996*(vdd - 3.3)}
.nodeset v(xbias.fast0)={1.13793e-07 + 1.97e-08*(vdd - 3.3) + 2.33401*(bit(ccode, 1) - 0)}
.nodeset v(xbias.fast1)={5.68967e-08 + 9.848e-09*(vdd - 3.3) + 2.31595*(bit(ccode, 2) - 0)}
.nodeset v(xbias.fast2)={2.84484e-08 + 4.924e-09*(vdd - 3.3) + 2.29761*(bit(ccode, 4) - 0)}
.nodeset v(xbias.fast3)={2.27909 + 0.8587*(vdd - 3.3) + 2.27909*(bit(ccode, 8) - 1)}
.nodeset v(xbias.nfast)={0.472742 + 0.001135*(vdd - 3.3)}
.nodeset v(xbias.nfilt1)={0.59989 + 0.00058*(vdd - 3.3)}
.nodeset v(xbias.nfilt2)={0.59989 + 0.00058*(vdd - 3.3)}
.nodeset v(xbias.nfilt3)={0.59989 + 0.00058*(vdd - 3.3)}
.nodeset v(xbias.nfilt4)={0.59989 + 0.00058*(vdd - 3.3)}
.nodeset v(xbias.nfilt5)={0.59989 + 0.00058*(vdd - 3.3)}
.nodeset v(xbias.nfilt6)={0.59989 + 0.00058*(vdd - 3.3)}
.nodeset v(xbias.nfilt7)={0.59989 + 0.00058*(vdd - 3.3)}
.nodeset v(xbias.nfilt8)={0.59989 + 0.00058*(vdd - 3.3)}
.nodeset v(xbias.nfilt9)={0.59989 + 0.00058*(vdd - 3.3)}
.nodeset v(xbias.nref)={0.59989 + 0.00058*(vdd - 3.3)}
.nodeset v(xbias.nrefm)={0.59989 + 0.00058*(vdd - 3.3)}
.nodeset v(xbias.nslow)={0.428791 + 0.00119*(vdd - 3.3)}
.nodeset v(xbias.pfast)={2.58255 + 0.99805*(vdd - 3.3)}
.nodeset v(xbias.porramp)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xbias.porstack)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xbias.porx)={9.82912e-09 + 2.43184e-08*(vdd - 3.3)}
.nodeset v(xbias.pory)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xbias.pslow)={2.65253 + 0.9984*(vdd - 3.3)}
.nodeset v(xbias.pth)={2.59875 + 0.9982*(vdd - 3.3)}
.nodeset v(xbias.pvcm)={2.48202 + 0.9989*(vdd - 3.3)}
.nodeset v(xbias.rout1)={1.23685 + 0.01775*(vdd - 3.3) + 0.00621*(bit(tcode, 1) - 0) + 0.01243*(bit(tcode, 2) - 0) + 0.02486*(bit(tcode, 4) - 0) + 0.04974*(bit(tcode, 8) - 1)}
.nodeset v(xbias.rout2)={1.0307 + 0.01475*(vdd - 3.3) + 0.00518*(bit(tcode, 1) - 0) + 0.01036*(bit(tcode, 2) - 0) + 0.02072*(bit(tcode, 4) - 0) + 0.041439*(bit(tcode, 8) - 1)}
.nodeset v(xbias.rout3)={0.824563 + 0.01181*(vdd - 3.3) + 0.004144*(bit(tcode, 1) - 0) + 0.008288*(bit(tcode, 2) - 0) + 0.016575*(bit(tcode, 4) - 0) + 0.033154*(bit(tcode, 8) - 1)}
.nodeset v(xbias.rout4)={0.618422 + 0.008855*(vdd - 3.3) + 0.003108*(bit(tcode, 1) - 0) + 0.006216*(bit(tcode, 2) - 0) + 0.012432*(bit(tcode, 4) - 0) + 0.024866*(bit(tcode, 8) - 1)}
.nodeset v(xbias.rout5)={0.412281 + 0.005905*(vdd - 3.3) + 0.002072*(bit(tcode, 1) - 0) + 0.004144*(bit(tcode, 2) - 0) + 0.008288*(bit(tcode, 4) - 0) + 0.016577*(bit(tcode, 8) - 1)}
.nodeset v(xbias.rout6)={0.206141 + 0.00295*(vdd - 3.3) + 0.001036*(bit(tcode, 1) - 0) + 0.002072*(bit(tcode, 2) - 0) + 0.004143*(bit(tcode, 4) - 0) + 0.008289*(bit(tcode, 8) - 1)}
.nodeset v(xbias.rpre1)={1.41551 + 0.01955*(vdd - 3.3)}
.nodeset v(xbias.rpre10)={0.943674 + 0.01305*(vdd - 3.3)}
.nodeset v(xbias.rpre11)={0.891248 + 0.012325*(vdd - 3.3)}
.nodeset v(xbias.rpre12)={0.838822 + 0.0116*(vdd - 3.3)}
.nodeset v(xbias.rpre13)={0.786395 + 0.010875*(vdd - 3.3)}
.nodeset v(xbias.rpre14)={0.733969 + 0.01015*(vdd - 3.3)}
.nodeset v(xbias.rpre15)={0.681542 + 0.009425*(vdd - 3.3)}
.nodeset v(xbias.rpre16)={0.629116 + 0.0087*(vdd - 3.3)}
.nodeset v(xbias.rpre17)={0.57669 + 0.007975*(vdd - 3.3)}
.nodeset v(xbias.rpre18)={0.524263 + 0.00725*(vdd - 3.3)}
.nodeset v(xbias.rpre19)={0.471837 + 0.006525*(vdd - 3.3)}
.nodeset v(xbias.rpre2)={1.36309 + 0.01885*(vdd - 3.3)}
.nodeset v(xbias.rpre20)={0.41941 + 0.0058*(vdd - 3.3)}
.nodeset v(xbias.rpre21)={0.366984 + 0.005075*(vdd - 3.3)}
.nodeset v(xbias.rpre22)={0.314558 + 0.00435*(vdd - 3.3)}
.nodeset v(xbias.rpre23)={0.262131 + 0.003625*(vdd - 3.3)}
.nodeset v(xbias.rpre24)={0.209705 + 0.002895*(vdd - 3.3)}
.nodeset v(xbias.rpre25)={0.157279 + 0.002175*(vdd - 3.3)}
.nodeset v(xbias.rpre26)={0.104853 + 0.00145*(vdd - 3.3)}
.nodeset v(xbias.rpre27)={0.0524263 + 0.0007245*(vdd - 3.3)}
.nodeset v(xbias.rpre3)={1.31066 + 0.0181*(vdd - 3.3)}
.nodeset v(xbias.rpre4)={1.25823 + 0.01735*(vdd - 3.3)}
.nodeset v(xbias.rpre5)={1.20581 + 0.0167*(vdd - 3.3)}
.nodeset v(xbias.rpre6)={1.15338 + 0.01595*(vdd - 3.3)}
.nodeset v(xbias.rpre7)={1.10095 + 0.01525*(vdd - 3.3)}
.nodeset v(xbias.rpre8)={1.04853 + 0.0145*(vdd - 3.3)}
.nodeset v(xbias.rpre9)={0.996101 + 0.013775*(vdd - 3.3)}
.nodeset v(xbias.slow0)={3.61212e-07 + 6.0365e-08*(vdd - 3.3) + 2.3656*(bit(ccode, 1) - 0)}
.nodeset v(xbias.slow1)={1.80606e-07 + 3.018e-08*(vdd - 3.3) + 2.34772*(bit(ccode, 2) - 0)}
.nodeset v(xbias.slow2)={9.03032e-08 + 1.5091e-08*(vdd - 3.3) + 2.32974*(bit(ccode, 4) - 0)}
.nodeset v(xbias.slow3)={2.3118 + 0.8585*(vdd - 3.3) + 2.3118*(bit(ccode, 8) - 1)}
.nodeset v(xbias.thb0)={3.29998 + 1*(vdd - 3.3) + -3.29998*(bit(tcode, 1) - 0)}
.nodeset v(xbias.thb1)={3.29998 + 1*(vdd - 3.3) + -3.29998*(bit(tcode, 2) - 0)}
.nodeset v(xbias.thb2)={3.29998 + 1*(vdd - 3.3) + -3.29998*(bit(tcode, 4) - 0)}
.nodeset v(xbias.thb3)={7.55248e-10 + 1.47116e-09*(vdd - 3.3) + -3.29998*(bit(tcode, 8) - 1)}
.nodeset v(xbias.thd0)={3.29998 + 1*(vdd - 3.3) + -1.84012*(bit(tcode, 1) - 0)}
.nodeset v(xbias.thd1)={3.29998 + 1*(vdd - 3.3) + -1.8304*(bit(tcode, 2) - 0)}
.nodeset v(xbias.thd2)={3.29998 + 1*(vdd - 3.3) + -1.81161*(bit(tcode, 4) - 0)}
.nodeset v(xbias.thd3)={1.4659 + 0.05035*(vdd - 3.3) + 0.00703*(bit(tcode, 1) - 0) + 0.01415*(bit(tcode, 2) - 0) + 0.02865*(bit(tcode, 4) - 0) + -1.83408*(bit(tcode, 8) - 1)}
.nodeset v(xbias.thdon)={1.45199 + 0.02525*(vdd - 3.3) + 0.00787*(bit(tcode, 1) - 0) + 0.01576*(bit(tcode, 2) - 0) + 0.03157*(bit(tcode, 4) - 0) + 0.06178*(bit(tcode, 8) - 1)}
.nodeset v(xbias.vcmcas)={0.605673 + 0.00374*(vdd - 3.3)}
.nodeset v(xbias.vddlow)={0.00450859 + -0.00500265*(vdd - 3.3)}
.nodeset v(xbias.xcfilt.1)={0.59989 + 0.00058*(vdd - 3.3)}
.nodeset v(xbias.xcpor.1)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xbias.xcvcmout1.1)={1.44299 + 0.02065*(vdd - 3.3) + 0.00725*(bit(tcode, 1) - 0) + 0.0145*(bit(tcode, 2) - 0) + 0.029*(bit(tcode, 4) - 0) + 0.05802*(bit(tcode, 8) - 1)}
.nodeset v(xbias.xcvcmout2.1)={1.44299 + 0.02065*(vdd - 3.3) + 0.00725*(bit(tcode, 1) - 0) + 0.0145*(bit(tcode, 2) - 0) + 0.029*(bit(tcode, 4) - 0) + 0.05802*(bit(tcode, 8) - 1)}
.nodeset v(xbias.xcvcmpre.1)={1.46794 + 0.0203*(vdd - 3.3)}
.nodeset v(xbias.xrfilt1.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrfilt10.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrfilt2.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrfilt3.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrfilt4.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrfilt5.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrfilt6.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrfilt7.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrfilt8.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xbias.xrfilt9.dt)={0 + 0*(vdd - 3.3)}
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
.nodeset v(xcmp.diode)={0.732558 + 0.00136*(vdd - 3.3) + 0.001096*(bit(tcode, 2) - 0) + 0.002183*(bit(tcode, 4) - 0) + 0.004463*(bit(tcode, 8) - 1)}
.nodeset v(xcmp.first)={0.125494 + -0.00042*(vdd - 3.3) + -0.003622*(bit(tcode, 1) - 0) + -0.006941*(bit(tcode, 2) - 0) + -0.01286*(bit(tcode, 4) - 0) + -0.083488*(bit(tcode, 8) - 1)}
.nodeset v(xcmp.gain)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xcmp.high)={1.33251e-09 + 3.01945e-09*(vdd - 3.3)}
.nodeset v(xcmp.hp1)={3.28111 + 0.9999*(vdd - 3.3)}
.nodeset v(xcmp.hp2)={3.2599 + 0.99985*(vdd - 3.3)}
.nodeset v(xcmp.hp3)={3.23528 + 0.99975*(vdd - 3.3)}
.nodeset v(xcmp.hp4)={3.20505 + 0.99955*(vdd - 3.3)}
.nodeset v(xcmp.hp5)={3.16304 + 0.9994*(vdd - 3.3)}
.nodeset v(xcmp.href)={0.595569 + 0.000595*(vdd - 3.3)}
.nodeset v(xcmp.low)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xcmp.na)={0.0473908 + 0.000216*(vdd - 3.3)}
.nodeset v(xcmp.ny)={0.0417155 + 5.55e-05*(vdd - 3.3) + -0.001951*(bit(tcode, 4) - 0) + -0.0042828*(bit(tcode, 8) - 1)}
.nodeset v(xcmp.steer)={0.182446 + 0.001095*(vdd - 3.3) + 0.001076*(bit(tcode, 2) - 0) + 0.002146*(bit(tcode, 4) - 0) + 0.004366*(bit(tcode, 8) - 1)}
.nodeset v(xcmp.tail)={2.1614 + 0.0216*(vdd - 3.3) + 0.00762*(bit(tcode, 1) - 0) + 0.01524*(bit(tcode, 2) - 0) + 0.03046*(bit(tcode, 4) - 0) + 0.061*(bit(tcode, 8) - 1)}
.nodeset v(xcmp.xrth.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdda.a)={0.952759 + 0.00218*(vdd - 3.3)}
.nodeset v(xdda.divider1)={1.44294 + 0.02065*(vdd - 3.3) + 0.00725*(bit(tcode, 1) - 0) + 0.0145*(bit(tcode, 2) - 0) + 0.029*(bit(tcode, 4) - 0) + 0.05802*(bit(tcode, 8) - 1)}
.nodeset v(xdda.divider2)={1.44295 + 0.02065*(vdd - 3.3) + 0.00726*(bit(tcode, 1) - 0) + 0.01451*(bit(tcode, 2) - 0) + 0.02901*(bit(tcode, 4) - 0) + 0.05802*(bit(tcode, 8) - 1)}
.nodeset v(xdda.mna1)={0.24135 + 0.00106*(vdd - 3.3)}
.nodeset v(xdda.mna10)={0.0532381 + 0.0002495*(vdd - 3.3)}
.nodeset v(xdda.mna11)={0.0414654 + 0.000195*(vdd - 3.3)}
.nodeset v(xdda.mna12)={0.0303327 + 0.000143*(vdd - 3.3)}
.nodeset v(xdda.mna13)={0.0197545 + 9.3e-05*(vdd - 3.3)}
.nodeset v(xdda.mna14)={0.00966216 + 4.57e-05*(vdd - 3.3)}
.nodeset v(xdda.mna2)={0.19985 + 0.000895*(vdd - 3.3)}
.nodeset v(xdda.mna3)={0.170599 + 0.000775*(vdd - 3.3)}
.nodeset v(xdda.mna4)={0.147119 + 0.00067*(vdd - 3.3)}
.nodeset v(xdda.mna5)={0.127129 + 0.000585*(vdd - 3.3)}
.nodeset v(xdda.mna6)={0.109524 + 0.000505*(vdd - 3.3)}
.nodeset v(xdda.mna7)={0.0936714 + 0.000435*(vdd - 3.3)}
.nodeset v(xdda.mna8)={0.0791734 + 0.000369*(vdd - 3.3)}
.nodeset v(xdda.mna9)={0.0657598 + 0.0003075*(vdd - 3.3)}
.nodeset v(xdda.mnx1)={0.24133 + 0.00106*(vdd - 3.3)}
.nodeset v(xdda.mnx10)={0.0532364 + 0.0002495*(vdd - 3.3)}
.nodeset v(xdda.mnx11)={0.0414642 + 0.000195*(vdd - 3.3)}
.nodeset v(xdda.mnx12)={0.0303319 + 0.0001425*(vdd - 3.3)}
.nodeset v(xdda.mnx13)={0.0197539 + 9.3e-05*(vdd - 3.3)}
.nodeset v(xdda.mnx14)={0.0096619 + 4.57e-05*(vdd - 3.3)}
.nodeset v(xdda.mnx2)={0.199838 + 0.0009*(vdd - 3.3)}
.nodeset v(xdda.mnx3)={0.170591 + 0.000775*(vdd - 3.3)}
.nodeset v(xdda.mnx4)={0.147113 + 0.000675*(vdd - 3.3)}
.nodeset v(xdda.mnx5)={0.127124 + 0.000585*(vdd - 3.3)}
.nodeset v(xdda.mnx6)={0.10952 + 0.000505*(vdd - 3.3)}
.nodeset v(xdda.mnx7)={0.0936682 + 0.000435*(vdd - 3.3)}
.nodeset v(xdda.mnx8)={0.0791708 + 0.000369*(vdd - 3.3)}
.nodeset v(xdda.mnx9)={0.0657578 + 0.0003075*(vdd - 3.3)}
.nodeset v(xdda.moa1)={0.145204 + 0.00064*(vdd - 3.3)}
.nodeset v(xdda.moa2)={0.0820777 + 0.0003685*(vdd - 3.3)}
.nodeset v(xdda.moa3)={0.0367433 + 0.0001665*(vdd - 3.3)}
.nodeset v(xdda.mob1)={0.145204 + 0.00064*(vdd - 3.3)}
.nodeset v(xdda.mob2)={0.0820777 + 0.0003685*(vdd - 3.3)}
.nodeset v(xdda.mob3)={0.0367433 + 0.0001665*(vdd - 3.3)}
.nodeset v(xdda.tail1)={2.00381 + 0.02075*(vdd - 3.3)}
.nodeset v(xdda.tail2)={1.97895 + 0.0211*(vdd - 3.3) + 0.00725*(bit(tcode, 1) - 0) + 0.0145*(bit(tcode, 2) - 0) + 0.029*(bit(tcode, 4) - 0) + 0.05801*(bit(tcode, 8) - 1)}
.nodeset v(xdda.tap)={1.44297 + 0.0207*(vdd - 3.3) + 0.00725*(bit(tcode, 1) - 0) + 0.0145*(bit(tcode, 2) - 0) + 0.02901*(bit(tcode, 4) - 0) + 0.05802*(bit(tcode, 8) - 1)}
.nodeset v(xdda.x)={0.931674 + 0.002025*(vdd - 3.3)}
.nodeset v(xdda.xcc.1)={0.931674 + 0.002025*(vdd - 3.3)}
.nodeset v(xdda.xr1.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdda.xr2a.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdda.xr2b.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdda.xr2c.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdda.xrz.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdda.zero)={0.931674 + 0.002025*(vdd - 3.3)}
.nodeset v(xfast.mirror)={0.54054 + 0.00186*(vdd - 3.3) + 0.002902*(bit(ccode, 1) - 0) + 0.005671*(bit(ccode, 2) - 0) + 0.010865*(bit(ccode, 4) - 0) + 0.030935*(bit(ccode, 8) - 1)}
.nodeset v(xfast.tail)={2.02532 + 0.0219*(vdd - 3.3) + 0.00249*(bit(ccode, 1) - 0) + 0.00485*(bit(ccode, 2) - 0) + 0.00921*(bit(ccode, 4) - 0) + 0.02809*(bit(ccode, 8) - 1)}
.nodeset v(xfast.xcfilter1.1)={1.46783 + 0.0203*(vdd - 3.3)}
.nodeset v(xfast.xcfilter2.1)={1.46783 + 0.0203*(vdd - 3.3)}
.nodeset v(xpre.fold_out)={0.751964 + 0.002975*(vdd - 3.3)}
.nodeset v(xpre.fold_ref)={0.754611 + 0.006165*(vdd - 3.3)}
.nodeset v(xpre.load_out)={2.49067 + 0.9952*(vdd - 3.3)}
.nodeset v(xpre.load_ref)={2.49121 + 0.9957*(vdd - 3.3)}
.nodeset v(xpre.mirror)={2.17647 + 0.99685*(vdd - 3.3)}
.nodeset v(xpre.nbias)={0.987425 + 0.00451*(vdd - 3.3)}
.nodeset v(xpre.ncasc)={1.6012 + 0.0044*(vdd - 3.3)}
.nodeset v(xpre.nstack)={0.731562 + 0.002195*(vdd - 3.3)}
.nodeset v(xpre.pcasc)={1.35873 + 0.99285*(vdd - 3.3)}
.nodeset v(xpre.prgate)={2.15809 + 0.0253*(vdd - 3.3)}
.nodeset v(xpre.prs1)={3.24957 + 0.99945*(vdd - 3.3)}
.nodeset v(xpre.prs2)={3.18875 + 0.99885*(vdd - 3.3)}
.nodeset v(xpre.prs3)={3.10702 + 0.998*(vdd - 3.3)}
.nodeset v(xpre.pstack)={2.42033 + 0.99605*(vdd - 3.3)}
.nodeset v(xpre.tail)={2.06892 + 0.02135*(vdd - 3.3)}
.nodeset v(xpre.vp)={1.4679 + 0.0203*(vdd - 3.3)}
.nodeset v(xpre.xcfn.1)={1.46794 + 0.0203*(vdd - 3.3)}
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
.nodeset v(xpre.xcprgate.1)={2.15809 + 0.0253*(vdd - 3.3)}
.nodeset v(xslow.mirror)={0.488962 + 0.00172*(vdd - 3.3) + 0.002414*(bit(ccode, 1) - 0) + 0.004704*(bit(ccode, 2) - 0) + 0.008963*(bit(ccode, 4) - 0) + 0.026661*(bit(ccode, 8) - 1)}
.nodeset v(xslow.tail)={1.97702 + 0.022*(vdd - 3.3) + 0.00242*(bit(ccode, 1) - 0) + 0.0047*(bit(ccode, 2) - 0) + 0.00891*(bit(ccode, 4) - 0) + 0.02754*(bit(ccode, 8) - 1)}
.nodeset v(xslow.xcfilter1.1)={1.46784 + 0.0203*(vdd - 3.3)}
.nodeset v(xslow.xcfilter2.1)={1.46784 + 0.0203*(vdd - 3.3)}
