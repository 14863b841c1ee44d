* Channel nodesets at tt, written by tools/make_nodesets.py; do not edit
.nodeset v(inn)={0 + 0*(vdd - 3.3)}
.nodeset v(inp)={-0.0500002 + 0*(vdd - 3.3)}
.nodeset v(iref)={0.600375 + 0.000581667*(vdd - 3.3)}
.nodeset v(spike)={7.55313e-10 + 1.53266e-09*(vdd - 3.3)}
.nodeset v(xdut.dda_out)={1.44858 + 0.0389167*(vdd - 3.3)}
.nodeset v(xdut.fast)={1.47869 + 0.0394333*(vdd - 3.3)}
.nodeset v(xdut.icmp)={2.34088 + 0.996167*(vdd - 3.3)}
.nodeset v(xdut.idda)={2.44462 + 0.997*(vdd - 3.3)}
.nodeset v(xdut.ilpff)={2.55114 + 0.99685*(vdd - 3.3)}
.nodeset v(xdut.ilpfs)={2.62547 + 0.9975*(vdd - 3.3)}
.nodeset v(xdut.ipre)={2.09193 + 0.993983*(vdd - 3.3)}
.nodeset v(xdut.ith)={1.4548 + 0.0391*(vdd - 3.3)}
.nodeset v(xdut.por)={7.13913e-10 + 1.4897e-09*(vdd - 3.3)}
.nodeset v(xdut.pre_out)={1.4788 + 0.03945*(vdd - 3.3)}
.nodeset v(xdut.slow)={1.4787 + 0.0394333*(vdd - 3.3)}
.nodeset v(xdut.vcm_out)={1.44864 + 0.0389167*(vdd - 3.3)}
.nodeset v(xdut.vcm_pre)={1.4788 + 0.0394333*(vdd - 3.3)}
.nodeset v(xdut.xbias.fast0)={1.21364e-07 + 2.08383e-08*(vdd - 3.3)}
.nodeset v(xdut.xbias.fast1)={6.06822e-08 + 1.04192e-08*(vdd - 3.3)}
.nodeset v(xdut.xbias.fast2)={3.03411e-08 + 5.2095e-09*(vdd - 3.3)}
.nodeset v(xdut.xbias.fast3)={2.28101 + 0.858617*(vdd - 3.3)}
.nodeset v(xdut.xbias.nfast)={0.470165 + 0.00117*(vdd - 3.3)}
.nodeset v(xdut.xbias.nslow)={0.429091 + 0.001225*(vdd - 3.3)}
.nodeset v(xdut.xbias.pfast)={2.58717 + 0.998*(vdd - 3.3)}
.nodeset v(xdut.xbias.porramp)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xdut.xbias.porstack)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xdut.xbias.porx)={9.82913e-09 + 2.53681e-08*(vdd - 3.3)}
.nodeset v(xdut.xbias.pory)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xdut.xbias.pslow)={2.65211 + 0.99835*(vdd - 3.3)}
.nodeset v(xdut.xbias.pth)={2.59823 + 0.998133*(vdd - 3.3)}
.nodeset v(xdut.xbias.pvcm)={2.46536 + 0.997167*(vdd - 3.3)}
.nodeset v(xdut.xbias.rout1)={1.24169 + 0.0333667*(vdd - 3.3)}
.nodeset v(xdut.xbias.rout2)={1.03474 + 0.0278*(vdd - 3.3)}
.nodeset v(xdut.xbias.rout3)={0.827795 + 0.0222383*(vdd - 3.3)}
.nodeset v(xdut.xbias.rout4)={0.620846 + 0.01668*(vdd - 3.3)}
.nodeset v(xdut.xbias.rout5)={0.413897 + 0.01112*(vdd - 3.3)}
.nodeset v(xdut.xbias.rout6)={0.206949 + 0.00555833*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre1)={1.42598 + 0.03805*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre10)={0.950655 + 0.0253567*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre11)={0.897841 + 0.0239467*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre12)={0.845027 + 0.02254*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre13)={0.792213 + 0.0211317*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre14)={0.739398 + 0.0197217*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre15)={0.686584 + 0.0183133*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre16)={0.63377 + 0.0169033*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre17)={0.580956 + 0.0154967*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre18)={0.528142 + 0.0140867*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre19)={0.475327 + 0.0126783*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre2)={1.37317 + 0.0366333*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre20)={0.422513 + 0.0112683*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre21)={0.369699 + 0.00986167*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre22)={0.316885 + 0.00845167*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre23)={0.264071 + 0.00704333*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre24)={0.211257 + 0.005635*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre25)={0.158442 + 0.00422667*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre26)={0.105628 + 0.00281667*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre27)={0.0528141 + 0.00140883*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre3)={1.32036 + 0.0352167*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre4)={1.26754 + 0.0338167*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre5)={1.21473 + 0.0324*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre6)={1.16191 + 0.031*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre7)={1.1091 + 0.0295833*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre8)={1.05628 + 0.0281667*(vdd - 3.3)}
.nodeset v(xdut.xbias.rpre9)={1.00347 + 0.0267667*(vdd - 3.3)}
.nodeset v(xdut.xbias.slow0)={3.58264e-07 + 5.94933e-08*(vdd - 3.3)}
.nodeset v(xdut.xbias.slow1)={1.79132e-07 + 2.9745e-08*(vdd - 3.3)}
.nodeset v(xdut.xbias.slow2)={8.95663e-08 + 1.4873e-08*(vdd - 3.3)}
.nodeset v(xdut.xbias.slow3)={2.31158 + 0.8585*(vdd - 3.3)}
.nodeset v(xdut.xbias.thb0)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xdut.xbias.thb1)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xdut.xbias.thb2)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xdut.xbias.thb3)={7.55248e-10 + 1.53272e-09*(vdd - 3.3)}
.nodeset v(xdut.xbias.thd0)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xdut.xbias.thd1)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xdut.xbias.thd2)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xdut.xbias.thd3)={1.47034 + 0.0668833*(vdd - 3.3)}
.nodeset v(xdut.xbias.xcpor.1)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xdut.xbias.xcvcmout.1)={1.44864 + 0.0389167*(vdd - 3.3)}
.nodeset v(xdut.xbias.xcvcmpre.1)={1.4788 + 0.0394333*(vdd - 3.3)}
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
.nodeset v(xdut.xcmp.diode)={0.735318 + 0.00274833*(vdd - 3.3)}
.nodeset v(xdut.xcmp.first)={0.13084 + 0.000261667*(vdd - 3.3)}
.nodeset v(xdut.xcmp.gain)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xdut.xcmp.hgate)={1.36728 + 0.00308333*(vdd - 3.3)}
.nodeset v(xdut.xcmp.high)={1.33251e-09 + 3.14697e-09*(vdd - 3.3)}
.nodeset v(xdut.xcmp.hp1)={3.28084 + 0.9998*(vdd - 3.3)}
.nodeset v(xdut.xcmp.hp2)={3.25934 + 0.999567*(vdd - 3.3)}
.nodeset v(xdut.xcmp.hp3)={3.23439 + 0.999317*(vdd - 3.3)}
.nodeset v(xdut.xcmp.hp4)={3.20378 + 0.999017*(vdd - 3.3)}
.nodeset v(xdut.xcmp.hp5)={3.16127 + 0.998617*(vdd - 3.3)}
.nodeset v(xdut.xcmp.href)={0.597432 + 0.001385*(vdd - 3.3)}
.nodeset v(xdut.xcmp.low)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xdut.xcmp.na)={0.0478305 + 0.000438333*(vdd - 3.3)}
.nodeset v(xdut.xcmp.ny)={0.0427039 + 0.000286*(vdd - 3.3)}
.nodeset v(xdut.xcmp.sink)={0.622036 + 0.00208667*(vdd - 3.3)}
.nodeset v(xdut.xcmp.tail)={2.1689 + 0.04075*(vdd - 3.3)}
.nodeset v(xdut.xcmp.xrth.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.a)={0.959085 + 0.00503833*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.divider1)={1.4486 + 0.0389167*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.divider2)={1.44861 + 0.0389167*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mna1)={0.244429 + 0.002455*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mna10)={0.0539633 + 0.000578333*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mna11)={0.0420317 + 0.0004515*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mna12)={0.030748 + 0.000331*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mna13)={0.0200255 + 0.000216167*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mna14)={0.00979501 + 0.000105933*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mna2)={0.202456 + 0.00207667*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mna3)={0.172849 + 0.001795*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mna4)={0.149075 + 0.00156*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mna5)={0.12883 + 0.001355*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mna6)={0.110996 + 0.00117333*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mna7)={0.0949353 + 0.00100767*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mna8)={0.0802455 + 0.000854667*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mna9)={0.0666531 + 0.000712333*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx1)={0.244409 + 0.002455*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx10)={0.0539616 + 0.000578167*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx11)={0.0420305 + 0.0004515*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx12)={0.0307471 + 0.000331167*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx13)={0.0200249 + 0.000216*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx14)={0.00979474 + 0.000105917*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx2)={0.202444 + 0.00207667*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx3)={0.172841 + 0.00179333*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx4)={0.149069 + 0.00156*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx5)={0.128824 + 0.001355*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx6)={0.110992 + 0.00117333*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx7)={0.094932 + 0.00100767*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx8)={0.0802428 + 0.000854833*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mnx9)={0.0666509 + 0.000712167*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.moa1)={0.147115 + 0.00151167*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.moa2)={0.0831808 + 0.000870167*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.moa3)={0.0372431 + 0.000393833*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mob1)={0.147115 + 0.00151167*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mob2)={0.0831808 + 0.000870167*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.mob3)={0.0372431 + 0.000393833*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.tail1)={2.01602 + 0.0405167*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.tail2)={1.98596 + 0.0399833*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.tap)={1.44863 + 0.0389167*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.x)={0.937792 + 0.00477667*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.xcc.1)={0.937792 + 0.00477667*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.xr1.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.xr2a.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.xr2b.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.xr2c.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.xrz.dt)={0 + 0*(vdd - 3.3)}
.nodeset v(xdut.xdda.xcore.zero)={0.937792 + 0.00477667*(vdd - 3.3)}
.nodeset v(xdut.xfast.xcore.mirror)={0.53731 + 0.00191667*(vdd - 3.3)}
.nodeset v(xdut.xfast.xcore.tail)={2.03338 + 0.0411167*(vdd - 3.3)}
.nodeset v(xdut.xfast.xcore.xcfilter1.1)={1.47869 + 0.0394333*(vdd - 3.3)}
.nodeset v(xdut.xfast.xcore.xcfilter2.1)={1.47869 + 0.0394333*(vdd - 3.3)}
.nodeset v(xdut.xpre.vn)={1.47872 + 0.03945*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.fold_out)=0.752896
.nodeset v(xdut.xpre.xcore_fold_out)={0.752896 + 0.00310667*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.fold_ref)=0.755494
.nodeset v(xdut.xpre.xcore_fold_ref)={0.755494 + 0.006235*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.load_out)=2.48977
.nodeset v(xdut.xpre.xcore_load_out)={2.48977 + 0.99515*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.load_ref)=2.49031
.nodeset v(xdut.xpre.xcore_load_ref)={2.49031 + 0.995617*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.mirror)=2.17463
.nodeset v(xdut.xpre.xcore_mirror)={2.17463 + 0.99685*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.nbias)=0.989066
.nodeset v(xdut.xpre.xcore_nbias)={0.989066 + 0.00457333*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.ncasc)=1.60278
.nodeset v(xdut.xpre.xcore_ncasc)={1.60278 + 0.00446667*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.nstack)=0.732348
.nodeset v(xdut.xpre.xcore_nstack)={0.732348 + 0.00222667*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.pcasc)=1.35677
.nodeset v(xdut.xpre.xcore_pcasc)={1.35677 + 0.992733*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.prgate)=2.17149
.nodeset v(xdut.xpre.xcore_prgate)={2.17149 + 0.04845*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.prs1)=3.24937
.nodeset v(xdut.xpre.xcore_prs1)={3.24937 + 0.999467*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.prs2)=3.18832
.nodeset v(xdut.xpre.xcore_prs2)={3.18832 + 0.998817*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.prs3)=3.10629
.nodeset v(xdut.xpre.xcore_prs3)={3.10629 + 0.997983*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.pstack)=2.41926
.nodeset v(xdut.xpre.xcore_pstack)={2.41926 + 0.996033*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.tail)=2.08009
.nodeset v(xdut.xpre.xcore_tail)={2.08009 + 0.0405167*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.vp)=1.47871
.nodeset v(xdut.xpre.xcore_vp)={1.47871 + 0.03945*(vdd - 3.3)}
.nodeset v(xdut.xpre.xcore.xcfn.1)=1.4788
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
.nodeset v(xdut.xpre.xcore.xcprgate.1)=2.17149
.nodeset v(xdut.xslow.xcore.mirror)={0.489293 + 0.00177667*(vdd - 3.3)}
.nodeset v(xdut.xslow.xcore.tail)={1.98821 + 0.0412333*(vdd - 3.3)}
.nodeset v(xdut.xslow.xcore.xcfilter1.1)={1.4787 + 0.0394333*(vdd - 3.3)}
.nodeset v(xdut.xslow.xcore.xcfilter2.1)={1.4787 + 0.0394333*(vdd - 3.3)}
