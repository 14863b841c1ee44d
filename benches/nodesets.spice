* Channel nodesets, written by tools/make_nodesets.py; do not edit
* Each node is a parabola in the supply through its levels at ss 3.0 V 0 C, tt 3.3 V 27 C and
* ff 3.6 V 70 C, plus for each bit of the code pins a step that is a parabola in the supply too. The drawn preamplifier's nets follow
* it under their extracted names, and stand as plain numbers under their schematic names, because ngspice
* ignores a plain nodeset on a missing node. Nodes inside its devices have no extracted name.
.nodeset v(inn)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(inp)={-0.0500002 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(iref)={1.43291 + -0.582317*(vdd - 3.3) + -0.215611*(vdd - 3.3)^2}
.nodeset v(spike)={7.55312e-10 + 7.25699e-08*(vdd - 3.3) + 2.33604e-07*(vdd - 3.3)^2}
.nodeset v(xdut.dda_out)={1.44292 + -0.407733*(vdd - 3.3) + 0.0441111*(vdd - 3.3)^2 + (0.00725 + -0.00181667*(vdd - 3.3) + 0.000166667*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.01451 + -0.00361667*(vdd - 3.3) + 0.000277778*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.02901 + -0.00725*(vdd - 3.3) + 0.000722222*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.05802 + -0.0145*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdut.fast)={1.46749 + -0.43895*(vdd - 3.3) + -0.0315*(vdd - 3.3)^2}
.nodeset v(xdut.icmp)={2.34608 + 1.25562*(vdd - 3.3) + 0.0637222*(vdd - 3.3)^2}
.nodeset v(xdut.idda)={2.44861 + 1.27102*(vdd - 3.3) + 0.0805*(vdd - 3.3)^2}
.nodeset v(xdut.ilpff)={2.54562 + 1.29285*(vdd - 3.3) + 0.102611*(vdd - 3.3)^2 + (-0.00492 + -0.00121667*(vdd - 3.3) + -0.00127778*(vdd - 3.3)^2)*(bit(ccode, 1) - 0) + (-0.00965 + -0.00238333*(vdd - 3.3) + -0.0025*(vdd - 3.3)^2)*(bit(ccode, 2) - 0) + (-0.01864 + -0.00455*(vdd - 3.3) + -0.00461111*(vdd - 3.3)^2)*(bit(ccode, 4) - 0) + (-0.04986 + -0.0129167*(vdd - 3.3) + -0.0127222*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(xdut.ilpfs)={2.62586 + 1.3125*(vdd - 3.3) + 0.121111*(vdd - 3.3)^2 + (-0.00346 + -0.00103333*(vdd - 3.3) + -0.000888889*(vdd - 3.3)^2)*(bit(ccode, 1) - 0) + (-0.00676 + -0.00201667*(vdd - 3.3) + -0.00194444*(vdd - 3.3)^2)*(bit(ccode, 2) - 0) + (-0.01298 + -0.00385*(vdd - 3.3) + -0.00361111*(vdd - 3.3)^2)*(bit(ccode, 4) - 0) + (-0.03641 + -0.0114333*(vdd - 3.3) + -0.0106667*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(xdut.ipre)={2.0942 + 1.20752*(vdd - 3.3) + 0.0152778*(vdd - 3.3)^2}
.nodeset v(xdut.ith)={1.45033 + -0.409683*(vdd - 3.3) + 0.0440556*(vdd - 3.3)^2 + (0.00807 + -0.00201667*(vdd - 3.3) + 0.000166667*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.01613 + -0.00403333*(vdd - 3.3) + 0.000444444*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.03227 + -0.00806667*(vdd - 3.3) + 0.000888889*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.06455 + -0.01615*(vdd - 3.3) + 0.00172222*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdut.por)={1.48826e-06 + 0.000143086*(vdd - 3.3) + 0.000460545*(vdd - 3.3)^2}
.nodeset v(xdut.pre_out)={1.4676 + -0.4389*(vdd - 3.3) + -0.0314444*(vdd - 3.3)^2}
.nodeset v(xdut.slow)={1.4675 + -0.438983*(vdd - 3.3) + -0.0316111*(vdd - 3.3)^2}
.nodeset v(xdut.vcm_out)={1.44299 + -0.407817*(vdd - 3.3) + 0.0438333*(vdd - 3.3)^2 + (0.00725 + -0.00181667*(vdd - 3.3) + 0.000166667*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.0145 + -0.00361667*(vdd - 3.3) + 0.000388889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.029 + -0.00723333*(vdd - 3.3) + 0.000777778*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.05802 + -0.0145*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdut.vcm_pre)={1.46794 + -0.419167*(vdd - 3.3) + 0.0315556*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.cfb0)={3.29998 + 1*(vdd - 3.3) + -4.93432e-15*(vdd - 3.3)^2 + (-3.29998 + -1*(vdd - 3.3) + 2.28151e-07*(vdd - 3.3)^2)*(bit(ccode, 1) - 0)}
.nodeset v(xdut.xbias.cfb1)={3.29998 + 1*(vdd - 3.3) + -4.93432e-15*(vdd - 3.3)^2 + (-3.29998 + -1*(vdd - 3.3) + 2.28151e-07*(vdd - 3.3)^2)*(bit(ccode, 2) - 0)}
.nodeset v(xdut.xbias.cfb2)={3.29998 + 1*(vdd - 3.3) + -4.93432e-15*(vdd - 3.3)^2 + (-3.29998 + -1*(vdd - 3.3) + 2.28151e-07*(vdd - 3.3)^2)*(bit(ccode, 4) - 0)}
.nodeset v(xdut.xbias.cfb3)={7.55246e-10 + 7.25587e-08*(vdd - 3.3) + 2.33567e-07*(vdd - 3.3)^2 + (-3.29998 + -1*(vdd - 3.3) + 2.33567e-07*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(xdut.xbias.cmpcas)={0.603102 + -0.262548*(vdd - 3.3) + -0.109839*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.csb0)={3.29998 + 1*(vdd - 3.3) + -4.93432e-15*(vdd - 3.3)^2 + (-3.29998 + -1*(vdd - 3.3) + 2.28151e-07*(vdd - 3.3)^2)*(bit(ccode, 1) - 0)}
.nodeset v(xdut.xbias.csb1)={3.29998 + 1*(vdd - 3.3) + -4.93432e-15*(vdd - 3.3)^2 + (-3.29998 + -1*(vdd - 3.3) + 2.28151e-07*(vdd - 3.3)^2)*(bit(ccode, 2) - 0)}
.nodeset v(xdut.xbias.csb2)={3.29998 + 1*(vdd - 3.3) + -4.93432e-15*(vdd - 3.3)^2 + (-3.29998 + -1*(vdd - 3.3) + 2.28151e-07*(vdd - 3.3)^2)*(bit(ccode, 4) - 0)}
.nodeset v(xdut.xbias.csb3)={7.55246e-10 + 7.25587e-08*(vdd - 3.3) + 2.33567e-07*(vdd - 3.3)^2 + (-3.29998 + -1*(vdd - 3.3) + 2.33567e-07*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(xdut.xbias.ddacas)={0.603414 + -0.262637*(vdd - 3.3) + -0.109744*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.det1)={2.57666 + 1.30095*(vdd - 3.3) + 0.113167*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.det2)={1.54312 + 1.72657*(vdd - 3.3) + 0.247556*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.fast0)={1.51492e-06 + 0.000133073*(vdd - 3.3) + 0.000426953*(vdd - 3.3)^2 + (2.54065 + 1.29158*(vdd - 3.3) + 0.100962*(vdd - 3.3)^2)*(bit(ccode, 1) - 0)}
.nodeset v(xdut.xbias.fast1)={7.57454e-07 + 6.65011e-05*(vdd - 3.3) + 0.000213358*(vdd - 3.3)^2 + (2.53585 + 1.29052*(vdd - 3.3) + 0.100064*(vdd - 3.3)^2)*(bit(ccode, 2) - 0)}
.nodeset v(xdut.xbias.fast2)={3.78725e-07 + 3.32417e-05*(vdd - 3.3) + 0.000106649*(vdd - 3.3)^2 + (2.52676 + 1.28847*(vdd - 3.3) + 0.0977822*(vdd - 3.3)^2)*(bit(ccode, 4) - 0)}
.nodeset v(xdut.xbias.fast3)={2.54517 + 1.29318*(vdd - 3.3) + 0.102167*(vdd - 3.3)^2 + (-0.00492 + -0.00121667*(vdd - 3.3) + -0.00127778*(vdd - 3.3)^2)*(bit(ccode, 1) - 0) + (-0.00966 + -0.00238333*(vdd - 3.3) + -0.00238889*(vdd - 3.3)^2)*(bit(ccode, 2) - 0) + (-0.01864 + -0.00453333*(vdd - 3.3) + -0.00466667*(vdd - 3.3)^2)*(bit(ccode, 4) - 0) + (2.54517 + 1.29317*(vdd - 3.3) + 0.102113*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(xdut.xbias.nfast)={0.472742 + -0.302522*(vdd - 3.3) + -0.142339*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.nfilt1)={0.59989 + -0.268135*(vdd - 3.3) + -0.10925*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.nfilt2)={0.59989 + -0.268135*(vdd - 3.3) + -0.10925*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.nfilt3)={0.59989 + -0.268135*(vdd - 3.3) + -0.10925*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.nfilt4)={0.59989 + -0.268135*(vdd - 3.3) + -0.10925*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.nfilt5)={0.59989 + -0.268135*(vdd - 3.3) + -0.10925*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.nfilt6)={0.59989 + -0.268135*(vdd - 3.3) + -0.10925*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.nfilt7)={0.59989 + -0.268135*(vdd - 3.3) + -0.10925*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.nfilt8)={0.59989 + -0.268135*(vdd - 3.3) + -0.10925*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.nfilt9)={0.59989 + -0.268135*(vdd - 3.3) + -0.10925*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.nref)={0.59989 + -0.268135*(vdd - 3.3) + -0.10925*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.nrefm)={0.59989 + -0.268135*(vdd - 3.3) + -0.10925*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.nslow)={0.428791 + -0.318227*(vdd - 3.3) + -0.155711*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.pfast)={2.58255 + 1.30265*(vdd - 3.3) + 0.112944*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.porramp)={3.29998 + 0.999967*(vdd - 3.3) + -0.000111111*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.porslow)={1.48754e-06 + 0.000143018*(vdd - 3.3) + 0.000460327*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.porstack)={3.29998 + 0.999983*(vdd - 3.3) + -5.55556e-05*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.porx)={9.82911e-09 + 8.13126e-07*(vdd - 3.3) + 2.60227e-06*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.pory)={3.29998 + 1*(vdd - 3.3) + -4.93432e-15*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.pslow)={2.65253 + 1.3212*(vdd - 3.3) + 0.130222*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.pth)={2.59875 + 1.30788*(vdd - 3.3) + 0.118056*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.pvcm)={2.48202 + 1.28187*(vdd - 3.3) + 0.0884444*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.rout1)={1.23685 + -0.34955*(vdd - 3.3) + 0.0375*(vdd - 3.3)^2 + (0.00621 + -0.00156667*(vdd - 3.3) + 0.000222222*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.01243 + -0.00311667*(vdd - 3.3) + 0.000388889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.02486 + -0.00621667*(vdd - 3.3) + 0.000722222*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.04974 + -0.0124333*(vdd - 3.3) + 0.00122222*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xbias.rout2)={1.0307 + -0.291295*(vdd - 3.3) + 0.03135*(vdd - 3.3)^2 + (0.00518 + -0.00129333*(vdd - 3.3) + 0.000133333*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.01036 + -0.00258667*(vdd - 3.3) + 0.000266667*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.02072 + -0.00517167*(vdd - 3.3) + 0.000538889*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.041439 + -0.010355*(vdd - 3.3) + 0.00116111*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xbias.rout3)={0.824563 + -0.233037*(vdd - 3.3) + 0.0250444*(vdd - 3.3)^2 + (0.004144 + -0.001035*(vdd - 3.3) + 0.000105556*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.008288 + -0.00206833*(vdd - 3.3) + 0.000216667*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.016575 + -0.00413667*(vdd - 3.3) + 0.000444444*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.033154 + -0.008285*(vdd - 3.3) + 0.000894444*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xbias.rout4)={0.618422 + -0.174777*(vdd - 3.3) + 0.0187889*(vdd - 3.3)^2 + (0.003108 + -0.000776667*(vdd - 3.3) + 7.77778e-05*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.006216 + -0.00155333*(vdd - 3.3) + 0.000155556*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.012431 + -0.00310333*(vdd - 3.3) + 0.000333333*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.024866 + -0.00621333*(vdd - 3.3) + 0.000666667*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xbias.rout5)={0.412281 + -0.116518*(vdd - 3.3) + 0.0125278*(vdd - 3.3)^2 + (0.002072 + -0.000518333*(vdd - 3.3) + 5e-05*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.004144 + -0.001035*(vdd - 3.3) + 0.000105556*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.008288 + -0.00206833*(vdd - 3.3) + 0.000216667*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.016577 + -0.00414167*(vdd - 3.3) + 0.00045*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xbias.rout6)={0.206141 + -0.05826*(vdd - 3.3) + 0.00625556*(vdd - 3.3)^2 + (0.001036 + -0.000258333*(vdd - 3.3) + 2.77778e-05*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.002072 + -0.000516667*(vdd - 3.3) + 5.55556e-05*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.004143 + -0.00103333*(vdd - 3.3) + 0.000122222*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.008289 + -0.00207167*(vdd - 3.3) + 0.000216667*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xbias.rpre1)={1.41551 + -0.4042*(vdd - 3.3) + 0.0304444*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.rpre10)={0.943674 + -0.269463*(vdd - 3.3) + 0.0203*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.rpre11)={0.891248 + -0.254493*(vdd - 3.3) + 0.0191667*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.rpre12)={0.838822 + -0.239523*(vdd - 3.3) + 0.0180333*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.rpre13)={0.786395 + -0.224553*(vdd - 3.3) + 0.0169111*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.rpre14)={0.733969 + -0.209583*(vdd - 3.3) + 0.0157778*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.rpre15)={0.681542 + -0.194612*(vdd - 3.3) + 0.0146611*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.rpre16)={0.629116 + -0.179642*(vdd - 3.3) + 0.0135278*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.rpre17)={0.57669 + -0.164673*(vdd - 3.3) + 0.0124*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.rpre18)={0.524263 + -0.149703*(vdd - 3.3) + 0.0112778*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.rpre19)={0.471837 + -0.134732*(vdd - 3.3) + 0.01015*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.rpre2)={1.36309 + -0.389217*(vdd - 3.3) + 0.0292778*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.rpre20)={0.419411 + -0.119762*(vdd - 3.3) + 0.00901667*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.rpre21)={0.366984 + -0.104792*(vdd - 3.3) + 0.00789444*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.rpre22)={0.314558 + -0.0898217*(vdd - 3.3) + 0.00676111*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.rpre23)={0.262131 + -0.07485*(vdd - 3.3) + 0.00564444*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.rpre24)={0.209705 + -0.05988*(vdd - 3.3) + 0.00451111*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.rpre25)={0.157279 + -0.04491*(vdd - 3.3) + 0.00337778*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.rpre26)={0.104853 + -0.029941*(vdd - 3.3) + 0.00225222*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.rpre27)={0.0524263 + -0.0149702*(vdd - 3.3) + 0.00112722*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.rpre3)={1.31066 + -0.37425*(vdd - 3.3) + 0.0281667*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.rpre4)={1.25823 + -0.359283*(vdd - 3.3) + 0.0270556*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.rpre5)={1.20581 + -0.344317*(vdd - 3.3) + 0.0259444*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.rpre6)={1.15338 + -0.32935*(vdd - 3.3) + 0.0248333*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.rpre7)={1.10095 + -0.314383*(vdd - 3.3) + 0.0237222*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.rpre8)={1.04853 + -0.299408*(vdd - 3.3) + 0.0225278*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.rpre9)={0.996101 + -0.284437*(vdd - 3.3) + 0.0214222*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.slow0)={4.73439e-06 + 0.000415992*(vdd - 3.3) + 0.0013347*(vdd - 3.3)^2 + (2.62239 + 1.31108*(vdd - 3.3) + 0.118888*(vdd - 3.3)^2)*(bit(ccode, 1) - 0)}
.nodeset v(xdut.xbias.slow1)={2.36711e-06 + 0.000207613*(vdd - 3.3) + 0.000666076*(vdd - 3.3)^2 + (2.61907 + 1.31033*(vdd - 3.3) + 0.118556*(vdd - 3.3)^2)*(bit(ccode, 2) - 0)}
.nodeset v(xdut.xbias.slow2)={1.18353e-06 + 0.000103712*(vdd - 3.3) + 0.000332722*(vdd - 3.3)^2 + (2.61282 + 1.30861*(vdd - 3.3) + 0.117167*(vdd - 3.3)^2)*(bit(ccode, 4) - 0)}
.nodeset v(xdut.xbias.slow3)={2.62573 + 1.31258*(vdd - 3.3) + 0.121056*(vdd - 3.3)^2 + (-0.00346 + -0.00103333*(vdd - 3.3) + -0.001*(vdd - 3.3)^2)*(bit(ccode, 1) - 0) + (-0.00676 + -0.00201667*(vdd - 3.3) + -0.00194444*(vdd - 3.3)^2)*(bit(ccode, 2) - 0) + (-0.01298 + -0.00383333*(vdd - 3.3) + -0.00366667*(vdd - 3.3)^2)*(bit(ccode, 4) - 0) + (2.62573 + 1.31253*(vdd - 3.3) + 0.120892*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(xdut.xbias.thb0)={3.29998 + 1*(vdd - 3.3) + -4.93432e-15*(vdd - 3.3)^2 + (-3.29998 + -1*(vdd - 3.3) + 2.33566e-07*(vdd - 3.3)^2)*(bit(tcode, 1) - 0)}
.nodeset v(xdut.xbias.thb1)={3.29998 + 1*(vdd - 3.3) + -4.93432e-15*(vdd - 3.3)^2 + (-3.29998 + -1*(vdd - 3.3) + 2.33567e-07*(vdd - 3.3)^2)*(bit(tcode, 2) - 0)}
.nodeset v(xdut.xbias.thb2)={3.29998 + 1*(vdd - 3.3) + -4.93432e-15*(vdd - 3.3)^2 + (-3.29998 + -1*(vdd - 3.3) + 2.33567e-07*(vdd - 3.3)^2)*(bit(tcode, 4) - 0)}
.nodeset v(xdut.xbias.thb3)={7.55246e-10 + 7.25587e-08*(vdd - 3.3) + 2.33567e-07*(vdd - 3.3)^2 + (-3.29998 + -1*(vdd - 3.3) + 2.33567e-07*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xbias.thd0)={3.29998 + 0.999983*(vdd - 3.3) + -5.55556e-05*(vdd - 3.3)^2 + (-1.8396 + -1.40042*(vdd - 3.3) + 0.0690556*(vdd - 3.3)^2)*(bit(tcode, 1) - 0)}
.nodeset v(xdut.xbias.thd1)={3.29998 + 0.999983*(vdd - 3.3) + -5.55556e-05*(vdd - 3.3)^2 + (-1.82979 + -1.39533*(vdd - 3.3) + 0.0825556*(vdd - 3.3)^2)*(bit(tcode, 2) - 0)}
.nodeset v(xdut.xbias.thd2)={3.29998 + 0.999983*(vdd - 3.3) + -5.55556e-05*(vdd - 3.3)^2 + (-1.81095 + -1.39063*(vdd - 3.3) + 0.0966667*(vdd - 3.3)^2)*(bit(tcode, 4) - 0)}
.nodeset v(xdut.xbias.thd3)={1.46631 + -0.341083*(vdd - 3.3) + 0.1705*(vdd - 3.3)^2 + (0.00708 + -0.00798333*(vdd - 3.3) + -0.0115*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.01426 + -0.0154*(vdd - 3.3) + -0.0221111*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.02886 + -0.0287833*(vdd - 3.3) + -0.0405*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (-1.83367 + -1.34108*(vdd - 3.3) + 0.1705*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xbias.thdon)={1.45245 + -0.396983*(vdd - 3.3) + 0.0723889*(vdd - 3.3)^2 + (0.00793 + -0.00365*(vdd - 3.3) + -0.00405556*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.01587 + -0.00701667*(vdd - 3.3) + -0.00727778*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.03178 + -0.0131667*(vdd - 3.3) + -0.012*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.06219 + -0.0458667*(vdd - 3.3) + -0.0754444*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xbias.vcmcas)={0.605673 + -0.263312*(vdd - 3.3) + -0.110139*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.vddlow)={0.00450859 + -0.0152763*(vdd - 3.3) + 0.0347346*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xcfilt.1)={0.59989 + -0.268135*(vdd - 3.3) + -0.10925*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xcpor.1)={3.29998 + 0.999967*(vdd - 3.3) + -0.000111111*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xcporslow.1)={1.48826e-06 + 0.000143086*(vdd - 3.3) + 0.000460545*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xcvcmout1.1)={1.44299 + -0.407817*(vdd - 3.3) + 0.0438333*(vdd - 3.3)^2 + (0.00725 + -0.00181667*(vdd - 3.3) + 0.000166667*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.0145 + -0.00361667*(vdd - 3.3) + 0.000388889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.029 + -0.00723333*(vdd - 3.3) + 0.000777778*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.05802 + -0.0145*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xbias.xcvcmout2.1)={1.44299 + -0.407817*(vdd - 3.3) + 0.0438333*(vdd - 3.3)^2 + (0.00725 + -0.00181667*(vdd - 3.3) + 0.000166667*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.0145 + -0.00361667*(vdd - 3.3) + 0.000388889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.029 + -0.00723333*(vdd - 3.3) + 0.000777778*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.05802 + -0.0145*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xbias.xcvcmpre.1)={1.46794 + -0.419167*(vdd - 3.3) + 0.0315556*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrfilt1.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrfilt10.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrfilt2.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrfilt3.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrfilt4.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrfilt5.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrfilt6.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrfilt7.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrfilt8.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrfilt9.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrout1.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrout2.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrout3.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrout4.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrout5.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrout6.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrout7.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre1.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre10.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre11.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre12.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre13.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre14.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre15.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre16.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre17.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre18.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre19.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre2.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre20.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre21.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre22.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre23.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre24.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre25.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre26.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre27.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre28.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre3.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre4.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre5.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre6.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre7.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre8.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xbias.xrrpre9.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xcmp.diode)={0.732899 + -0.250292*(vdd - 3.3) + -0.0841611*(vdd - 3.3)^2 + (0.001168 + -0.000385*(vdd - 3.3) + 2.77778e-05*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.002327 + -0.000763333*(vdd - 3.3) + 4.44444e-05*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.004765 + -0.001625*(vdd - 3.3) + 0.000116667*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xcmp.first)={0.123212 + 0.0369183*(vdd - 3.3) + 0.0323833*(vdd - 3.3)^2 + (-0.003652 + -0.000451667*(vdd - 3.3) + -0.000683333*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (-0.007 + -0.00085*(vdd - 3.3) + -0.00128889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (-0.012976 + -0.00153333*(vdd - 3.3) + -0.00233333*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (-0.081655 + -0.0120017*(vdd - 3.3) + -0.0197278*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xcmp.gain)={3.29998 + 0.999983*(vdd - 3.3) + -5.55556e-05*(vdd - 3.3)^2}
.nodeset v(xdut.xcmp.high)={1.33251e-09 + 1.13523e-07*(vdd - 3.3) + 3.63876e-07*(vdd - 3.3)^2}
.nodeset v(xdut.xcmp.hp1)={3.28111 + 0.99635*(vdd - 3.3) + -0.00338889*(vdd - 3.3)^2}
.nodeset v(xdut.xcmp.hp2)={3.2599 + 0.992167*(vdd - 3.3) + -0.00722222*(vdd - 3.3)^2}
.nodeset v(xdut.xcmp.hp3)={3.23528 + 0.987217*(vdd - 3.3) + -0.0117222*(vdd - 3.3)^2}
.nodeset v(xdut.xcmp.hp4)={3.20505 + 0.980933*(vdd - 3.3) + -0.0173333*(vdd - 3.3)^2}
.nodeset v(xdut.xcmp.hp5)={3.16304 + 0.97165*(vdd - 3.3) + -0.0256111*(vdd - 3.3)^2}
.nodeset v(xdut.xcmp.href)={0.595569 + -0.271223*(vdd - 3.3) + -0.112144*(vdd - 3.3)^2}
.nodeset v(xdut.xcmp.low)={3.29998 + 1*(vdd - 3.3) + -4.93432e-15*(vdd - 3.3)^2}
.nodeset v(xdut.xcmp.na)={0.0474451 + 0.006292*(vdd - 3.3) + 0.00775222*(vdd - 3.3)^2}
.nodeset v(xdut.xcmp.ny)={0.0414059 + 0.00829983*(vdd - 3.3) + 0.00790611*(vdd - 3.3)^2 + (-0.0010473 + 0.000284667*(vdd - 3.3) + -7.77778e-06*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (-0.002062 + 0.000547333*(vdd - 3.3) + -1.44444e-05*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (-0.0045534 + 0.00140517*(vdd - 3.3) + -3.72222e-05*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xcmp.steer)={0.182716 + 0.05163*(vdd - 3.3) + 0.0164556*(vdd - 3.3)^2 + (0.001134 + -0.000376667*(vdd - 3.3) + -1.11111e-05*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.00226 + -0.000746667*(vdd - 3.3) + -1.11111e-05*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.004605 + -0.00157167*(vdd - 3.3) + -1.66667e-05*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xcmp.tail)={2.16163 + -0.71585*(vdd - 3.3) + -0.0738333*(vdd - 3.3)^2 + (0.00764 + -0.0019*(vdd - 3.3) + 0.000222222*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.01528 + -0.00381667*(vdd - 3.3) + 0.000388889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.03055 + -0.0076*(vdd - 3.3) + 0.000888889*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.0612 + -0.01525*(vdd - 3.3) + 0.00161111*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xcmp.xcfirst.1)={0.123212 + 0.0369183*(vdd - 3.3) + 0.0323833*(vdd - 3.3)^2 + (-0.003652 + -0.000451667*(vdd - 3.3) + -0.000683333*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (-0.007 + -0.00085*(vdd - 3.3) + -0.00128889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (-0.012976 + -0.00153333*(vdd - 3.3) + -0.00233333*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (-0.081655 + -0.0120017*(vdd - 3.3) + -0.0197278*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xcmp.xcgain.1)={3.29998 + 0.999983*(vdd - 3.3) + -5.55556e-05*(vdd - 3.3)^2}
.nodeset v(xdut.xcmp.xrth.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.a)={0.952759 + -0.215755*(vdd - 3.3) + -0.0402833*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.divider1)={1.44294 + -0.407767*(vdd - 3.3) + 0.044*(vdd - 3.3)^2 + (0.00725 + -0.0018*(vdd - 3.3) + 0.000222222*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.0145 + -0.00361667*(vdd - 3.3) + 0.000388889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.029 + -0.00721667*(vdd - 3.3) + 0.000833333*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.05802 + -0.0145167*(vdd - 3.3) + 0.00161111*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xdda.xcore.divider2)={1.44295 + -0.407767*(vdd - 3.3) + 0.044*(vdd - 3.3)^2 + (0.00726 + -0.00181667*(vdd - 3.3) + 5.55556e-05*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.01451 + -0.00363333*(vdd - 3.3) + 0.000333333*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.02901 + -0.00725*(vdd - 3.3) + 0.000722222*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.05802 + -0.0145*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xdda.xcore.mna1)={0.24135 + 0.0350783*(vdd - 3.3) + 0.0418833*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mna10)={0.0532381 + 0.0080925*(vdd - 3.3) + 0.00957722*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mna11)={0.0414654 + 0.0063435*(vdd - 3.3) + 0.00748722*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mna12)={0.0303327 + 0.004669*(vdd - 3.3) + 0.00549667*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mna13)={0.0197545 + 0.003059*(vdd - 3.3) + 0.00359111*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mna14)={0.00966216 + 0.0015048*(vdd - 3.3) + 0.00176222*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mna2)={0.19985 + 0.0288633*(vdd - 3.3) + 0.0347*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mna3)={0.170599 + 0.02472*(vdd - 3.3) + 0.0297444*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mna4)={0.147119 + 0.0214467*(vdd - 3.3) + 0.0257778*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mna5)={0.127129 + 0.0186633*(vdd - 3.3) + 0.0223889*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mna6)={0.109524 + 0.016195*(vdd - 3.3) + 0.0193722*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mna7)={0.0936714 + 0.01395*(vdd - 3.3) + 0.0166467*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mna8)={0.0791734 + 0.011874*(vdd - 3.3) + 0.0141311*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mna9)={0.0657598 + 0.00993017*(vdd - 3.3) + 0.011785*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mnx1)={0.24133 + 0.0350833*(vdd - 3.3) + 0.0418889*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mnx10)={0.0532365 + 0.008093*(vdd - 3.3) + 0.00957778*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mnx11)={0.0414642 + 0.00634383*(vdd - 3.3) + 0.00748722*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mnx12)={0.0303319 + 0.00466933*(vdd - 3.3) + 0.00549556*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mnx13)={0.0197539 + 0.00305917*(vdd - 3.3) + 0.00359167*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mnx14)={0.0096619 + 0.00150475*(vdd - 3.3) + 0.00176194*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mnx2)={0.199838 + 0.0288667*(vdd - 3.3) + 0.0347111*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mnx3)={0.170591 + 0.0247233*(vdd - 3.3) + 0.0297444*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mnx4)={0.147113 + 0.02145*(vdd - 3.3) + 0.0257778*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mnx5)={0.127124 + 0.0186633*(vdd - 3.3) + 0.0223889*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mnx6)={0.10952 + 0.016195*(vdd - 3.3) + 0.0193722*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mnx7)={0.0936682 + 0.0139508*(vdd - 3.3) + 0.0166472*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mnx8)={0.0791708 + 0.0118748*(vdd - 3.3) + 0.0141317*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mnx9)={0.0657578 + 0.0099305*(vdd - 3.3) + 0.011785*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.moa1)={0.145204 + 0.0241667*(vdd - 3.3) + 0.0285667*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.moa2)={0.0820777 + 0.013982*(vdd - 3.3) + 0.0164467*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.moa3)={0.0367433 + 0.00639483*(vdd - 3.3) + 0.00747167*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mob1)={0.145204 + 0.0241667*(vdd - 3.3) + 0.0285667*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mob2)={0.0820777 + 0.013982*(vdd - 3.3) + 0.0164467*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.mob3)={0.0367433 + 0.00639483*(vdd - 3.3) + 0.00747167*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.tail1)={2.00347 + -0.804017*(vdd - 3.3) + -0.202278*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.tail2)={1.97895 + -0.772867*(vdd - 3.3) + -0.126778*(vdd - 3.3)^2 + (0.00725 + -0.00181667*(vdd - 3.3) + 0.000166667*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.0145 + -0.00361667*(vdd - 3.3) + 0.000388889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.029 + -0.00723333*(vdd - 3.3) + 0.000777778*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.05801 + -0.0145*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xdda.xcore.tap)={1.44297 + -0.4078*(vdd - 3.3) + 0.0438889*(vdd - 3.3)^2 + (0.00725 + -0.0018*(vdd - 3.3) + 0.000222222*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.0145 + -0.00361667*(vdd - 3.3) + 0.000388889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.02901 + -0.00723333*(vdd - 3.3) + 0.000777778*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.05802 + -0.0145*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdut.xdda.xcore.x)={0.931674 + -0.208053*(vdd - 3.3) + -0.0335333*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.xcc.1)={0.931674 + -0.208053*(vdd - 3.3) + -0.0335333*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.xr1.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.xr2a.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.xr2b.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.xr2c.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.xrz.dt)={0 + 0*(vdd - 3.3) + 0*(vdd - 3.3)^2}
.nodeset v(xdut.xdda.xcore.zero)={0.931674 + -0.208053*(vdd - 3.3) + -0.0335333*(vdd - 3.3)^2}
.nodeset v(xdut.xfast.xcore.mirror)={0.540594 + -0.279512*(vdd - 3.3) + -0.119339*(vdd - 3.3)^2 + (0.002903 + 0.000765*(vdd - 3.3) + 0.000783333*(vdd - 3.3)^2)*(bit(ccode, 1) - 0) + (0.005674 + 0.00148667*(vdd - 3.3) + 0.00152222*(vdd - 3.3)^2)*(bit(ccode, 2) - 0) + (0.010872 + 0.00281333*(vdd - 3.3) + 0.00288889*(vdd - 3.3)^2)*(bit(ccode, 4) - 0) + (0.030989 + 0.00888*(vdd - 3.3) + 0.00874444*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(xdut.xfast.xcore.tail)={2.02503 + -0.793117*(vdd - 3.3) + -0.191611*(vdd - 3.3)^2 + (0.00249 + 0.00095*(vdd - 3.3) + 0.000833333*(vdd - 3.3)^2)*(bit(ccode, 1) - 0) + (0.00485 + 0.00183333*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(ccode, 2) - 0) + (0.00921 + 0.00348333*(vdd - 3.3) + 0.00305556*(vdd - 3.3)^2)*(bit(ccode, 4) - 0) + (0.02814 + 0.0109333*(vdd - 3.3) + 0.00944444*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(xdut.xfast.xcore.xcfilter1.1)={1.46749 + -0.43895*(vdd - 3.3) + -0.0315*(vdd - 3.3)^2}
.nodeset v(xdut.xfast.xcore.xcfilter2.1)={1.46749 + -0.43895*(vdd - 3.3) + -0.0315*(vdd - 3.3)^2}
.nodeset v(xdut.xpre.vn)={1.46756 + -0.439083*(vdd - 3.3) + -0.0318333*(vdd - 3.3)^2}
.nodeset v(xdut.xpre.xcore.fold_out)=0.751963
.nodeset v(xdut.xpre.xcore_fold_out)={0.751963 + -0.233213*(vdd - 3.3) + -0.0680778*(vdd - 3.3)^2}
.nodeset v(xdut.xpre.xcore.fold_ref)=0.754612
.nodeset v(xdut.xpre.xcore_fold_ref)={0.754612 + -0.227707*(vdd - 3.3) + -0.0700444*(vdd - 3.3)^2}
.nodeset v(xdut.xpre.xcore.load_out)=2.49067
.nodeset v(xdut.xpre.xcore_load_out)={2.49067 + 1.2385*(vdd - 3.3) + 0.0518889*(vdd - 3.3)^2}
.nodeset v(xdut.xpre.xcore.load_ref)=2.49121
.nodeset v(xdut.xpre.xcore_load_ref)={2.49121 + 1.23952*(vdd - 3.3) + 0.0516111*(vdd - 3.3)^2}
.nodeset v(xdut.xpre.xcore.mirror)=2.17647
.nodeset v(xdut.xpre.xcore_mirror)={2.17647 + 1.33155*(vdd - 3.3) + 0.138056*(vdd - 3.3)^2}
.nodeset v(xdut.xpre.xcore.nbias)=0.987425
.nodeset v(xdut.xpre.xcore_nbias)={0.987425 + -0.22114*(vdd - 3.3) + -0.0436333*(vdd - 3.3)^2}
.nodeset v(xdut.xpre.xcore.ncasc)=1.6012
.nodeset v(xdut.xpre.xcore_ncasc)={1.6012 + -0.568733*(vdd - 3.3) + -0.193778*(vdd - 3.3)^2}
.nodeset v(xdut.xpre.xcore.nstack)=0.731562
.nodeset v(xdut.xpre.xcore_nstack)={0.731562 + -0.249273*(vdd - 3.3) + -0.0892111*(vdd - 3.3)^2}
.nodeset v(xdut.xpre.xcore.ovl)=0.119764
.nodeset v(xdut.xpre.xcore_ovl)={0.119764 + -0.000515*(vdd - 3.3) + -0.0372944*(vdd - 3.3)^2}
.nodeset v(xdut.xpre.xcore.pcasc)=1.35873
.nodeset v(xdut.xpre.xcore_pcasc)={1.35873 + 1.67303*(vdd - 3.3) + 0.18725*(vdd - 3.3)^2}
.nodeset v(xdut.xpre.xcore.prgate)=2.15809
.nodeset v(xdut.xpre.xcore_prgate)={2.15809 + -0.874*(vdd - 3.3) + -0.124889*(vdd - 3.3)^2}
.nodeset v(xdut.xpre.xcore.prs1)=3.24957
.nodeset v(xdut.xpre.xcore_prs1)={3.24957 + 0.991183*(vdd - 3.3) + -0.00794444*(vdd - 3.3)^2}
.nodeset v(xdut.xpre.xcore.prs2)=3.18875
.nodeset v(xdut.xpre.xcore_prs2)={3.18875 + 0.9804*(vdd - 3.3) + -0.0176667*(vdd - 3.3)^2}
.nodeset v(xdut.xpre.xcore.prs3)=3.10702
.nodeset v(xdut.xpre.xcore_prs3)={3.10702 + 0.96545*(vdd - 3.3) + -0.0309444*(vdd - 3.3)^2}
.nodeset v(xdut.xpre.xcore.pstack)=2.42033
.nodeset v(xdut.xpre.xcore_pstack)={2.42033 + 1.25843*(vdd - 3.3) + 0.0706667*(vdd - 3.3)^2}
.nodeset v(xdut.xpre.xcore.tail)=2.06858
.nodeset v(xdut.xpre.xcore_tail)={2.06858 + -0.772467*(vdd - 3.3) + -0.171667*(vdd - 3.3)^2}
.nodeset v(xdut.xpre.xcore.vp)=1.46756
.nodeset v(xdut.xpre.xcore_vp)={1.46756 + -0.439083*(vdd - 3.3) + -0.0318333*(vdd - 3.3)^2}
.nodeset v(xdut.xpre.xcore.wa)=2.3902
.nodeset v(xdut.xpre.xcore_wa)={2.3902 + 1.27207*(vdd - 3.3) + 0.118889*(vdd - 3.3)^2}
.nodeset v(xdut.xpre.xcore.wb)=2.38965
.nodeset v(xdut.xpre.xcore_wb)={2.38965 + 1.23957*(vdd - 3.3) + 0.0151111*(vdd - 3.3)^2}
.nodeset v(xdut.xpre.xcore.wtail)=0.599081
.nodeset v(xdut.xpre.xcore_wtail)={0.599081 + -0.144442*(vdd - 3.3) + 0.0588167*(vdd - 3.3)^2}
.nodeset v(xdut.xpre.xcore.xcfn.1)=1.4676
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
.nodeset v(xdut.xslow.xcore.mirror)={0.48902 + -0.293728*(vdd - 3.3) + -0.132606*(vdd - 3.3)^2 + (0.002416 + 0.000816667*(vdd - 3.3) + 0.000755556*(vdd - 3.3)^2)*(bit(ccode, 1) - 0) + (0.004708 + 0.001585*(vdd - 3.3) + 0.00147222*(vdd - 3.3)^2)*(bit(ccode, 2) - 0) + (0.008972 + 0.002995*(vdd - 3.3) + 0.00278333*(vdd - 3.3)^2)*(bit(ccode, 4) - 0) + (0.026719 + 0.00949333*(vdd - 3.3) + 0.00861111*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(xdut.xslow.xcore.tail)={1.97674 + -0.81075*(vdd - 3.3) + -0.206278*(vdd - 3.3)^2 + (0.00242 + 0.00095*(vdd - 3.3) + 0.000833333*(vdd - 3.3)^2)*(bit(ccode, 1) - 0) + (0.00471 + 0.00186667*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(ccode, 2) - 0) + (0.00892 + 0.00355*(vdd - 3.3) + 0.00305556*(vdd - 3.3)^2)*(bit(ccode, 4) - 0) + (0.0276 + 0.0112333*(vdd - 3.3) + 0.00977778*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(xdut.xslow.xcore.xcfilter1.1)={1.4675 + -0.438983*(vdd - 3.3) + -0.0316111*(vdd - 3.3)^2}
.nodeset v(xdut.xslow.xcore.xcfilter2.1)={1.4675 + -0.438983*(vdd - 3.3) + -0.0316111*(vdd - 3.3)^2}
