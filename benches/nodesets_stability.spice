* Channel nodesets at tt, written by tools/make_nodesets.py; do not edit
.nodeset v(dda_div)={1.44858 + 0.0389167*(vdd - 3.3)}
.nodeset v(dda_out)={1.44858 + 0.0389167*(vdd - 3.3)}
.nodeset v(fast)={1.47869 + 0.0394333*(vdd - 3.3)}
.nodeset v(fast_fb)={1.47869 + 0.0394333*(vdd - 3.3)}
.nodeset v(icmp)={2.34088 + 0.996167*(vdd - 3.3)}
.nodeset v(idda)={2.44462 + 0.997*(vdd - 3.3)}
.nodeset v(ilpff)={2.55114 + 0.99685*(vdd - 3.3)}
.nodeset v(ilpfs)={2.62547 + 0.9975*(vdd - 3.3)}
.nodeset v(inn)={0 + 0*(vdd - 3.3)}
.nodeset v(inp)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(ipre)={2.09193 + 0.993983*(vdd - 3.3)}
.nodeset v(iref)={0.600375 + 0.000581667*(vdd - 3.3)}
.nodeset v(ith)={1.4548 + 0.0391*(vdd - 3.3)}
.nodeset v(por)={7.13913e-10 + 1.4897e-09*(vdd - 3.3)}
.nodeset v(por_bias)={7.13913e-10 + 1.4897e-09*(vdd - 3.3)}
.nodeset v(pre_out)={1.4788 + 0.03945*(vdd - 3.3)}
.nodeset v(pre_vg)={1.47872 + 0.03945*(vdd - 3.3)}
.nodeset v(pre_vn)={1.47872 + 0.03945*(vdd - 3.3)}
.nodeset v(slow)={1.4787 + 0.0394333*(vdd - 3.3)}
.nodeset v(slow_fb)={1.4787 + 0.0394333*(vdd - 3.3)}
.nodeset v(spike)={7.55313e-10 + 1.53266e-09*(vdd - 3.3)}
.nodeset v(vcm_out)={1.44864 + 0.0389167*(vdd - 3.3)}
.nodeset v(vcm_pre)={1.4788 + 0.0394333*(vdd - 3.3)}
.nodeset v(xbias.fast0)={1.21364e-07 + 2.08383e-08*(vdd - 3.3)}
.nodeset v(xbias.fast1)={6.06822e-08 + 1.04192e-08*(vdd - 3.3)}
.nodeset v(xbias.fast2)={3.03411e-08 + 5.2095e-09*(vdd - 3.3)}
.nodeset v(xbias.fast3)={2.28101 + 0.858617*(vdd - 3.3)}
.nodeset v(xbias.nfast)={0.470165 + 0.00117*(vdd - 3.3)}
.nodeset v(xbias.nslow)={0.429091 + 0.001225*(vdd - 3.3)}
.nodeset v(xbias.pfast)={2.58717 + 0.998*(vdd - 3.3)}
.nodeset v(xbias.porramp)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xbias.porstack)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xbias.porx)={9.82913e-09 + 2.53681e-08*(vdd - 3.3)}
.nodeset v(xbias.pory)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xbias.pslow)={2.65211 + 0.99835*(vdd - 3.3)}
.nodeset v(xbias.pth)={2.59823 + 0.998133*(vdd - 3.3)}
.nodeset v(xbias.pvcm)={2.46536 + 0.997167*(vdd - 3.3)}
.nodeset v(xbias.rout1)={1.24169 + 0.0333667*(vdd - 3.3)}
.nodeset v(xbias.rout2)={1.03474 + 0.0278*(vdd - 3.3)}
.nodeset v(xbias.rout3)={0.827795 + 0.0222383*(vdd - 3.3)}
.nodeset v(xbias.rout4)={0.620846 + 0.01668*(vdd - 3.3)}
.nodeset v(xbias.rout5)={0.413897 + 0.01112*(vdd - 3.3)}
.nodeset v(xbias.rout6)={0.206949 + 0.00555833*(vdd - 3.3)}
.nodeset v(xbias.rpre1)={1.42598 + 0.03805*(vdd - 3.3)}
.nodeset v(xbias.rpre10)={0.950655 + 0.0253567*(vdd - 3.3)}
.nodeset v(xbias.rpre11)={0.897841 + 0.0239467*(vdd - 3.3)}
.nodeset v(xbias.rpre12)={0.845027 + 0.02254*(vdd - 3.3)}
.nodeset v(xbias.rpre13)={0.792213 + 0.0211317*(vdd - 3.3)}
.nodeset v(xbias.rpre14)={0.739398 + 0.0197217*(vdd - 3.3)}
.nodeset v(xbias.rpre15)={0.686584 + 0.0183133*(vdd - 3.3)}
.nodeset v(xbias.rpre16)={0.63377 + 0.0169033*(vdd - 3.3)}
.nodeset v(xbias.rpre17)={0.580956 + 0.0154967*(vdd - 3.3)}
.nodeset v(xbias.rpre18)={0.528142 + 0.0140867*(vdd - 3.3)}
.nodeset v(xbias.rpre19)={0.475327 + 0.0126783*(vdd - 3.3)}
.nodeset v(xbias.rpre2)={1.37317 + 0.0366333*(vdd - 3.3)}
.nodeset v(xbias.rpre20)={0.422513 + 0.0112683*(vdd - 3.3)}
.nodeset v(xbias.rpre21)={0.369699 + 0.00986167*(vdd - 3.3)}
.nodeset v(xbias.rpre22)={0.316885 + 0.00845167*(vdd - 3.3)}
.nodeset v(xbias.rpre23)={0.264071 + 0.00704333*(vdd - 3.3)}
.nodeset v(xbias.rpre24)={0.211257 + 0.005635*(vdd - 3.3)}
.nodeset v(xbias.rpre25)={0.158442 + 0.00422667*(vdd - 3.3)}
.nodeset v(xbias.rpre26)={0.105628 + 0.00281667*(vdd - 3.3)}
.nodeset v(xbias.rpre27)={0.0528141 + 0.00140883*(vdd - 3.3)}
.nodeset v(xbias.rpre3)={1.32036 + 0.0352167*(vdd - 3.3)}
.nodeset v(xbias.rpre4)={1.26754 + 0.0338167*(vdd - 3.3)}
.nodeset v(xbias.rpre5)={1.21473 + 0.0324*(vdd - 3.3)}
.nodeset v(xbias.rpre6)={1.16191 + 0.031*(vdd - 3.3)}
.nodeset v(xbias.rpre7)={1.1091 + 0.0295833*(vdd - 3.3)}
.nodeset v(xbias.rpre8)={1.05628 + 0.0281667*(vdd - 3.3)}
.nodeset v(xbias.rpre9)={1.00347 + 0.0267667*(vdd - 3.3)}
.nodeset v(xbias.slow0)={3.58264e-07 + 5.94933e-08*(vdd - 3.3)}
.nodeset v(xbias.slow1)={1.79132e-07 + 2.9745e-08*(vdd - 3.3)}
.nodeset v(xbias.slow2)={8.95663e-08 + 1.4873e-08*(vdd - 3.3)}
.nodeset v(xbias.slow3)={2.31158 + 0.8585*(vdd - 3.3)}
.nodeset v(xbias.thb0)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xbias.thb1)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xbias.thb2)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xbias.thb3)={7.55248e-10 + 1.53272e-09*(vdd - 3.3)}
.nodeset v(xbias.thd0)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xbias.thd1)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xbias.thd2)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xbias.thd3)={1.47034 + 0.0668833*(vdd - 3.3)}
.nodeset v(xbias.xcpor.1)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xbias.xcvcmout.1)={1.44864 + 0.0389167*(vdd - 3.3)}
.nodeset v(xbias.xcvcmpre.1)={1.4788 + 0.0394333*(vdd - 3.3)}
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
.nodeset v(xcmp.diode)={0.735318 + 0.00274833*(vdd - 3.3)}
.nodeset v(xcmp.first)={0.13084 + 0.000261667*(vdd - 3.3)}
.nodeset v(xcmp.gain)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xcmp.hgate)={1.36728 + 0.00308333*(vdd - 3.3)}
.nodeset v(xcmp.high)={1.33251e-09 + 3.14697e-09*(vdd - 3.3)}
.nodeset v(xcmp.hp1)={3.28084 + 0.9998*(vdd - 3.3)}
.nodeset v(xcmp.hp2)={3.25934 + 0.999567*(vdd - 3.3)}
.nodeset v(xcmp.hp3)={3.23439 + 0.999317*(vdd - 3.3)}
.nodeset v(xcmp.hp4)={3.20378 + 0.999017*(vdd - 3.3)}
.nodeset v(xcmp.hp5)={3.16127 + 0.998617*(vdd - 3.3)}
.nodeset v(xcmp.href)={0.597432 + 0.001385*(vdd - 3.3)}
.nodeset v(xcmp.low)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xcmp.na)={0.0478305 + 0.000438333*(vdd - 3.3)}
.nodeset v(xcmp.ny)={0.0427039 + 0.000286*(vdd - 3.3)}
.nodeset v(xcmp.sink)={0.622036 + 0.00208667*(vdd - 3.3)}
.nodeset v(xcmp.tail)={2.1689 + 0.04075*(vdd - 3.3)}
.nodeset v(xcmp.xrth.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdda.a)={0.959085 + 0.00503833*(vdd - 3.3)}
.nodeset v(xdda.divider1)={1.4486 + 0.0389167*(vdd - 3.3)}
.nodeset v(xdda.divider2)={1.44861 + 0.0389167*(vdd - 3.3)}
.nodeset v(xdda.mna1)={0.244429 + 0.002455*(vdd - 3.3)}
.nodeset v(xdda.mna10)={0.0539633 + 0.000578333*(vdd - 3.3)}
.nodeset v(xdda.mna11)={0.0420317 + 0.0004515*(vdd - 3.3)}
.nodeset v(xdda.mna12)={0.030748 + 0.000331*(vdd - 3.3)}
.nodeset v(xdda.mna13)={0.0200255 + 0.000216167*(vdd - 3.3)}
.nodeset v(xdda.mna14)={0.00979501 + 0.000105933*(vdd - 3.3)}
.nodeset v(xdda.mna2)={0.202456 + 0.00207667*(vdd - 3.3)}
.nodeset v(xdda.mna3)={0.172849 + 0.001795*(vdd - 3.3)}
.nodeset v(xdda.mna4)={0.149075 + 0.00156*(vdd - 3.3)}
.nodeset v(xdda.mna5)={0.12883 + 0.001355*(vdd - 3.3)}
.nodeset v(xdda.mna6)={0.110996 + 0.00117333*(vdd - 3.3)}
.nodeset v(xdda.mna7)={0.0949353 + 0.00100767*(vdd - 3.3)}
.nodeset v(xdda.mna8)={0.0802455 + 0.000854667*(vdd - 3.3)}
.nodeset v(xdda.mna9)={0.0666531 + 0.000712333*(vdd - 3.3)}
.nodeset v(xdda.mnx1)={0.244409 + 0.002455*(vdd - 3.3)}
.nodeset v(xdda.mnx10)={0.0539616 + 0.000578167*(vdd - 3.3)}
.nodeset v(xdda.mnx11)={0.0420305 + 0.0004515*(vdd - 3.3)}
.nodeset v(xdda.mnx12)={0.0307471 + 0.000331167*(vdd - 3.3)}
.nodeset v(xdda.mnx13)={0.0200249 + 0.000216*(vdd - 3.3)}
.nodeset v(xdda.mnx14)={0.00979474 + 0.000105917*(vdd - 3.3)}
.nodeset v(xdda.mnx2)={0.202444 + 0.00207667*(vdd - 3.3)}
.nodeset v(xdda.mnx3)={0.172841 + 0.00179333*(vdd - 3.3)}
.nodeset v(xdda.mnx4)={0.149069 + 0.00156*(vdd - 3.3)}
.nodeset v(xdda.mnx5)={0.128824 + 0.001355*(vdd - 3.3)}
.nodeset v(xdda.mnx6)={0.110992 + 0.00117333*(vdd - 3.3)}
.nodeset v(xdda.mnx7)={0.094932 + 0.00100767*(vdd - 3.3)}
.nodeset v(xdda.mnx8)={0.0802428 + 0.000854833*(vdd - 3.3)}
.nodeset v(xdda.mnx9)={0.0666509 + 0.000712167*(vdd - 3.3)}
.nodeset v(xdda.moa1)={0.147115 + 0.00151167*(vdd - 3.3)}
.nodeset v(xdda.moa2)={0.0831808 + 0.000870167*(vdd - 3.3)}
.nodeset v(xdda.moa3)={0.0372431 + 0.000393833*(vdd - 3.3)}
.nodeset v(xdda.mob1)={0.147115 + 0.00151167*(vdd - 3.3)}
.nodeset v(xdda.mob2)={0.0831808 + 0.000870167*(vdd - 3.3)}
.nodeset v(xdda.mob3)={0.0372431 + 0.000393833*(vdd - 3.3)}
.nodeset v(xdda.tail1)={2.01602 + 0.0405167*(vdd - 3.3)}
.nodeset v(xdda.tail2)={1.98596 + 0.0399833*(vdd - 3.3)}
.nodeset v(xdda.tap)={1.44863 + 0.0389167*(vdd - 3.3)}
.nodeset v(xdda.x)={0.937792 + 0.00477667*(vdd - 3.3)}
.nodeset v(xdda.xcc.1)={0.937792 + 0.00477667*(vdd - 3.3)}
.nodeset v(xdda.xr1.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdda.xr2a.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdda.xr2b.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdda.xr2c.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdda.xrz.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdda.zero)={0.937792 + 0.00477667*(vdd - 3.3)}
.nodeset v(xfast.mirror)={0.53731 + 0.00191667*(vdd - 3.3)}
.nodeset v(xfast.tail)={2.03338 + 0.0411167*(vdd - 3.3)}
.nodeset v(xfast.xcfilter1.1)={1.47869 + 0.0394333*(vdd - 3.3)}
.nodeset v(xfast.xcfilter2.1)={1.47869 + 0.0394333*(vdd - 3.3)}
.nodeset v(xpre.fold_out)={0.752896 + 0.00310667*(vdd - 3.3)}
.nodeset v(xpre.fold_ref)={0.755494 + 0.006235*(vdd - 3.3)}
.nodeset v(xpre.load_out)={2.48977 + 0.99515*(vdd - 3.3)}
.nodeset v(xpre.load_ref)={2.49031 + 0.995617*(vdd - 3.3)}
.nodeset v(xpre.mirror)={2.17463 + 0.99685*(vdd - 3.3)}
.nodeset v(xpre.nbias)={0.989066 + 0.00457333*(vdd - 3.3)}
.nodeset v(xpre.ncasc)={1.60278 + 0.00446667*(vdd - 3.3)}
.nodeset v(xpre.nstack)={0.732348 + 0.00222667*(vdd - 3.3)}
.nodeset v(xpre.pcasc)={1.35677 + 0.992733*(vdd - 3.3)}
.nodeset v(xpre.prgate)={2.17149 + 0.04845*(vdd - 3.3)}
.nodeset v(xpre.prs1)={3.24937 + 0.999467*(vdd - 3.3)}
.nodeset v(xpre.prs2)={3.18832 + 0.998817*(vdd - 3.3)}
.nodeset v(xpre.prs3)={3.10629 + 0.997983*(vdd - 3.3)}
.nodeset v(xpre.pstack)={2.41926 + 0.996033*(vdd - 3.3)}
.nodeset v(xpre.tail)={2.08009 + 0.0405167*(vdd - 3.3)}
.nodeset v(xpre.vp)={1.47871 + 0.03945*(vdd - 3.3)}
.nodeset v(xpre.xcfn.1)={1.4788 + 0.03945*(vdd - 3.3)}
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
.nodeset v(xpre.xcprgate.1)={2.17149 + 0.04845*(vdd - 3.3)}
.nodeset v(xslow.mirror)={0.489293 + 0.00177667*(vdd - 3.3)}
.nodeset v(xslow.tail)={1.98821 + 0.0412333*(vdd - 3.3)}
.nodeset v(xslow.xcfilter1.1)={1.4787 + 0.0394333*(vdd - 3.3)}
.nodeset v(xslow.xcfilter2.1)={1.4787 + 0.0394333*(vdd - 3.3)}
