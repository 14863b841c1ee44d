* Channel nodesets, written by tools/make_nodesets.py; do not edit
* Each node is a parabola in the supply through its levels at ss 3.0 V 0 C, tt 3.3 V 27 C and
* ff 3.6 V 70 C, plus for each bit of the code pins a step that is a parabola in the supply too. The drawn preamplifier's nets follow
* it under their extracted names, and stand as plain numbers under their schematic names, because ngspice
* ignores a plain nodeset on a missing node. Nodes inside its devices have no extracted name.
.nodeset v(dda_div)={1.44292 + -0.407733*(vdd - 3.3) + 0.0441111*(vdd - 3.3)^2 + (0.00725 + -0.00181667*(vdd - 3.3) + 0.000166667*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.01451 + -0.00361667*(vdd - 3.3) + 0.000277778*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.02901 + -0.00725*(vdd - 3.3) + 0.000722222*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.05802 + -0.0145*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(dda_out)={1.44292 + -0.407733*(vdd - 3.3) + 0.0441111*(vdd - 3.3)^2 + (0.00725 + -0.00181667*(vdd - 3.3) + 0.000166667*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.01451 + -0.00361667*(vdd - 3.3) + 0.000277778*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.02901 + -0.00725*(vdd - 3.3) + 0.000722222*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.05802 + -0.0145*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(fast)={1.46749 + -0.43895*(vdd - 3.3) + -0.0315*(vdd - 3.3)^2}
.nodeset v(fast_fb)={1.46749 + -0.43895*(vdd - 3.3) + -0.0315*(vdd - 3.3)^2}
.nodeset v(icmp)={2.34608 + 1.25562*(vdd - 3.3) + 0.0637222*(vdd - 3.3)^2}
.nodeset v(idda)={2.44861 + 1.27102*(vdd - 3.3) + 0.0805*(vdd - 3.3)^2}
.nodeset v(ilpff)={2.54562 + 1.29285*(vdd - 3.3) + 0.102611*(vdd - 3.3)^2 + (-0.00492 + -0.00121667*(vdd - 3.3) + -0.00127778*(vdd - 3.3)^2)*(bit(ccode, 1) - 0) + (-0.00965 + -0.00238333*(vdd - 3.3) + -0.0025*(vdd - 3.3)^2)*(bit(ccode, 2) - 0) + (-0.01864 + -0.00455*(vdd - 3.3) + -0.00461111*(vdd - 3.3)^2)*(bit(ccode, 4) - 0) + (-0.04986 + -0.0129167*(vdd - 3.3) + -0.0127222*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(ilpfs)={2.62586 + 1.3125*(vdd - 3.3) + 0.121111*(vdd - 3.3)^2 + (-0.00346 + -0.00103333*(vdd - 3.3) + -0.000888889*(vdd - 3.3)^2)*(bit(ccode, 1) - 0) + (-0.00676 + -0.00201667*(vdd - 3.3) + -0.00194444*(vdd - 3.3)^2)*(bit(ccode, 2) - 0) + (-0.01298 + -0.00385*(vdd - 3.3) + -0.00361111*(vdd - 3.3)^2)*(bit(ccode, 4) - 0) + (-0.03641 + -0.0114333*(vdd - 3.3) + -0.0106667*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(inn)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(inp)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(ipre)={2.0942 + 1.20752*(vdd - 3.3) + 0.0152778*(vdd - 3.3)^2}
.nodeset v(iref)={1.43291 + -0.582317*(vdd - 3.3) + -0.215611*(vdd - 3.3)^2}
.nodeset v(ith)={1.45033 + -0.409683*(vdd - 3.3) + 0.0440556*(vdd - 3.3)^2 + (0.00807 + -0.00201667*(vdd - 3.3) + 0.000166667*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.01613 + -0.00403333*(vdd - 3.3) + 0.000444444*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.03227 + -0.00806667*(vdd - 3.3) + 0.000888889*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.06455 + -0.01615*(vdd - 3.3) + 0.00172222*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(por)={1.48826e-06 + 0.000143086*(vdd - 3.3) + 0.000460545*(vdd - 3.3)^2}
.nodeset v(por_bias)={1.48826e-06 + 0.000143086*(vdd - 3.3) + 0.000460545*(vdd - 3.3)^2}
.nodeset v(pre_out)={1.4676 + -0.4389*(vdd - 3.3) + -0.0314444*(vdd - 3.3)^2}
.nodeset v(pre_vg)={1.46756 + -0.439083*(vdd - 3.3) + -0.0318333*(vdd - 3.3)^2}
.nodeset v(pre_vn)={1.46756 + -0.439083*(vdd - 3.3) + -0.0318333*(vdd - 3.3)^2}
.nodeset v(slow)={1.4675 + -0.438983*(vdd - 3.3) + -0.0316111*(vdd - 3.3)^2}
.nodeset v(slow_fb)={1.4675 + -0.438983*(vdd - 3.3) + -0.0316111*(vdd - 3.3)^2}
.nodeset v(spike)={7.55312e-10 + 7.25699e-08*(vdd - 3.3) + 2.33604e-07*(vdd - 3.3)^2}
.nodeset v(vcm_out)={1.44299 + -0.407817*(vdd - 3.3) + 0.0438333*(vdd - 3.3)^2 + (0.00725 + -0.00181667*(vdd - 3.3) + 0.000166667*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.0145 + -0.00361667*(vdd - 3.3) + 0.000388889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.029 + -0.00723333*(vdd - 3.3) + 0.000777778*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.05802 + -0.0145*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(vcm_pre)={1.46794 + -0.419167*(vdd - 3.3) + 0.0315556*(vdd - 3.3)^2}
.nodeset v(xbias.cfb0)={3.29998 + 1*(vdd - 3.3) + -4.93432e-15*(vdd - 3.3)^2 + (-3.29998 + -1*(vdd - 3.3) + 2.28151e-07*(vdd - 3.3)^2)*(bit(ccode, 1) - 0)}
.nodeset v(xbias.cfb1)={3.29998 + 1*(vdd - 3.3) + -4.93432e-15*(vdd - 3.3)^2 + (-3.29998 + -1*(vdd - 3.3) + 2.28151e-07*(vdd - 3.3)^2)*(bit(ccode, 2) - 0)}
.nodeset v(xbias.cfb2)={3.29998 + 1*(vdd - 3.3) + -4.93432e-15*(vdd - 3.3)^2 + (-3.29998 + -1*(vdd - 3.3) + 2.28151e-07*(vdd - 3.3)^2)*(bit(ccode, 4) - 0)}
.nodeset v(xbias.cfb3)={7.55246e-10 + 7.25587e-08*(vdd - 3.3) + 2.33567e-07*(vdd - 3.3)^2 + (-3.29998 + -1*(vdd - 3.3) + 2.33567e-07*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(xbias.cmpcas)={0.603102 + -0.262548*(vdd - 3.3) + -0.109839*(vdd - 3.3)^2}
.nodeset v(xbias.csb0)={3.29998 + 1*(vdd - 3.3) + -4.93432e-15*(vdd - 3.3)^2 + (-3.29998 + -1*(vdd - 3.3) + 2.28151e-07*(vdd - 3.3)^2)*(bit(ccode, 1) - 0)}
.nodeset v(xbias.csb1)={3.29998 + 1*(vdd - 3.3) + -4.93432e-15*(vdd - 3.3)^2 + (-3.29998 + -1*(vdd - 3.3) + 2.28151e-07*(vdd - 3.3)^2)*(bit(ccode, 2) - 0)}
.nodeset v(xbias.csb2)={3.29998 + 1*(vdd - 3.3) + -4.93432e-15*(vdd - 3.3)^2 + (-3.29998 + -1*(vdd - 3.3) + 2.28151e-07*(vdd - 3.3)^2)*(bit(ccode, 4) - 0)}
.nodeset v(xbias.csb3)={7.55246e-10 + 7.25587e-08*(vdd - 3.3) + 2.33567e-07*(vdd - 3.3)^2 + (-3.29998 + -1*(vdd - 3.3) + 2.33567e-07*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(xbias.ddacas)={0.603414 + -0.262637*(vdd - 3.3) + -0.109744*(vdd - 3.3)^2}
.nodeset v(xbias.det1)={2.57666 + 1.30095*(vdd - 3.3) + 0.113167*(vdd - 3.3)^2}
.nodeset v(xbias.det2)={1.54312 + 1.72657*(vdd - 3.3) + 0.247556*(vdd - 3.3)^2}
.nodeset v(xbias.fast0)={1.51492e-06 + 0.000133073*(vdd - 3.3) + 0.000426953*(vdd - 3.3)^2 + (2.54065 + 1.29158*(vdd - 3.3) + 0.100962*(vdd - 3.3)^2)*(bit(ccode, 1) - 0)}
.nodeset v(xbias.fast1)={7.57454e-07 + 6.65011e-05*(vdd - 3.3) + 0.000213358*(vdd - 3.3)^2 + (2.53585 + 1.29052*(vdd - 3.3) + 0.100064*(vdd - 3.3)^2)*(bit(ccode, 2) - 0)}
.nodeset v(xbias.fast2)={3.78725e-07 + 3.32417e-05*(vdd - 3.3) + 0.000106649*(vdd - 3.3)^2 + (2.52676 + 1.28847*(vdd - 3.3) + 0.0977822*(vdd - 3.3)^2)*(bit(ccode, 4) - 0)}
.nodeset v(xbias.fast3)={2.54517 + 1.29318*(vdd - 3.3) + 0.102167*(vdd - 3.3)^2 + (-0.00492 + -0.00121667*(vdd - 3.3) + -0.00127778*(vdd - 3.3)^2)*(bit(ccode, 1) - 0) + (-0.00966 + -0.00238333*(vdd - 3.3) + -0.00238889*(vdd - 3.3)^2)*(bit(ccode, 2) - 0) + (-0.01864 + -0.00453333*(vdd - 3.3) + -0.00466667*(vdd - 3.3)^2)*(bit(ccode, 4) - 0) + (2.54517 + 1.29317*(vdd - 3.3) + 0.102113*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(xbias.nfast)={0.472742 + -0.302522*(vdd - 3.3) + -0.142339*(vdd - 3.3)^2}
.nodeset v(xbias.nfilt1)={0.59989 + -0.268135*(vdd - 3.3) + -0.10925*(vdd - 3.3)^2}
.nodeset v(xbias.nfilt2)={0.59989 + -0.268135*(vdd - 3.3) + -0.10925*(vdd - 3.3)^2}
.nodeset v(xbias.nfilt3)={0.59989 + -0.268135*(vdd - 3.3) + -0.10925*(vdd - 3.3)^2}
.nodeset v(xbias.nfilt4)={0.59989 + -0.268135*(vdd - 3.3) + -0.10925*(vdd - 3.3)^2}
.nodeset v(xbias.nfilt5)={0.59989 + -0.268135*(vdd - 3.3) + -0.10925*(vdd - 3.3)^2}
.nodeset v(xbias.nfilt6)={0.59989 + -0.268135*(vdd - 3.3) + -0.10925*(vdd - 3.3)^2}
.nodeset v(xbias.nfilt7)={0.59989 + -0.268135*(vdd - 3.3) + -0.10925*(vdd - 3.3)^2}
.nodeset v(xbias.nfilt8)={0.59989 + -0.268135*(vdd - 3.3) + -0.10925*(vdd - 3.3)^2}
.nodeset v(xbias.nfilt9)={0.59989 + -0.268135*(vdd - 3.3) + -0.10925*(vdd - 3.3)^2}
.nodeset v(xbias.nref)={0.59989 + -0.268135*(vdd - 3.3) + -0.10925*(vdd - 3.3)^2}
.nodeset v(xbias.nrefm)={0.59989 + -0.268135*(vdd - 3.3) + -0.10925*(vdd - 3.3)^2}
.nodeset v(xbias.nslow)={0.428791 + -0.318227*(vdd - 3.3) + -0.155711*(vdd - 3.3)^2}
.nodeset v(xbias.pfast)={2.58255 + 1.30265*(vdd - 3.3) + 0.112944*(vdd - 3.3)^2}
.nodeset v(xbias.porramp)={3.29998 + 0.999967*(vdd - 3.3) + -0.000111111*(vdd - 3.3)^2}
.nodeset v(xbias.porslow)={1.48754e-06 + 0.000143018*(vdd - 3.3) + 0.000460327*(vdd - 3.3)^2}
.nodeset v(xbias.porstack)={3.29998 + 0.999983*(vdd - 3.3) + -5.55556e-05*(vdd - 3.3)^2}
.nodeset v(xbias.porx)={9.82911e-09 + 8.13126e-07*(vdd - 3.3) + 2.60227e-06*(vdd - 3.3)^2}
.nodeset v(xbias.pory)={3.29998 + 1*(vdd - 3.3) + -4.93432e-15*(vdd - 3.3)^2}
.nodeset v(xbias.pslow)={2.65253 + 1.3212*(vdd - 3.3) + 0.130222*(vdd - 3.3)^2}
.nodeset v(xbias.pth)={2.59875 + 1.30788*(vdd - 3.3) + 0.118056*(vdd - 3.3)^2}
.nodeset v(xbias.pvcm)={2.48202 + 1.28187*(vdd - 3.3) + 0.0884444*(vdd - 3.3)^2}
.nodeset v(xbias.rout1)={1.23685 + -0.34955*(vdd - 3.3) + 0.0375*(vdd - 3.3)^2 + (0.00621 + -0.00156667*(vdd - 3.3) + 0.000222222*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.01243 + -0.00311667*(vdd - 3.3) + 0.000388889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.02486 + -0.00621667*(vdd - 3.3) + 0.000722222*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.04974 + -0.0124333*(vdd - 3.3) + 0.00122222*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xbias.rout2)={1.0307 + -0.291295*(vdd - 3.3) + 0.03135*(vdd - 3.3)^2 + (0.00518 + -0.00129333*(vdd - 3.3) + 0.000133333*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.01036 + -0.00258667*(vdd - 3.3) + 0.000266667*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.02072 + -0.00517167*(vdd - 3.3) + 0.000538889*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.041439 + -0.010355*(vdd - 3.3) + 0.00116111*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xbias.rout3)={0.824563 + -0.233037*(vdd - 3.3) + 0.0250444*(vdd - 3.3)^2 + (0.004144 + -0.001035*(vdd - 3.3) + 0.000105556*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.008288 + -0.00206833*(vdd - 3.3) + 0.000216667*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.016575 + -0.00413667*(vdd - 3.3) + 0.000444444*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.033154 + -0.008285*(vdd - 3.3) + 0.000894444*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xbias.rout4)={0.618422 + -0.174777*(vdd - 3.3) + 0.0187889*(vdd - 3.3)^2 + (0.003108 + -0.000776667*(vdd - 3.3) + 7.77778e-05*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.006216 + -0.00155333*(vdd - 3.3) + 0.000155556*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.012431 + -0.00310333*(vdd - 3.3) + 0.000333333*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.024866 + -0.00621333*(vdd - 3.3) + 0.000666667*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xbias.rout5)={0.412281 + -0.116518*(vdd - 3.3) + 0.0125278*(vdd - 3.3)^2 + (0.002072 + -0.000518333*(vdd - 3.3) + 5e-05*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.004144 + -0.001035*(vdd - 3.3) + 0.000105556*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.008288 + -0.00206833*(vdd - 3.3) + 0.000216667*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.016577 + -0.00414167*(vdd - 3.3) + 0.00045*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xbias.rout6)={0.206141 + -0.05826*(vdd - 3.3) + 0.00625556*(vdd - 3.3)^2 + (0.001036 + -0.000258333*(vdd - 3.3) + 2.77778e-05*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.002072 + -0.000516667*(vdd - 3.3) + 5.55556e-05*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.004143 + -0.00103333*(vdd - 3.3) + 0.000122222*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.008289 + -0.00207167*(vdd - 3.3) + 0.000216667*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xbias.rpre1)={1.41551 + -0.4042*(vdd - 3.3) + 0.0304444*(vdd - 3.3)^2}
.nodeset v(xbias.rpre10)={0.943674 + -0.269463*(vdd - 3.3) + 0.0203*(vdd - 3.3)^2}
.nodeset v(xbias.rpre11)={0.891248 + -0.254493*(vdd - 3.3) + 0.0191667*(vdd - 3.3)^2}
.nodeset v(xbias.rpre12)={0.838822 + -0.239523*(vdd - 3.3) + 0.0180333*(vdd - 3.3)^2}
.nodeset v(xbias.rpre13)={0.786395 + -0.224553*(vdd - 3.3) + 0.0169111*(vdd - 3.3)^2}
.nodeset v(xbias.rpre14)={0.733969 + -0.209583*(vdd - 3.3) + 0.0157778*(vdd - 3.3)^2}
.nodeset v(xbias.rpre15)={0.681542 + -0.194612*(vdd - 3.3) + 0.0146611*(vdd - 3.3)^2}
.nodeset v(xbias.rpre16)={0.629116 + -0.179642*(vdd - 3.3) + 0.0135278*(vdd - 3.3)^2}
.nodeset v(xbias.rpre17)={0.57669 + -0.164673*(vdd - 3.3) + 0.0124*(vdd - 3.3)^2}
.nodeset v(xbias.rpre18)={0.524263 + -0.149703*(vdd - 3.3) + 0.0112778*(vdd - 3.3)^2}
.nodeset v(xbias.rpre19)={0.471837 + -0.134732*(vdd - 3.3) + 0.01015*(vdd - 3.3)^2}
.nodeset v(xbias.rpre2)={1.36309 + -0.389217*(vdd - 3.3) + 0.0292778*(vdd - 3.3)^2}
.nodeset v(xbias.rpre20)={0.419411 + -0.119762*(vdd - 3.3) + 0.00901667*(vdd - 3.3)^2}
.nodeset v(xbias.rpre21)={0.366984 + -0.104792*(vdd - 3.3) + 0.00789444*(vdd - 3.3)^2}
.nodeset v(xbias.rpre22)={0.314558 + -0.0898217*(vdd - 3.3) + 0.00676111*(vdd - 3.3)^2}
.nodeset v(xbias.rpre23)={0.262131 + -0.07485*(vdd - 3.3) + 0.00564444*(vdd - 3.3)^2}
.nodeset v(xbias.rpre24)={0.209705 + -0.05988*(vdd - 3.3) + 0.00451111*(vdd - 3.3)^2}
.nodeset v(xbias.rpre25)={0.157279 + -0.04491*(vdd - 3.3) + 0.00337778*(vdd - 3.3)^2}
.nodeset v(xbias.rpre26)={0.104853 + -0.029941*(vdd - 3.3) + 0.00225222*(vdd - 3.3)^2}
.nodeset v(xbias.rpre27)={0.0524263 + -0.0149702*(vdd - 3.3) + 0.00112722*(vdd - 3.3)^2}
.nodeset v(xbias.rpre3)={1.31066 + -0.37425*(vdd - 3.3) + 0.0281667*(vdd - 3.3)^2}
.nodeset v(xbias.rpre4)={1.25823 + -0.359283*(vdd - 3.3) + 0.0270556*(vdd - 3.3)^2}
.nodeset v(xbias.rpre5)={1.20581 + -0.344317*(vdd - 3.3) + 0.0259444*(vdd - 3.3)^2}
.nodeset v(xbias.rpre6)={1.15338 + -0.32935*(vdd - 3.3) + 0.0248333*(vdd - 3.3)^2}
.nodeset v(xbias.rpre7)={1.10095 + -0.314383*(vdd - 3.3) + 0.0237222*(vdd - 3.3)^2}
.nodeset v(xbias.rpre8)={1.04853 + -0.299408*(vdd - 3.3) + 0.0225278*(vdd - 3.3)^2}
.nodeset v(xbias.rpre9)={0.996101 + -0.284437*(vdd - 3.3) + 0.0214222*(vdd - 3.3)^2}
.nodeset v(xbias.slow0)={4.73439e-06 + 0.000415992*(vdd - 3.3) + 0.0013347*(vdd - 3.3)^2 + (2.62239 + 1.31108*(vdd - 3.3) + 0.118888*(vdd - 3.3)^2)*(bit(ccode, 1) - 0)}
.nodeset v(xbias.slow1)={2.36711e-06 + 0.000207613*(vdd - 3.3) + 0.000666076*(vdd - 3.3)^2 + (2.61907 + 1.31033*(vdd - 3.3) + 0.118556*(vdd - 3.3)^2)*(bit(ccode, 2) - 0)}
.nodeset v(xbias.slow2)={1.18353e-06 + 0.000103712*(vdd - 3.3) + 0.000332722*(vdd - 3.3)^2 + (2.61282 + 1.30861*(vdd - 3.3) + 0.117167*(vdd - 3.3)^2)*(bit(ccode, 4) - 0)}
.nodeset v(xbias.slow3)={2.62573 + 1.31258*(vdd - 3.3) + 0.121056*(vdd - 3.3)^2 + (-0.00346 + -0.00103333*(vdd - 3.3) + -0.001*(vdd - 3.3)^2)*(bit(ccode, 1) - 0) + (-0.00676 + -0.00201667*(vdd - 3.3) + -0.00194444*(vdd - 3.3)^2)*(bit(ccode, 2) - 0) + (-0.01298 + -0.00383333*(vdd - 3.3) + -0.00366667*(vdd - 3.3)^2)*(bit(ccode, 4) - 0) + (2.62573 + 1.31253*(vdd - 3.3) + 0.120892*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(xbias.thb0)={3.29998 + 1*(vdd - 3.3) + -4.93432e-15*(vdd - 3.3)^2 + (-3.29998 + -1*(vdd - 3.3) + 2.33566e-07*(vdd - 3.3)^2)*(bit(tcode, 1) - 0)}
.nodeset v(xbias.thb1)={3.29998 + 1*(vdd - 3.3) + -4.93432e-15*(vdd - 3.3)^2 + (-3.29998 + -1*(vdd - 3.3) + 2.33567e-07*(vdd - 3.3)^2)*(bit(tcode, 2) - 0)}
.nodeset v(xbias.thb2)={3.29998 + 1*(vdd - 3.3) + -4.93432e-15*(vdd - 3.3)^2 + (-3.29998 + -1*(vdd - 3.3) + 2.33567e-07*(vdd - 3.3)^2)*(bit(tcode, 4) - 0)}
.nodeset v(xbias.thb3)={7.55246e-10 + 7.25587e-08*(vdd - 3.3) + 2.33567e-07*(vdd - 3.3)^2 + (-3.29998 + -1*(vdd - 3.3) + 2.33567e-07*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xbias.thd0)={3.29998 + 0.999983*(vdd - 3.3) + -5.55556e-05*(vdd - 3.3)^2 + (-1.8396 + -1.40042*(vdd - 3.3) + 0.0690556*(vdd - 3.3)^2)*(bit(tcode, 1) - 0)}
.nodeset v(xbias.thd1)={3.29998 + 0.999983*(vdd - 3.3) + -5.55556e-05*(vdd - 3.3)^2 + (-1.82979 + -1.39533*(vdd - 3.3) + 0.0825556*(vdd - 3.3)^2)*(bit(tcode, 2) - 0)}
.nodeset v(xbias.thd2)={3.29998 + 0.999983*(vdd - 3.3) + -5.55556e-05*(vdd - 3.3)^2 + (-1.81095 + -1.39063*(vdd - 3.3) + 0.0966667*(vdd - 3.3)^2)*(bit(tcode, 4) - 0)}
.nodeset v(xbias.thd3)={1.46631 + -0.341083*(vdd - 3.3) + 0.1705*(vdd - 3.3)^2 + (0.00708 + -0.00798333*(vdd - 3.3) + -0.0115*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.01426 + -0.0154*(vdd - 3.3) + -0.0221111*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.02886 + -0.0287833*(vdd - 3.3) + -0.0405*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (-1.83367 + -1.34108*(vdd - 3.3) + 0.1705*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xbias.thdon)={1.45245 + -0.396983*(vdd - 3.3) + 0.0723889*(vdd - 3.3)^2 + (0.00793 + -0.00365*(vdd - 3.3) + -0.00405556*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.01587 + -0.00701667*(vdd - 3.3) + -0.00727778*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.03178 + -0.0131667*(vdd - 3.3) + -0.012*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.06219 + -0.0458667*(vdd - 3.3) + -0.0754444*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xbias.vcmcas)={0.605673 + -0.263312*(vdd - 3.3) + -0.110139*(vdd - 3.3)^2}
.nodeset v(xbias.vddlow)={0.00450859 + -0.0152763*(vdd - 3.3) + 0.0347346*(vdd - 3.3)^2}
.nodeset v(xbias.xcfilt.1)={0.59989 + -0.268135*(vdd - 3.3) + -0.10925*(vdd - 3.3)^2}
.nodeset v(xbias.xcpor.1)={3.29998 + 0.999967*(vdd - 3.3) + -0.000111111*(vdd - 3.3)^2}
.nodeset v(xbias.xcporslow.1)={1.48826e-06 + 0.000143086*(vdd - 3.3) + 0.000460545*(vdd - 3.3)^2}
.nodeset v(xbias.xcvcmout1.1)={1.44299 + -0.407817*(vdd - 3.3) + 0.0438333*(vdd - 3.3)^2 + (0.00725 + -0.00181667*(vdd - 3.3) + 0.000166667*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.0145 + -0.00361667*(vdd - 3.3) + 0.000388889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.029 + -0.00723333*(vdd - 3.3) + 0.000777778*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.05802 + -0.0145*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xbias.xcvcmout2.1)={1.44299 + -0.407817*(vdd - 3.3) + 0.0438333*(vdd - 3.3)^2 + (0.00725 + -0.00181667*(vdd - 3.3) + 0.000166667*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.0145 + -0.00361667*(vdd - 3.3) + 0.000388889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.029 + -0.00723333*(vdd - 3.3) + 0.000777778*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.05802 + -0.0145*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xbias.xcvcmpre.1)={1.46794 + -0.419167*(vdd - 3.3) + 0.0315556*(vdd - 3.3)^2}
.nodeset v(xbias.xrfilt1.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrfilt10.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrfilt2.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrfilt3.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrfilt4.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrfilt5.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrfilt6.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrfilt7.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrfilt8.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrfilt9.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrout1.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrout2.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrout3.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrout4.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrout5.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrout6.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrout7.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre1.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre10.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre11.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre12.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre13.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre14.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre15.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre16.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre17.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre18.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre19.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre2.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre20.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre21.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre22.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre23.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre24.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre25.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre26.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre27.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre28.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre3.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre4.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre5.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre6.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre7.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre8.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xbias.xrrpre9.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xcmp.diode)={0.732899 + -0.250292*(vdd - 3.3) + -0.0841611*(vdd - 3.3)^2 + (0.001168 + -0.000385*(vdd - 3.3) + 2.77778e-05*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.002327 + -0.000763333*(vdd - 3.3) + 4.44444e-05*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.004765 + -0.001625*(vdd - 3.3) + 0.000116667*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xcmp.first)={0.123212 + 0.0369183*(vdd - 3.3) + 0.0323833*(vdd - 3.3)^2 + (-0.003652 + -0.000451667*(vdd - 3.3) + -0.000683333*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (-0.007 + -0.00085*(vdd - 3.3) + -0.00128889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (-0.012976 + -0.00153333*(vdd - 3.3) + -0.00233333*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (-0.081655 + -0.0120017*(vdd - 3.3) + -0.0197278*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xcmp.gain)={3.29998 + 0.999983*(vdd - 3.3) + -5.55556e-05*(vdd - 3.3)^2}
.nodeset v(xcmp.high)={1.33251e-09 + 1.13523e-07*(vdd - 3.3) + 3.63876e-07*(vdd - 3.3)^2}
.nodeset v(xcmp.hp1)={3.28111 + 0.99635*(vdd - 3.3) + -0.00338889*(vdd - 3.3)^2}
.nodeset v(xcmp.hp2)={3.2599 + 0.992167*(vdd - 3.3) + -0.00722222*(vdd - 3.3)^2}
.nodeset v(xcmp.hp3)={3.23528 + 0.987217*(vdd - 3.3) + -0.0117222*(vdd - 3.3)^2}
.nodeset v(xcmp.hp4)={3.20505 + 0.980933*(vdd - 3.3) + -0.0173333*(vdd - 3.3)^2}
.nodeset v(xcmp.hp5)={3.16304 + 0.97165*(vdd - 3.3) + -0.0256111*(vdd - 3.3)^2}
.nodeset v(xcmp.href)={0.595569 + -0.271223*(vdd - 3.3) + -0.112144*(vdd - 3.3)^2}
.nodeset v(xcmp.low)={3.29998 + 1*(vdd - 3.3) + -4.93432e-15*(vdd - 3.3)^2}
.nodeset v(xcmp.na)={0.0474451 + 0.006292*(vdd - 3.3) + 0.00775222*(vdd - 3.3)^2}
.nodeset v(xcmp.ny)={0.0414059 + 0.00829983*(vdd - 3.3) + 0.00790611*(vdd - 3.3)^2 + (-0.0010473 + 0.000284667*(vdd - 3.3) + -7.77778e-06*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (-0.002062 + 0.000547333*(vdd - 3.3) + -1.44444e-05*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (-0.0045534 + 0.00140517*(vdd - 3.3) + -3.72222e-05*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xcmp.steer)={0.182716 + 0.05163*(vdd - 3.3) + 0.0164556*(vdd - 3.3)^2 + (0.001134 + -0.000376667*(vdd - 3.3) + -1.11111e-05*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.00226 + -0.000746667*(vdd - 3.3) + -1.11111e-05*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.004605 + -0.00157167*(vdd - 3.3) + -1.66667e-05*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xcmp.tail)={2.16163 + -0.71585*(vdd - 3.3) + -0.0738333*(vdd - 3.3)^2 + (0.00764 + -0.0019*(vdd - 3.3) + 0.000222222*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.01528 + -0.00381667*(vdd - 3.3) + 0.000388889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.03055 + -0.0076*(vdd - 3.3) + 0.000888889*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.0612 + -0.01525*(vdd - 3.3) + 0.00161111*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xcmp.xcfirst.1)={0.123212 + 0.0369183*(vdd - 3.3) + 0.0323833*(vdd - 3.3)^2 + (-0.003652 + -0.000451667*(vdd - 3.3) + -0.000683333*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (-0.007 + -0.00085*(vdd - 3.3) + -0.00128889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (-0.012976 + -0.00153333*(vdd - 3.3) + -0.00233333*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (-0.081655 + -0.0120017*(vdd - 3.3) + -0.0197278*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xcmp.xcgain.1)={3.29998 + 0.999983*(vdd - 3.3) + -5.55556e-05*(vdd - 3.3)^2}
.nodeset v(xcmp.xrth.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdda.a)={0.952759 + -0.215755*(vdd - 3.3) + -0.0402833*(vdd - 3.3)^2}
.nodeset v(xdda.divider1)={1.44294 + -0.407767*(vdd - 3.3) + 0.044*(vdd - 3.3)^2 + (0.00725 + -0.0018*(vdd - 3.3) + 0.000222222*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.0145 + -0.00361667*(vdd - 3.3) + 0.000388889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.029 + -0.00721667*(vdd - 3.3) + 0.000833333*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.05802 + -0.0145167*(vdd - 3.3) + 0.00161111*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdda.divider2)={1.44295 + -0.407767*(vdd - 3.3) + 0.044*(vdd - 3.3)^2 + (0.00726 + -0.00181667*(vdd - 3.3) + 5.55556e-05*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.01451 + -0.00363333*(vdd - 3.3) + 0.000333333*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.02901 + -0.00725*(vdd - 3.3) + 0.000722222*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.05802 + -0.0145*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdda.mna1)={0.24135 + 0.0350783*(vdd - 3.3) + 0.0418833*(vdd - 3.3)^2}
.nodeset v(xdda.mna10)={0.0532381 + 0.0080925*(vdd - 3.3) + 0.00957722*(vdd - 3.3)^2}
.nodeset v(xdda.mna11)={0.0414654 + 0.0063435*(vdd - 3.3) + 0.00748722*(vdd - 3.3)^2}
.nodeset v(xdda.mna12)={0.0303327 + 0.004669*(vdd - 3.3) + 0.00549667*(vdd - 3.3)^2}
.nodeset v(xdda.mna13)={0.0197545 + 0.003059*(vdd - 3.3) + 0.00359111*(vdd - 3.3)^2}
.nodeset v(xdda.mna14)={0.00966216 + 0.0015048*(vdd - 3.3) + 0.00176222*(vdd - 3.3)^2}
.nodeset v(xdda.mna2)={0.19985 + 0.0288633*(vdd - 3.3) + 0.0347*(vdd - 3.3)^2}
.nodeset v(xdda.mna3)={0.170599 + 0.02472*(vdd - 3.3) + 0.0297444*(vdd - 3.3)^2}
.nodeset v(xdda.mna4)={0.147119 + 0.0214467*(vdd - 3.3) + 0.0257778*(vdd - 3.3)^2}
.nodeset v(xdda.mna5)={0.127129 + 0.0186633*(vdd - 3.3) + 0.0223889*(vdd - 3.3)^2}
.nodeset v(xdda.mna6)={0.109524 + 0.016195*(vdd - 3.3) + 0.0193722*(vdd - 3.3)^2}
.nodeset v(xdda.mna7)={0.0936714 + 0.01395*(vdd - 3.3) + 0.0166467*(vdd - 3.3)^2}
.nodeset v(xdda.mna8)={0.0791734 + 0.011874*(vdd - 3.3) + 0.0141311*(vdd - 3.3)^2}
.nodeset v(xdda.mna9)={0.0657598 + 0.00993017*(vdd - 3.3) + 0.011785*(vdd - 3.3)^2}
.nodeset v(xdda.mnx1)={0.24133 + 0.0350833*(vdd - 3.3) + 0.0418889*(vdd - 3.3)^2}
.nodeset v(xdda.mnx10)={0.0532365 + 0.008093*(vdd - 3.3) + 0.00957778*(vdd - 3.3)^2}
.nodeset v(xdda.mnx11)={0.0414642 + 0.00634383*(vdd - 3.3) + 0.00748722*(vdd - 3.3)^2}
.nodeset v(xdda.mnx12)={0.0303319 + 0.00466933*(vdd - 3.3) + 0.00549556*(vdd - 3.3)^2}
.nodeset v(xdda.mnx13)={0.0197539 + 0.00305917*(vdd - 3.3) + 0.00359167*(vdd - 3.3)^2}
.nodeset v(xdda.mnx14)={0.0096619 + 0.00150475*(vdd - 3.3) + 0.00176194*(vdd - 3.3)^2}
.nodeset v(xdda.mnx2)={0.199838 + 0.0288667*(vdd - 3.3) + 0.0347111*(vdd - 3.3)^2}
.nodeset v(xdda.mnx3)={0.170591 + 0.0247233*(vdd - 3.3) + 0.0297444*(vdd - 3.3)^2}
.nodeset v(xdda.mnx4)={0.147113 + 0.02145*(vdd - 3.3) + 0.0257778*(vdd - 3.3)^2}
.nodeset v(xdda.mnx5)={0.127124 + 0.0186633*(vdd - 3.3) + 0.0223889*(vdd - 3.3)^2}
.nodeset v(xdda.mnx6)={0.10952 + 0.016195*(vdd - 3.3) + 0.0193722*(vdd - 3.3)^2}
.nodeset v(xdda.mnx7)={0.0936682 + 0.0139508*(vdd - 3.3) + 0.0166472*(vdd - 3.3)^2}
.nodeset v(xdda.mnx8)={0.0791708 + 0.0118748*(vdd - 3.3) + 0.0141317*(vdd - 3.3)^2}
.nodeset v(xdda.mnx9)={0.0657578 + 0.0099305*(vdd - 3.3) + 0.011785*(vdd - 3.3)^2}
.nodeset v(xdda.moa1)={0.145204 + 0.0241667*(vdd - 3.3) + 0.0285667*(vdd - 3.3)^2}
.nodeset v(xdda.moa2)={0.0820777 + 0.013982*(vdd - 3.3) + 0.0164467*(vdd - 3.3)^2}
.nodeset v(xdda.moa3)={0.0367433 + 0.00639483*(vdd - 3.3) + 0.00747167*(vdd - 3.3)^2}
.nodeset v(xdda.mob1)={0.145204 + 0.0241667*(vdd - 3.3) + 0.0285667*(vdd - 3.3)^2}
.nodeset v(xdda.mob2)={0.0820777 + 0.013982*(vdd - 3.3) + 0.0164467*(vdd - 3.3)^2}
.nodeset v(xdda.mob3)={0.0367433 + 0.00639483*(vdd - 3.3) + 0.00747167*(vdd - 3.3)^2}
.nodeset v(xdda.tail1)={2.00347 + -0.804017*(vdd - 3.3) + -0.202278*(vdd - 3.3)^2}
.nodeset v(xdda.tail2)={1.97895 + -0.772867*(vdd - 3.3) + -0.126778*(vdd - 3.3)^2 + (0.00725 + -0.00181667*(vdd - 3.3) + 0.000166667*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.0145 + -0.00361667*(vdd - 3.3) + 0.000388889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.029 + -0.00723333*(vdd - 3.3) + 0.000777778*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.05801 + -0.0145*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdda.tap)={1.44297 + -0.4078*(vdd - 3.3) + 0.0438889*(vdd - 3.3)^2 + (0.00725 + -0.0018*(vdd - 3.3) + 0.000222222*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.0145 + -0.00361667*(vdd - 3.3) + 0.000388889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.02901 + -0.00723333*(vdd - 3.3) + 0.000777778*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.05802 + -0.0145*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdda.x)={0.931674 + -0.208053*(vdd - 3.3) + -0.0335333*(vdd - 3.3)^2}
.nodeset v(xdda.xcc.1)={0.931674 + -0.208053*(vdd - 3.3) + -0.0335333*(vdd - 3.3)^2}
.nodeset v(xdda.xr1.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdda.xr2a.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdda.xr2b.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdda.xr2c.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdda.xrz.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdda.zero)={0.931674 + -0.208053*(vdd - 3.3) + -0.0335333*(vdd - 3.3)^2}
.nodeset v(xfast.mirror)={0.540594 + -0.279512*(vdd - 3.3) + -0.119339*(vdd - 3.3)^2 + (0.002903 + 0.000765*(vdd - 3.3) + 0.000783333*(vdd - 3.3)^2)*(bit(ccode, 1) - 0) + (0.005674 + 0.00148667*(vdd - 3.3) + 0.00152222*(vdd - 3.3)^2)*(bit(ccode, 2) - 0) + (0.010872 + 0.00281333*(vdd - 3.3) + 0.00288889*(vdd - 3.3)^2)*(bit(ccode, 4) - 0) + (0.030989 + 0.00888*(vdd - 3.3) + 0.00874444*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(xfast.tail)={2.02503 + -0.793117*(vdd - 3.3) + -0.191611*(vdd - 3.3)^2 + (0.00249 + 0.00095*(vdd - 3.3) + 0.000833333*(vdd - 3.3)^2)*(bit(ccode, 1) - 0) + (0.00485 + 0.00183333*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(ccode, 2) - 0) + (0.00921 + 0.00348333*(vdd - 3.3) + 0.00305556*(vdd - 3.3)^2)*(bit(ccode, 4) - 0) + (0.02814 + 0.0109333*(vdd - 3.3) + 0.00944444*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(xfast.xcfilter1.1)={1.46749 + -0.43895*(vdd - 3.3) + -0.0315*(vdd - 3.3)^2}
.nodeset v(xfast.xcfilter2.1)={1.46749 + -0.43895*(vdd - 3.3) + -0.0315*(vdd - 3.3)^2}
.nodeset v(xpre.fold_out)={0.751963 + -0.233213*(vdd - 3.3) + -0.0680778*(vdd - 3.3)^2}
.nodeset v(xpre.fold_ref)={0.754612 + -0.227707*(vdd - 3.3) + -0.0700444*(vdd - 3.3)^2}
.nodeset v(xpre.load_out)={2.49067 + 1.2385*(vdd - 3.3) + 0.0518889*(vdd - 3.3)^2}
.nodeset v(xpre.load_ref)={2.49121 + 1.23952*(vdd - 3.3) + 0.0516111*(vdd - 3.3)^2}
.nodeset v(xpre.mirror)={2.17647 + 1.33155*(vdd - 3.3) + 0.138056*(vdd - 3.3)^2}
.nodeset v(xpre.nbias)={0.987425 + -0.22114*(vdd - 3.3) + -0.0436333*(vdd - 3.3)^2}
.nodeset v(xpre.ncasc)={1.6012 + -0.568733*(vdd - 3.3) + -0.193778*(vdd - 3.3)^2}
.nodeset v(xpre.nstack)={0.731562 + -0.249273*(vdd - 3.3) + -0.0892111*(vdd - 3.3)^2}
.nodeset v(xpre.ovl)={0.119764 + -0.000515*(vdd - 3.3) + -0.0372944*(vdd - 3.3)^2}
.nodeset v(xpre.pcasc)={1.35873 + 1.67303*(vdd - 3.3) + 0.18725*(vdd - 3.3)^2}
.nodeset v(xpre.prgate)={2.15809 + -0.874*(vdd - 3.3) + -0.124889*(vdd - 3.3)^2}
.nodeset v(xpre.prs1)={3.24957 + 0.991183*(vdd - 3.3) + -0.00794444*(vdd - 3.3)^2}
.nodeset v(xpre.prs2)={3.18875 + 0.9804*(vdd - 3.3) + -0.0176667*(vdd - 3.3)^2}
.nodeset v(xpre.prs3)={3.10702 + 0.96545*(vdd - 3.3) + -0.0309444*(vdd - 3.3)^2}
.nodeset v(xpre.pstack)={2.42033 + 1.25843*(vdd - 3.3) + 0.0706667*(vdd - 3.3)^2}
.nodeset v(xpre.tail)={2.06858 + -0.772467*(vdd - 3.3) + -0.171667*(vdd - 3.3)^2}
.nodeset v(xpre.vp)={1.46756 + -0.439083*(vdd - 3.3) + -0.0318333*(vdd - 3.3)^2}
.nodeset v(xpre.wa)={2.3902 + 1.27207*(vdd - 3.3) + 0.118889*(vdd - 3.3)^2}
.nodeset v(xpre.wb)={2.38965 + 1.23957*(vdd - 3.3) + 0.0151111*(vdd - 3.3)^2}
.nodeset v(xpre.wtail)={0.599081 + -0.144442*(vdd - 3.3) + 0.0588167*(vdd - 3.3)^2}
.nodeset v(xpre.xcfn.1)={1.4676 + -0.4389*(vdd - 3.3) + -0.0314444*(vdd - 3.3)^2}
.nodeset v(xpre.xcfp.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn1.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn10.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn100.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn11.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn12.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn13.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn14.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn15.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn16.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn17.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn18.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn19.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn2.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn20.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn21.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn22.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn23.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn24.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn25.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn26.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn27.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn28.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn29.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn3.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn30.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn31.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn32.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn33.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn34.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn35.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn36.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn37.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn38.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn39.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn4.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn40.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn41.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn42.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn43.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn44.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn45.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn46.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn47.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn48.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn49.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn5.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn50.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn51.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn52.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn53.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn54.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn55.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn56.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn57.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn58.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn59.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn6.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn60.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn61.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn62.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn63.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn64.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn65.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn66.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn67.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn68.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn69.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn7.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn70.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn71.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn72.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn73.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn74.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn75.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn76.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn77.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn78.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn79.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn8.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn80.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn81.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn82.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn83.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn84.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn85.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn86.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn87.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn88.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn89.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn9.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn90.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn91.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn92.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn93.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn94.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn95.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn96.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn97.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn98.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinn99.1)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp1.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp10.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp100.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp11.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp12.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp13.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp14.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp15.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp16.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp17.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp18.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp19.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp2.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp20.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp21.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp22.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp23.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp24.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp25.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp26.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp27.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp28.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp29.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp3.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp30.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp31.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp32.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp33.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp34.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp35.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp36.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp37.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp38.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp39.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp4.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp40.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp41.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp42.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp43.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp44.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp45.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp46.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp47.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp48.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp49.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp5.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp50.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp51.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp52.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp53.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp54.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp55.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp56.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp57.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp58.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp59.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp6.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp60.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp61.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp62.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp63.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp64.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp65.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp66.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp67.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp68.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp69.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp7.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp70.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp71.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp72.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp73.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp74.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp75.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp76.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp77.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp78.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp79.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp8.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp80.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp81.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp82.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp83.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp84.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp85.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp86.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp87.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp88.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp89.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp9.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp90.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp91.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp92.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp93.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp94.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp95.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp96.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp97.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp98.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcinp99.1)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xpre.xcprgate.1)={2.15809 + -0.874*(vdd - 3.3) + -0.124889*(vdd - 3.3)^2}
.nodeset v(xslow.mirror)={0.48902 + -0.293728*(vdd - 3.3) + -0.132606*(vdd - 3.3)^2 + (0.002416 + 0.000816667*(vdd - 3.3) + 0.000755556*(vdd - 3.3)^2)*(bit(ccode, 1) - 0) + (0.004708 + 0.001585*(vdd - 3.3) + 0.00147222*(vdd - 3.3)^2)*(bit(ccode, 2) - 0) + (0.008972 + 0.002995*(vdd - 3.3) + 0.00278333*(vdd - 3.3)^2)*(bit(ccode, 4) - 0) + (0.026719 + 0.00949333*(vdd - 3.3) + 0.00861111*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(xslow.tail)={1.97674 + -0.81075*(vdd - 3.3) + -0.206278*(vdd - 3.3)^2 + (0.00242 + 0.00095*(vdd - 3.3) + 0.000833333*(vdd - 3.3)^2)*(bit(ccode, 1) - 0) + (0.00471 + 0.00186667*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(ccode, 2) - 0) + (0.00892 + 0.00355*(vdd - 3.3) + 0.00305556*(vdd - 3.3)^2)*(bit(ccode, 4) - 0) + (0.0276 + 0.0112333*(vdd - 3.3) + 0.00977778*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(xslow.xcfilter1.1)={1.4675 + -0.438983*(vdd - 3.3) + -0.0316111*(vdd - 3.3)^2}
.nodeset v(xslow.xcfilter2.1)={1.4675 + -0.438983*(vdd - 3.3) + -0.0316111*(vdd - 3.3)^2}
