* Channel nodesets at tt, written by tools/make_nodesets.py; do not edit
* Each node follows the supply and the code pins. The drawn preamplifier's nets do so under their
* extracted names, and stand as plain numbers under their schematic names, because ngspice
* ignores a plain nodeset on a missing node. Nodes inside its devices have no extracted name.
.nodeset v(inn)={0 + 0*(vdd - 3.3)}
.nodeset v(inp)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(iref)={1.43291 + 0.0014*(vdd - 3.3)}
.nodeset v(spike)={7.55313e-10 + 1.47109e-09*(vdd - 3.3)}
.nodeset v(xdut.dda_out)={1.44292 + 0.02065*(vdd - 3.3) + 0.00725*(bit(tcode, 1) - 0) + 0.01451*(bit(tcode, 2) - 0) + 0.02901*(bit(tcode, 4) - 0) + 0.05802*(bit(tcode, 8) - 1)}
.nodeset v(xdut.fast)={1.46783 + 0.0203*(vdd - 3.3)}
.nodeset v(xdut.icmp)={2.34608 + 0.9984*(vdd - 3.3)}
.nodeset v(xdut.idda)={2.44861 + 0.9988*(vdd - 3.3)}
.nodeset v(xdut.ilpff)={2.54571 + 0.9969*(vdd - 3.3) + -0.00491*(bit(ccode, 1) - 0) + -0.00964*(bit(ccode, 2) - 0) + -0.01862*(bit(ccode, 4) - 0) + -0.04977*(bit(ccode, 8) - 1)}
.nodeset v(xdut.ilpfs)={2.62594 + 0.9976*(vdd - 3.3) + -0.00345*(bit(ccode, 1) - 0) + -0.00675*(bit(ccode, 2) - 0) + -0.01296*(bit(ccode, 4) - 0) + -0.03633*(bit(ccode, 8) - 1)}
.nodeset v(xdut.ipre)={2.0942 + 0.99405*(vdd - 3.3)}
.nodeset v(xdut.ith)={1.44986 + 0.02085*(vdd - 3.3) + 0.00801*(bit(tcode, 1) - 0) + 0.01603*(bit(tcode, 2) - 0) + 0.03206*(bit(tcode, 4) - 0) + 0.06413*(bit(tcode, 8) - 1)}
.nodeset v(xdut.por)={7.13913e-10 + 1.42955e-09*(vdd - 3.3)}
.nodeset v(xdut.pre_out)={1.46794 + 0.0203*(vdd - 3.3)}
.nodeset v(xdut.slow)={1.46784 + 0.0203*(vdd - 3.3)}
.nodeset v(xdut.vcm_out)={1.44299 + 0.02065*(vdd - 3.3) + 0.00725*(bit(tcode, 1) - 0) + 0.0145*(bit(tcode, 2) - 0) + 0.029*(bit(tcode, 4) - 0) + 0.05802*(bit(tcode, 8) - 1)}
.nodeset v(xdut.vcm_pre)={1.46794 + 0.0203*(vdd - 3.3)}
.nodeset v(xdut.xbias.cmpcas)={0.603102 + 0.003645*(vdd - 3.3)}
.nodeset v(xdut.xbias.ddacas)={0.603414 + 0.00359*(vdd - 3.3)}
.nodeset v(xdut.xbias.det1)={2.57666 + 0.9983*(vdd - 3.3)}
.nodeset v(xdut.xbias.det2)={1.54312 + 0.996*(vdd - 3.3)}
.nodeset v(xdut.xbias.fast0)={1.13793e-07 + 1.97e-08*(vdd - 3.3) + 2.33401*(bit(ccode, 1) - 0)}
.nodeset v(xdut.xbias.fast1)={5.68967e-08 + 9.848e-09*(vdd - 3.3) + 2.31595*(bit(ccode, 2) - 0)}
.nodeset v(xdut.xbias.fast2)={2.84484e-08 + 4.924e-09*(vdd - 3.3) + 2.29761*(bit(ccode, 4) - 0)}
.nodeset v(xdut.xbias.fast3)={2.27909 + 0.8587*(vdd - 3.3) + 2.27909*(bit(ccode, 8) - 1)}
.nodeset v(xdut.xbias.nfast)={0.472742 + 0.001135*(vdd - 3.3)}
.nodeset v(xdut.xbias.nfilt1)={0.59989 + 0.00058*(vdd - 3.3)}
.nodeset v(xdut.xbias.nfilt2)={0.59989 + 0.00058*(vdd - 3.3)}
.nodeset v(xdut.xbias.nfilt3)={0.59989 + 0.00058*(vdd - 3.3)}
.nodeset v(xdut.xbias.nfilt4)={0.59989 + 0.00058*(vdd - 3.3)}
.nodeset v(xdut.xbias.nfilt5)={0.59989 + 0.00058*(vdd - 3.3)}
.nodeset v(xdut.xbias.nfilt6)={0.59989 + 0.00058*(vdd - 3.3)}
.nodeset v(xdut.xbias.nfilt7)={0.59989 + 0.00058*(vdd - 3.3)}
.nodeset v(xdut.xbias.nfilt8)={0.59989 + 0.00058*(vdd - 3.3)}
.nodeset v(xdut.xbias.nfilt9)={0.59989 + 0.00058*(vdd - 3.3)}
.nodeset v(xdut.xbias.nref)={0.59989 + 0.00058*(vdd - 3.3)}
.nodeset v(xdut.xbias.nrefm)={0.59989 + 0.00058*(vdd - 3.3)}
.nodeset v(xdut.xbias.nslow)={0.428791 + 0.00119*(vdd - 3.3)}
.nodeset v(xdut.xbias.pfast)={2.58255 + 0.99805*(vdd - 3.3)}
.nodeset v(xdut.xbias.porramp)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xdut.xbias.porstack)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xdut.xbias.porx)={9.82912e-09 + 2.43184e-08*(vdd - 3.3)}
.nodeset v(xdut.xbias.pory)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xdut.xbias.pslow)={2.65253 + 0.9984*(vdd - 3.3)}
.nodeset v(xdut.xbias.pth)={2.59875 + 0.9982*(vdd - 3.3)}
.nodeset v(xdut.xbias.pvcm)={2.48202 + 0.9989*(vdd - 3.3)}
.nodeset v(xdut.xbias.rout1)={1.23685 + 0.01775*(vdd - 3.3) + 0.00621*(bit(tcode, 1) - 0) + 0.01243*(bit(tcode, 2) - 0) + 0.02486*(bit(tcode, 4) - 0) + 0.04974*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xbias.rout2)={1.0307 + 0.01475*(vdd - 3.3) + 0.00518*(bit(tcode, 1) - 0) + 0.01036*(bit(tcode, 2) - 0) + 0.02072*(bit(tcode, 4) - 0) + 0.041439*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xbias.rout3)={0.824563 + 0.01181*(vdd - 3.3) + 0.004144*(bit(tcode, 1) - 0) + 0.008288*(bit(tcode, 2) - 0) + 0.016575*(bit(tcode, 4) - 0) + 0.033154*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xbias.rout4)={0.618422 + 0.008855*(vdd - 3.3) + 0.003108*(bit(tcode, 1) - 0) + 0.006216*(bit(tcode, 2) - 0) + 0.012432*(bit(tcode, 4) - 0) + 0.024866*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xbias.rout5)={0.412281 + 0.005905*(vdd - 3.3) + 0.002072*(bit(tcode, 1) - 0) + 0.004144*(bit(tcode, 2) - 0) + 0.008288*(bit(tcode, 4) - 0) + 0.016577*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xbias.rout6)={0.206141 + 0.00295*(vdd - 3.3) + 0.001036*(bit(tcode, 1) - 0) + 0.002072*(bit(tcode, 2) - 0) + 0.004143*(bit(tcode, 4) - 0) + 0.008289*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xbias.rpre1)={1.41551 + 0.01955*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre10)={0.943674 + 0.01305*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre11)={0.891248 + 0.012325*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre12)={0.838822 + 0.0116*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre13)={0.786395 + 0.010875*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre14)={0.733969 + 0.01015*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre15)={0.681542 + 0.009425*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre16)={0.629116 + 0.0087*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre17)={0.57669 + 0.007975*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre18)={0.524263 + 0.00725*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre19)={0.471837 + 0.006525*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre2)={1.36309 + 0.01885*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre20)={0.41941 + 0.0058*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre21)={0.366984 + 0.005075*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre22)={0.314558 + 0.00435*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre23)={0.262131 + 0.003625*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre24)={0.209705 + 0.002895*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre25)={0.157279 + 0.002175*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre26)={0.104853 + 0.00145*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre27)={0.0524263 + 0.0007245*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre3)={1.31066 + 0.0181*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre4)={1.25823 + 0.01735*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre5)={1.20581 + 0.0167*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre6)={1.15338 + 0.01595*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre7)={1.10095 + 0.01525*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre8)={1.04853 + 0.0145*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre9)={0.996101 + 0.013775*(vdd - 3.3)}
.nodeset v(xdut.xbias.slow0)={3.61212e-07 + 6.0365e-08*(vdd - 3.3) + 2.3656*(bit(ccode, 1) - 0)}
.nodeset v(xdut.xbias.slow1)={1.80606e-07 + 3.018e-08*(vdd - 3.3) + 2.34772*(bit(ccode, 2) - 0)}
.nodeset v(xdut.xbias.slow2)={9.03032e-08 + 1.5091e-08*(vdd - 3.3) + 2.32974*(bit(ccode, 4) - 0)}
.nodeset v(xdut.xbias.slow3)={2.3118 + 0.8585*(vdd - 3.3) + 2.3118*(bit(ccode, 8) - 1)}
.nodeset v(xdut.xbias.thb0)={3.29998 + 1*(vdd - 3.3) + -3.29998*(bit(tcode, 1) - 0)}
.nodeset v(xdut.xbias.thb1)={3.29998 + 1*(vdd - 3.3) + -3.29998*(bit(tcode, 2) - 0)}
.nodeset v(xdut.xbias.thb2)={3.29998 + 1*(vdd - 3.3) + -3.29998*(bit(tcode, 4) - 0)}
.nodeset v(xdut.xbias.thb3)={7.55248e-10 + 1.47116e-09*(vdd - 3.3) + -3.29998*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xbias.thd0)={3.29998 + 1*(vdd - 3.3) + -1.84012*(bit(tcode, 1) - 0)}
.nodeset v(xdut.xbias.thd1)={3.29998 + 1*(vdd - 3.3) + -1.8304*(bit(tcode, 2) - 0)}
.nodeset v(xdut.xbias.thd2)={3.29998 + 1*(vdd - 3.3) + -1.81161*(bit(tcode, 4) - 0)}
.nodeset v(xdut.xbias.thd3)={1.4659 + 0.05035*(vdd - 3.3) + 0.00703*(bit(tcode, 1) - 0) + 0.01415*(bit(tcode, 2) - 0) + 0.02865*(bit(tcode, 4) - 0) + -1.83408*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xbias.thdon)={1.45199 + 0.02525*(vdd - 3.3) + 0.00787*(bit(tcode, 1) - 0) + 0.01576*(bit(tcode, 2) - 0) + 0.03157*(bit(tcode, 4) - 0) + 0.06178*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xbias.vcmcas)={0.605673 + 0.00374*(vdd - 3.3)}
.nodeset v(xdut.xbias.vddlow)={0.00450859 + -0.00500265*(vdd - 3.3)}
.nodeset v(xdut.xbias.xcfilt.1)={0.59989 + 0.00058*(vdd - 3.3)}
.nodeset v(xdut.xbias.xcpor.1)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xdut.xbias.xcvcmout1.1)={1.44299 + 0.02065*(vdd - 3.3) + 0.00725*(bit(tcode, 1) - 0) + 0.0145*(bit(tcode, 2) - 0) + 0.029*(bit(tcode, 4) - 0) + 0.05802*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xbias.xcvcmout2.1)={1.44299 + 0.02065*(vdd - 3.3) + 0.00725*(bit(tcode, 1) - 0) + 0.0145*(bit(tcode, 2) - 0) + 0.029*(bit(tcode, 4) - 0) + 0.05802*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xbias.xcvcmpre.1)={1.46794 + 0.0203*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrfilt1.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrfilt10.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrfilt2.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrfilt3.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrfilt4.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrfilt5.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrfilt6.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrfilt7.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrfilt8.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrfilt9.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrout1.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrout2.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrout3.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrout4.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrout5.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrout6.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrout7.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre1.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre10.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre11.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre12.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre13.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre14.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre15.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre16.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre17.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre18.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre19.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre2.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre20.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre21.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre22.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre23.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre24.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre25.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre26.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre27.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre28.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre3.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre4.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre5.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre6.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre7.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre8.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xbias.xrrpre9.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xcmp.diode)={0.732558 + 0.00136*(vdd - 3.3) + 0.001096*(bit(tcode, 2) - 0) + 0.002183*(bit(tcode, 4) - 0) + 0.004463*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xcmp.first)={0.125494 + -0.00042*(vdd - 3.3) + -0.003622*(bit(tcode, 1) - 0) + -0.006941*(bit(tcode, 2) - 0) + -0.01286*(bit(tcode, 4) - 0) + -0.083488*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xcmp.gain)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xdut.xcmp.high)={1.33251e-09 + 3.01945e-09*(vdd - 3.3)}
.nodeset v(xdut.xcmp.hp1)={3.28111 + 0.9999*(vdd - 3.3)}
.nodeset v(xdut.xcmp.hp2)={3.2599 + 0.99985*(vdd - 3.3)}
.nodeset v(xdut.xcmp.hp3)={3.23528 + 0.99975*(vdd - 3.3)}
.nodeset v(xdut.xcmp.hp4)={3.20505 + 0.99955*(vdd - 3.3)}
.nodeset v(xdut.xcmp.hp5)={3.16304 + 0.9994*(vdd - 3.3)}
.nodeset v(xdut.xcmp.href)={0.595569 + 0.000595*(vdd - 3.3)}
.nodeset v(xdut.xcmp.low)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xdut.xcmp.na)={0.0473908 + 0.000216*(vdd - 3.3)}
.nodeset v(xdut.xcmp.ny)={0.0417155 + 5.55e-05*(vdd - 3.3) + -0.001951*(bit(tcode, 4) - 0) + -0.0042828*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xcmp.steer)={0.182446 + 0.001095*(vdd - 3.3) + 0.001076*(bit(tcode, 2) - 0) + 0.002146*(bit(tcode, 4) - 0) + 0.004366*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xcmp.tail)={2.1614 + 0.0216*(vdd - 3.3) + 0.00762*(bit(tcode, 1) - 0) + 0.01524*(bit(tcode, 2) - 0) + 0.03046*(bit(tcode, 4) - 0) + 0.061*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xcmp.xrth.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.a)={0.952759 + 0.00218*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.divider1)={1.44294 + 0.02065*(vdd - 3.3) + 0.00725*(bit(tcode, 1) - 0) + 0.0145*(bit(tcode, 2) - 0) + 0.029*(bit(tcode, 4) - 0) + 0.05802*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xdda.xcore.divider2)={1.44295 + 0.02065*(vdd - 3.3) + 0.00726*(bit(tcode, 1) - 0) + 0.01451*(bit(tcode, 2) - 0) + 0.02901*(bit(tcode, 4) - 0) + 0.05802*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xdda.xcore.mna1)={0.24135 + 0.00106*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mna10)={0.0532381 + 0.0002495*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mna11)={0.0414654 + 0.000195*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mna12)={0.0303327 + 0.000143*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mna13)={0.0197545 + 9.3e-05*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mna14)={0.00966216 + 4.57e-05*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mna2)={0.19985 + 0.000895*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mna3)={0.170599 + 0.000775*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mna4)={0.147119 + 0.00067*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mna5)={0.127129 + 0.000585*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mna6)={0.109524 + 0.000505*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mna7)={0.0936714 + 0.000435*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mna8)={0.0791734 + 0.000369*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mna9)={0.0657598 + 0.0003075*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx1)={0.24133 + 0.00106*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx10)={0.0532364 + 0.0002495*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx11)={0.0414642 + 0.000195*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx12)={0.0303319 + 0.0001425*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx13)={0.0197539 + 9.3e-05*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx14)={0.0096619 + 4.57e-05*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx2)={0.199838 + 0.0009*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx3)={0.170591 + 0.000775*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx4)={0.147113 + 0.000675*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx5)={0.127124 + 0.000585*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx6)={0.10952 + 0.000505*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx7)={0.0936682 + 0.000435*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx8)={0.0791708 + 0.000369*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx9)={0.0657578 + 0.0003075*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.moa1)={0.145204 + 0.00064*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.moa2)={0.0820777 + 0.0003685*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.moa3)={0.0367433 + 0.0001665*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mob1)={0.145204 + 0.00064*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mob2)={0.0820777 + 0.0003685*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mob3)={0.0367433 + 0.0001665*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.tail1)={2.00381 + 0.02075*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.tail2)={1.97895 + 0.0211*(vdd - 3.3) + 0.00725*(bit(tcode, 1) - 0) + 0.0145*(bit(tcode, 2) - 0) + 0.029*(bit(tcode, 4) - 0) + 0.05801*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xdda.xcore.tap)={1.44297 + 0.0207*(vdd - 3.3) + 0.00725*(bit(tcode, 1) - 0) + 0.0145*(bit(tcode, 2) - 0) + 0.02901*(bit(tcode, 4) - 0) + 0.05802*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xdda.xcore.x)={0.931674 + 0.002025*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.xcc.1)={0.931674 + 0.002025*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.xr1.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.xr2a.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.xr2b.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.xr2c.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.xrz.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.zero)={0.931674 + 0.002025*(vdd - 3.3)}
.nodeset v(xdut.xfast.xcore.mirror)={0.54054 + 0.00186*(vdd - 3.3) + 0.002902*(bit(ccode, 1) - 0) + 0.005671*(bit(ccode, 2) - 0) + 0.010865*(bit(ccode, 4) - 0) + 0.030935*(bit(ccode, 8) - 1)}
.nodeset v(xdut.xfast.xcore.tail)={2.02532 + 0.0219*(vdd - 3.3) + 0.00249*(bit(ccode, 1) - 0) + 0.00485*(bit(ccode, 2) - 0) + 0.00921*(bit(ccode, 4) - 0) + 0.02809*(bit(ccode, 8) - 1)}
.nodeset v(xdut.xfast.xcore.xcfilter1.1)={1.46783 + 0.0203*(vdd - 3.3)}
.nodeset v(xdut.xfast.xcore.xcfilter2.1)={1.46783 + 0.0203*(vdd - 3.3)}
.nodeset v(xdut.xpre.vn)={1.4679 + 0.0203*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.fold_out)=0.751964
.nodeset v(xdut.xpre.xcore_fold_out)={0.751964 + 0.002975*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.fold_ref)=0.754611
.nodeset v(xdut.xpre.xcore_fold_ref)={0.754611 + 0.006165*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.load_out)=2.49067
.nodeset v(xdut.xpre.xcore_load_out)={2.49067 + 0.9952*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.load_ref)=2.49121
.nodeset v(xdut.xpre.xcore_load_ref)={2.49121 + 0.9957*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.mirror)=2.17647
.nodeset v(xdut.xpre.xcore_mirror)={2.17647 + 0.99685*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.nbias)=0.987425
.nodeset v(xdut.xpre.xcore_nbias)={0.987425 + 0.00451*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.ncasc)=1.6012
.nodeset v(xdut.xpre.xcore_ncasc)={1.6012 + 0.0044*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.nstack)=0.731562
.nodeset v(xdut.xpre.xcore_nstack)={0.731562 + 0.002195*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.pcasc)=1.35873
.nodeset v(xdut.xpre.xcore_pcasc)={1.35873 + 0.99285*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.prgate)=2.15809
.nodeset v(xdut.xpre.xcore_prgate)={2.15809 + 0.0253*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.prs1)=3.24957
.nodeset v(xdut.xpre.xcore_prs1)={3.24957 + 0.99945*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.prs2)=3.18875
.nodeset v(xdut.xpre.xcore_prs2)={3.18875 + 0.99885*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.prs3)=3.10702
.nodeset v(xdut.xpre.xcore_prs3)={3.10702 + 0.998*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.pstack)=2.42033
.nodeset v(xdut.xpre.xcore_pstack)={2.42033 + 0.99605*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.tail)=2.06892
.nodeset v(xdut.xpre.xcore_tail)={2.06892 + 0.02135*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.vp)=1.4679
.nodeset v(xdut.xpre.xcore_vp)={1.4679 + 0.0203*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.xcfn.1)=1.46794
.nodeset v(xdut.xpre.xcore.xcfp.1)=0
.nodeset v(xdut.xpre.xcore.xcinn1.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn10.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn100.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn11.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn12.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn13.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn14.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn15.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn16.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn17.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn18.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn19.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn2.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn20.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn21.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn22.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn23.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn24.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn25.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn26.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn27.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn28.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn29.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn3.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn30.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn31.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn32.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn33.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn34.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn35.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn36.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn37.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn38.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn39.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn4.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn40.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn41.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn42.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn43.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn44.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn45.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn46.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn47.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn48.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn49.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn5.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn50.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn51.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn52.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn53.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn54.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn55.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn56.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn57.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn58.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn59.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn6.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn60.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn61.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn62.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn63.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn64.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn65.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn66.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn67.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn68.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn69.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn7.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn70.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn71.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn72.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn73.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn74.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn75.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn76.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn77.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn78.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn79.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn8.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn80.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn81.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn82.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn83.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn84.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn85.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn86.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn87.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn88.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn89.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn9.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn90.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn91.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn92.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn93.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn94.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn95.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn96.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn97.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn98.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinn99.1)=-0.0500002
.nodeset v(xdut.xpre.xcore.xcinp1.1)=0
.nodeset v(xdut.xpre.xcore.xcinp10.1)=0
.nodeset v(xdut.xpre.xcore.xcinp100.1)=0
.nodeset v(xdut.xpre.xcore.xcinp11.1)=0
.nodeset v(xdut.xpre.xcore.xcinp12.1)=0
.nodeset v(xdut.xpre.xcore.xcinp13.1)=0
.nodeset v(xdut.xpre.xcore.xcinp14.1)=0
.nodeset v(xdut.xpre.xcore.xcinp15.1)=0
.nodeset v(xdut.xpre.xcore.xcinp16.1)=0
.nodeset v(xdut.xpre.xcore.xcinp17.1)=0
.nodeset v(xdut.xpre.xcore.xcinp18.1)=0
.nodeset v(xdut.xpre.xcore.xcinp19.1)=0
.nodeset v(xdut.xpre.xcore.xcinp2.1)=0
.nodeset v(xdut.xpre.xcore.xcinp20.1)=0
.nodeset v(xdut.xpre.xcore.xcinp21.1)=0
.nodeset v(xdut.xpre.xcore.xcinp22.1)=0
.nodeset v(xdut.xpre.xcore.xcinp23.1)=0
.nodeset v(xdut.xpre.xcore.xcinp24.1)=0
.nodeset v(xdut.xpre.xcore.xcinp25.1)=0
.nodeset v(xdut.xpre.xcore.xcinp26.1)=0
.nodeset v(xdut.xpre.xcore.xcinp27.1)=0
.nodeset v(xdut.xpre.xcore.xcinp28.1)=0
.nodeset v(xdut.xpre.xcore.xcinp29.1)=0
.nodeset v(xdut.xpre.xcore.xcinp3.1)=0
.nodeset v(xdut.xpre.xcore.xcinp30.1)=0
.nodeset v(xdut.xpre.xcore.xcinp31.1)=0
.nodeset v(xdut.xpre.xcore.xcinp32.1)=0
.nodeset v(xdut.xpre.xcore.xcinp33.1)=0
.nodeset v(xdut.xpre.xcore.xcinp34.1)=0
.nodeset v(xdut.xpre.xcore.xcinp35.1)=0
.nodeset v(xdut.xpre.xcore.xcinp36.1)=0
.nodeset v(xdut.xpre.xcore.xcinp37.1)=0
.nodeset v(xdut.xpre.xcore.xcinp38.1)=0
.nodeset v(xdut.xpre.xcore.xcinp39.1)=0
.nodeset v(xdut.xpre.xcore.xcinp4.1)=0
.nodeset v(xdut.xpre.xcore.xcinp40.1)=0
.nodeset v(xdut.xpre.xcore.xcinp41.1)=0
.nodeset v(xdut.xpre.xcore.xcinp42.1)=0
.nodeset v(xdut.xpre.xcore.xcinp43.1)=0
.nodeset v(xdut.xpre.xcore.xcinp44.1)=0
.nodeset v(xdut.xpre.xcore.xcinp45.1)=0
.nodeset v(xdut.xpre.xcore.xcinp46.1)=0
.nodeset v(xdut.xpre.xcore.xcinp47.1)=0
.nodeset v(xdut.xpre.xcore.xcinp48.1)=0
.nodeset v(xdut.xpre.xcore.xcinp49.1)=0
.nodeset v(xdut.xpre.xcore.xcinp5.1)=0
.nodeset v(xdut.xpre.xcore.xcinp50.1)=0
.nodeset v(xdut.xpre.xcore.xcinp51.1)=0
.nodeset v(xdut.xpre.xcore.xcinp52.1)=0
.nodeset v(xdut.xpre.xcore.xcinp53.1)=0
.nodeset v(xdut.xpre.xcore.xcinp54.1)=0
.nodeset v(xdut.xpre.xcore.xcinp55.1)=0
.nodeset v(xdut.xpre.xcore.xcinp56.1)=0
.nodeset v(xdut.xpre.xcore.xcinp57.1)=0
.nodeset v(xdut.xpre.xcore.xcinp58.1)=0
.nodeset v(xdut.xpre.xcore.xcinp59.1)=0
.nodeset v(xdut.xpre.xcore.xcinp6.1)=0
.nodeset v(xdut.xpre.xcore.xcinp60.1)=0
.nodeset v(xdut.xpre.xcore.xcinp61.1)=0
.nodeset v(xdut.xpre.xcore.xcinp62.1)=0
.nodeset v(xdut.xpre.xcore.xcinp63.1)=0
.nodeset v(xdut.xpre.xcore.xcinp64.1)=0
.nodeset v(xdut.xpre.xcore.xcinp65.1)=0
.nodeset v(xdut.xpre.xcore.xcinp66.1)=0
.nodeset v(xdut.xpre.xcore.xcinp67.1)=0
.nodeset v(xdut.xpre.xcore.xcinp68.1)=0
.nodeset v(xdut.xpre.xcore.xcinp69.1)=0
.nodeset v(xdut.xpre.xcore.xcinp7.1)=0
.nodeset v(xdut.xpre.xcore.xcinp70.1)=0
.nodeset v(xdut.xpre.xcore.xcinp71.1)=0
.nodeset v(xdut.xpre.xcore.xcinp72.1)=0
.nodeset v(xdut.xpre.xcore.xcinp73.1)=0
.nodeset v(xdut.xpre.xcore.xcinp74.1)=0
.nodeset v(xdut.xpre.xcore.xcinp75.1)=0
.nodeset v(xdut.xpre.xcore.xcinp76.1)=0
.nodeset v(xdut.xpre.xcore.xcinp77.1)=0
.nodeset v(xdut.xpre.xcore.xcinp78.1)=0
.nodeset v(xdut.xpre.xcore.xcinp79.1)=0
.nodeset v(xdut.xpre.xcore.xcinp8.1)=0
.nodeset v(xdut.xpre.xcore.xcinp80.1)=0
.nodeset v(xdut.xpre.xcore.xcinp81.1)=0
.nodeset v(xdut.xpre.xcore.xcinp82.1)=0
.nodeset v(xdut.xpre.xcore.xcinp83.1)=0
.nodeset v(xdut.xpre.xcore.xcinp84.1)=0
.nodeset v(xdut.xpre.xcore.xcinp85.1)=0
.nodeset v(xdut.xpre.xcore.xcinp86.1)=0
.nodeset v(xdut.xpre.xcore.xcinp87.1)=0
.nodeset v(xdut.xpre.xcore.xcinp88.1)=0
.nodeset v(xdut.xpre.xcore.xcinp89.1)=0
.nodeset v(xdut.xpre.xcore.xcinp9.1)=0
.nodeset v(xdut.xpre.xcore.xcinp90.1)=0
.nodeset v(xdut.xpre.xcore.xcinp91.1)=0
.nodeset v(xdut.xpre.xcore.xcinp92.1)=0
.nodeset v(xdut.xpre.xcore.xcinp93.1)=0
.nodeset v(xdut.xpre.xcore.xcinp94.1)=0
.nodeset v(xdut.xpre.xcore.xcinp95.1)=0
.nodeset v(xdut.xpre.xcore.xcinp96.1)=0
.nodeset v(xdut.xpre.xcore.xcinp97.1)=0
.nodeset v(xdut.xpre.xcore.xcinp98.1)=0
.nodeset v(xdut.xpre.xcore.xcinp99.1)=0
.nodeset v(xdut.xpre.xcore.xcprgate.1)=2.15809
.nodeset v(xdut.xslow.xcore.mirror)={0.488962 + 0.00172*(vdd - 3.3) + 0.002414*(bit(ccode, 1) - 0) + 0.004704*(bit(ccode, 2) - 0) + 0.008963*(bit(ccode, 4) - 0) + 0.026661*(bit(ccode, 8) - 1)}
.nodeset v(xdut.xslow.xcore.tail)={1.97702 + 0.022*(vdd - 3.3) + 0.00242*(bit(ccode, 1) - 0) + 0.0047*(bit(ccode, 2) - 0) + 0.00891*(bit(ccode, 4) - 0) + 0.02754*(bit(ccode, 8) - 1)}
.nodeset v(xdut.xslow.xcore.xcfilter1.1)={1.46784 + 0.0203*(vdd - 3.3)}
.nodeset v(xdut.xslow.xcore.xcfilter2.1)={1.46784 + 0.0203*(vdd - 3.3)}
