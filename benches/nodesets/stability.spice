* Channel nodesets, written by tools/make_nodesets.py; do not edit
* Each node is a parabola in the supply plus a term in the process and one in the passives, fitted
* by weighted least squares to its levels at the locked corners and at tt 0.1 V either side of 3.3 V,
* which it holds within 2 mV, and at the crossings, whose temperatures it leaves out. For each bit of
* the code pins it adds a step that is a parabola in the supply through the steps at ss_cold, tt and
* ff_hot. The drawn preamplifier's nets follow it under their extracted
* names, and stand as plain numbers under their schematic names, because ngspice ignores a plain
* nodeset on a missing node. Nodes inside its devices have no extracted name.
* The process and the passives as numbers that the kit's corner sections set:
* nodeset_process is -1 at ss, 0 at tt, sf and fs, and +1 at ff; nodeset_passives is +1 at wcs,
* 0 at typ and -1 at bcs. Both need the kit's corner or mismatch sections, which set these parameters.
.param nodeset_process = {(2 - sg13g2_hv_nmos_toxo - sg13g2_hv_pmos_toxo)/0.08}
.param nodeset_passives = {(rsh_rppd - 260)/26}
.nodeset v(dda_div)={1.44262 + 0.0207017*(vdd - 3.3) + 0.0471999*(vdd - 3.3)^2 + 0.015265*nodeset_process + 0.1438*nodeset_passives + (0.00725 + -0.00181667*(vdd - 3.3) + 0.000166667*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.01451 + -0.00361667*(vdd - 3.3) + 0.000277778*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.02901 + -0.00725*(vdd - 3.3) + 0.000722222*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.05802 + -0.0145*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(dda_out)={1.44262 + 0.0207017*(vdd - 3.3) + 0.0471999*(vdd - 3.3)^2 + 0.015265*nodeset_process + 0.1438*nodeset_passives + (0.00725 + -0.00181667*(vdd - 3.3) + 0.000166667*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.01451 + -0.00361667*(vdd - 3.3) + 0.000277778*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.02901 + -0.00725*(vdd - 3.3) + 0.000722222*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.05802 + -0.0145*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(fast)={1.4677 + 0.0203014*(vdd - 3.3) + -0.0376039*(vdd - 3.3)^2 + 0.00809579*nodeset_process + 0.146219*nodeset_passives}
.nodeset v(fast_fb)={1.4677 + 0.0203014*(vdd - 3.3) + -0.0376039*(vdd - 3.3)^2 + 0.00809579*nodeset_process + 0.146219*nodeset_passives}
.nodeset v(icmp)={2.34564 + 0.9984*(vdd - 3.3) + 0.0682745*(vdd - 3.3)^2 + 0.077163*nodeset_process + 2.11309e-06*nodeset_passives}
.nodeset v(idda)={2.44806 + 0.9988*(vdd - 3.3) + 0.0862511*(vdd - 3.3)^2 + 0.0816623*nodeset_process + 2.78395e-06*nodeset_passives}
.nodeset v(ilpff)={2.54491 + 0.996649*(vdd - 3.3) + 0.11005*(vdd - 3.3)^2 + 0.0888566*nodeset_process + 3.70904e-06*nodeset_passives + (-0.00492 + -0.00121667*(vdd - 3.3) + -0.00127778*(vdd - 3.3)^2)*(bit(ccode, 1) - 0) + (-0.00965 + -0.00238333*(vdd - 3.3) + -0.0025*(vdd - 3.3)^2)*(bit(ccode, 2) - 0) + (-0.01864 + -0.00455*(vdd - 3.3) + -0.00461111*(vdd - 3.3)^2)*(bit(ccode, 4) - 0) + (-0.04986 + -0.0129167*(vdd - 3.3) + -0.0127222*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(ilpfs)={2.62502 + 0.997399*(vdd - 3.3) + 0.129907*(vdd - 3.3)^2 + 0.0945259*nodeset_process + 4.41115e-06*nodeset_passives + (-0.00346 + -0.00103333*(vdd - 3.3) + -0.000888889*(vdd - 3.3)^2)*(bit(ccode, 1) - 0) + (-0.00676 + -0.00201667*(vdd - 3.3) + -0.00194444*(vdd - 3.3)^2)*(bit(ccode, 2) - 0) + (-0.01298 + -0.00385*(vdd - 3.3) + -0.00361111*(vdd - 3.3)^2)*(bit(ccode, 4) - 0) + (-0.03641 + -0.0114333*(vdd - 3.3) + -0.0106667*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(inn)={0}
.nodeset v(inp)={-0.0500002}
.nodeset v(ipre)={2.09409 + 0.99405*(vdd - 3.3) + 0.0164045*(vdd - 3.3)^2 + 0.0640399*nodeset_process + 2.79208e-07*nodeset_passives}
.nodeset v(iref)={1.43439 + 0.0014002*(vdd - 3.3) + -0.231013*(vdd - 3.3)^2 + -0.175109*nodeset_process + -6.51845e-06*nodeset_passives}
.nodeset v(ith)={1.45003 + 0.0209018*(vdd - 3.3) + 0.0471405*(vdd - 3.3)^2 + 0.0153574*nodeset_process + 0.144537*nodeset_passives + (0.00807 + -0.00201667*(vdd - 3.3) + 0.000166667*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.01613 + -0.00403333*(vdd - 3.3) + 0.000444444*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.03227 + -0.00808333*(vdd - 3.3) + 0.000833333*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.06455 + -0.01615*(vdd - 3.3) + 0.00172222*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(por)={-1.64614e-06 + 3.29531e-06*(vdd - 3.3) + 0.000493139*(vdd - 3.3)^2 + 4.19345e-05*nodeset_process + 2.58509e-09*nodeset_passives}
.nodeset v(por_bias)={-1.64614e-06 + 3.29531e-06*(vdd - 3.3) + 0.000493139*(vdd - 3.3)^2 + 4.19345e-05*nodeset_process + 2.58509e-09*nodeset_passives}
.nodeset v(pre_out)={1.46781 + 0.0203015*(vdd - 3.3) + -0.0374849*(vdd - 3.3)^2 + 0.00812577*nodeset_process + 0.146229*nodeset_passives}
.nodeset v(pre_vg)={1.46776 + 0.0203015*(vdd - 3.3) + -0.0377826*(vdd - 3.3)^2 + 0.00806328*nodeset_process + 0.146221*nodeset_passives}
.nodeset v(pre_vn)={1.46776 + 0.0203015*(vdd - 3.3) + -0.0377826*(vdd - 3.3)^2 + 0.00806328*nodeset_process + 0.146221*nodeset_passives}
.nodeset v(slow)={1.46771 + 0.0203015*(vdd - 3.3) + -0.0376634*(vdd - 3.3)^2 + 0.00809079*nodeset_process + 0.146219*nodeset_passives}
.nodeset v(slow_fb)={1.46771 + 0.0203015*(vdd - 3.3) + -0.0376634*(vdd - 3.3)^2 + 0.00809079*nodeset_process + 0.146219*nodeset_passives}
.nodeset v(spike)={-8.35966e-10 + 1.51505e-09*(vdd - 3.3) + 2.50152e-07*(vdd - 3.3)^2 + 2.13152e-08*nodeset_process}
.nodeset v(vcm_out)={1.44269 + 0.0206519*(vdd - 3.3) + 0.046938*(vdd - 3.3)^2 + 0.0152549*nodeset_process + 0.1438*nodeset_passives + (0.00725 + -0.00181667*(vdd - 3.3) + 0.000166667*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.0145 + -0.00361667*(vdd - 3.3) + 0.000388889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.029 + -0.00723333*(vdd - 3.3) + 0.000777778*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.05802 + -0.0145*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(vcm_pre)={1.46772 + 0.0203017*(vdd - 3.3) + 0.0338185*(vdd - 3.3)^2 + 0.0142729*nodeset_process + 0.146117*nodeset_passives}
.nodeset v(xbias.cfb0)={3.29998 + 1*(vdd - 3.3) + (-3.29998 + -1*(vdd - 3.3) + 2.28151e-07*(vdd - 3.3)^2)*(bit(ccode, 1) - 0)}
.nodeset v(xbias.cfb1)={3.29998 + 1*(vdd - 3.3) + (-3.29998 + -1*(vdd - 3.3) + 2.28151e-07*(vdd - 3.3)^2)*(bit(ccode, 2) - 0)}
.nodeset v(xbias.cfb2)={3.29998 + 1*(vdd - 3.3) + (-3.29998 + -1*(vdd - 3.3) + 2.28151e-07*(vdd - 3.3)^2)*(bit(ccode, 4) - 0)}
.nodeset v(xbias.cfb3)={-8.35781e-10 + 1.51461e-09*(vdd - 3.3) + 2.50113e-07*(vdd - 3.3)^2 + 2.1312e-08*nodeset_process + (-3.29998 + -1*(vdd - 3.3) + 2.33567e-07*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(xbias.cmpcas)={0.603853 + 0.00364508*(vdd - 3.3) + -0.117667*(vdd - 3.3)^2 + -0.0798547*nodeset_process + -3.34921e-06*nodeset_passives}
.nodeset v(xbias.csb0)={3.29998 + 1*(vdd - 3.3) + (-3.29998 + -1*(vdd - 3.3) + 2.28151e-07*(vdd - 3.3)^2)*(bit(ccode, 1) - 0)}
.nodeset v(xbias.csb1)={3.29998 + 1*(vdd - 3.3) + (-3.29998 + -1*(vdd - 3.3) + 2.28151e-07*(vdd - 3.3)^2)*(bit(ccode, 2) - 0)}
.nodeset v(xbias.csb2)={3.29998 + 1*(vdd - 3.3) + (-3.29998 + -1*(vdd - 3.3) + 2.28151e-07*(vdd - 3.3)^2)*(bit(ccode, 4) - 0)}
.nodeset v(xbias.csb3)={-8.35781e-10 + 1.51461e-09*(vdd - 3.3) + 2.50113e-07*(vdd - 3.3)^2 + 2.1312e-08*nodeset_process + (-3.29998 + -1*(vdd - 3.3) + 2.33567e-07*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(xbias.ddacas)={0.604164 + 0.00359006*(vdd - 3.3) + -0.117563*(vdd - 3.3)^2 + -0.0798647*nodeset_process + -3.34861e-06*nodeset_passives}
.nodeset v(xbias.det1)={2.57588 + 0.9983*(vdd - 3.3) + 0.121251*(vdd - 3.3)^2 + 0.0907911*nodeset_process + 3.95046e-06*nodeset_passives}
.nodeset v(xbias.det2)={1.54143 + 0.996*(vdd - 3.3) + 0.26517*(vdd - 3.3)^2 + 0.219161*nodeset_process + 8.74976e-06*nodeset_passives}
.nodeset v(xbias.fast0)={-1.38387e-06 + 4.08466e-06*(vdd - 3.3) + 0.000457091*(vdd - 3.3)^2 + 3.86941e-05*nodeset_process + 2.52234e-09*nodeset_passives + (2.54065 + 1.29158*(vdd - 3.3) + 0.100962*(vdd - 3.3)^2)*(bit(ccode, 1) - 0)}
.nodeset v(xbias.fast1)={-6.91129e-07 + 2.04224e-06*(vdd - 3.3) + 0.000228419*(vdd - 3.3)^2 + 1.93364e-05*nodeset_process + 1.26024e-09*nodeset_passives + (2.53585 + 1.29052*(vdd - 3.3) + 0.100064*(vdd - 3.3)^2)*(bit(ccode, 2) - 0)}
.nodeset v(xbias.fast2)={-3.45365e-07 + 1.02109e-06*(vdd - 3.3) + 0.000114178*(vdd - 3.3)^2 + 9.66556e-06*nodeset_process + (2.52676 + 1.28847*(vdd - 3.3) + 0.0977822*(vdd - 3.3)^2)*(bit(ccode, 4) - 0)}
.nodeset v(xbias.fast3)={2.54446 + 0.996899*(vdd - 3.3) + 0.109609*(vdd - 3.3)^2 + 0.0888816*nodeset_process + 3.70454e-06*nodeset_passives + (-0.00492 + -0.00121667*(vdd - 3.3) + -0.00127778*(vdd - 3.3)^2)*(bit(ccode, 1) - 0) + (-0.00966 + -0.00238333*(vdd - 3.3) + -0.00238889*(vdd - 3.3)^2)*(bit(ccode, 2) - 0) + (-0.01864 + -0.00453333*(vdd - 3.3) + -0.00466667*(vdd - 3.3)^2)*(bit(ccode, 4) - 0) + (2.54517 + 1.29317*(vdd - 3.3) + 0.102113*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(xbias.nfast)={0.473721 + 0.00113539*(vdd - 3.3) + -0.152539*(vdd - 3.3)^2 + -0.0910926*nodeset_process + -4.56057e-06*nodeset_passives}
.nodeset v(xbias.nfilt1)={0.600639 + 0.000580094*(vdd - 3.3) + -0.117055*(vdd - 3.3)^2 + -0.0806112*nodeset_process + -3.36973e-06*nodeset_passives}
.nodeset v(xbias.nfilt2)={0.600639 + 0.000580094*(vdd - 3.3) + -0.117055*(vdd - 3.3)^2 + -0.0806112*nodeset_process + -3.36973e-06*nodeset_passives}
.nodeset v(xbias.nfilt3)={0.600639 + 0.000580094*(vdd - 3.3) + -0.117055*(vdd - 3.3)^2 + -0.0806112*nodeset_process + -3.36973e-06*nodeset_passives}
.nodeset v(xbias.nfilt4)={0.600639 + 0.000580094*(vdd - 3.3) + -0.117055*(vdd - 3.3)^2 + -0.0806112*nodeset_process + -3.36973e-06*nodeset_passives}
.nodeset v(xbias.nfilt5)={0.600639 + 0.000580094*(vdd - 3.3) + -0.117055*(vdd - 3.3)^2 + -0.0806112*nodeset_process + -3.36973e-06*nodeset_passives}
.nodeset v(xbias.nfilt6)={0.600639 + 0.000580094*(vdd - 3.3) + -0.117055*(vdd - 3.3)^2 + -0.0806112*nodeset_process + -3.36973e-06*nodeset_passives}
.nodeset v(xbias.nfilt7)={0.600639 + 0.000580094*(vdd - 3.3) + -0.117055*(vdd - 3.3)^2 + -0.0806112*nodeset_process + -3.36973e-06*nodeset_passives}
.nodeset v(xbias.nfilt8)={0.600639 + 0.000580094*(vdd - 3.3) + -0.117055*(vdd - 3.3)^2 + -0.0806112*nodeset_process + -3.36973e-06*nodeset_passives}
.nodeset v(xbias.nfilt9)={0.600639 + 0.000580094*(vdd - 3.3) + -0.117055*(vdd - 3.3)^2 + -0.0806112*nodeset_process + -3.36973e-06*nodeset_passives}
.nodeset v(xbias.nref)={0.600639 + 0.000580094*(vdd - 3.3) + -0.117055*(vdd - 3.3)^2 + -0.0806112*nodeset_process + -3.36973e-06*nodeset_passives}
.nodeset v(xbias.nrefm)={0.600639 + 0.000580094*(vdd - 3.3) + -0.117055*(vdd - 3.3)^2 + -0.0806112*nodeset_process + -3.36973e-06*nodeset_passives}
.nodeset v(xbias.nslow)={0.429862 + 0.00119054*(vdd - 3.3) + -0.166871*(vdd - 3.3)^2 + -0.0958201*nodeset_process + -5.05888e-06*nodeset_passives}
.nodeset v(xbias.pfast)={2.58177 + 0.998049*(vdd - 3.3) + 0.121049*(vdd - 3.3)^2 + 0.0913761*nodeset_process + 4.02096e-06*nodeset_passives}
.nodeset v(xbias.porramp)={3.29997 + 1*(vdd - 3.3) + -4.76117e-05*(vdd - 3.3)^2 + -9.99925e-06*nodeset_process}
.nodeset v(xbias.porslow)={-1.64537e-06 + 3.29386e-06*(vdd - 3.3) + 0.000492906*(vdd - 3.3)^2 + 4.19147e-05*nodeset_process + 2.58388e-09*nodeset_passives}
.nodeset v(xbias.porstack)={3.29997 + 1*(vdd - 3.3) + 1.19062e-05*(vdd - 3.3)^2 + -4.9995e-06*nodeset_process}
.nodeset v(xbias.porx)={-7.84231e-09 + 2.50723e-08*(vdd - 3.3) + 2.786e-06*(vdd - 3.3)^2 + 2.36401e-07*nodeset_process}
.nodeset v(xbias.pory)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xbias.pslow)={2.65163 + 0.9984*(vdd - 3.3) + 0.139597*(vdd - 3.3)^2 + 0.0968355*nodeset_process + 4.67633e-06*nodeset_passives}
.nodeset v(xbias.pth)={2.59793 + 0.998199*(vdd - 3.3) + 0.126561*(vdd - 3.3)^2 + 0.0929009*nodeset_process + 4.21417e-06*nodeset_passives}
.nodeset v(xbias.pvcm)={2.48141 + 0.9989*(vdd - 3.3) + 0.0947631*(vdd - 3.3)^2 + 0.084887*nodeset_process + 3.04914e-06*nodeset_passives}
.nodeset v(xbias.rout1)={1.2366 + 0.0177514*(vdd - 3.3) + 0.040151*(vdd - 3.3)^2 + 0.0130628*nodeset_process + 0.123257*nodeset_passives + (0.00621 + -0.00156667*(vdd - 3.3) + 0.000222222*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.01243 + -0.00311667*(vdd - 3.3) + 0.000388889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.02486 + -0.00621667*(vdd - 3.3) + 0.000722222*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.04973 + -0.0124333*(vdd - 3.3) + 0.00133333*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xbias.rout2)={1.03049 + 0.0148012*(vdd - 3.3) + 0.0335246*(vdd - 3.3)^2 + 0.0108822*nodeset_process + 0.102714*nodeset_passives + (0.00518 + -0.00129333*(vdd - 3.3) + 0.000133333*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.01036 + -0.00258667*(vdd - 3.3) + 0.000266667*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.02072 + -0.00517167*(vdd - 3.3) + 0.000538889*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.041438 + -0.0103567*(vdd - 3.3) + 0.00116667*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xbias.rout3)={0.824395 + 0.011811*(vdd - 3.3) + 0.0267959*(vdd - 3.3)^2 + 0.00871477*nodeset_process + 0.0821714*nodeset_passives + (0.004144 + -0.001035*(vdd - 3.3) + 0.000105556*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.008288 + -0.00206833*(vdd - 3.3) + 0.000216667*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.016575 + -0.00413667*(vdd - 3.3) + 0.000444444*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.033154 + -0.00828167*(vdd - 3.3) + 0.000883333*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xbias.rout4)={0.618296 + 0.00886077*(vdd - 3.3) + 0.0201005*(vdd - 3.3)^2 + 0.0065354*nodeset_process + 0.0616289*nodeset_passives + (0.003108 + -0.000775*(vdd - 3.3) + 8.33333e-05*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.006216 + -0.00155167*(vdd - 3.3) + 0.000161111*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.012431 + -0.00310167*(vdd - 3.3) + 0.000338889*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.024865 + -0.00621167*(vdd - 3.3) + 0.000672222*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xbias.rout5)={0.412197 + 0.0059105*(vdd - 3.3) + 0.0134039*(vdd - 3.3)^2 + 0.00435577*nodeset_process + 0.0410856*nodeset_passives + (0.002072 + -0.000518333*(vdd - 3.3) + 5e-05*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.004144 + -0.001035*(vdd - 3.3) + 0.000105556*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.008288 + -0.00206833*(vdd - 3.3) + 0.000216667*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.016577 + -0.00414333*(vdd - 3.3) + 0.000444444*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xbias.rout6)={0.206099 + 0.00295027*(vdd - 3.3) + 0.00669659*(vdd - 3.3)^2 + 0.00217938*nodeset_process + 0.020543*nodeset_passives + (0.001036 + -0.000258333*(vdd - 3.3) + 2.77778e-05*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.002072 + -0.000516667*(vdd - 3.3) + 5.55556e-05*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.004143 + -0.00103333*(vdd - 3.3) + 0.000122222*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.008289 + -0.00207167*(vdd - 3.3) + 0.000216667*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xbias.rpre1)={1.4153 + 0.0195517*(vdd - 3.3) + 0.032592*(vdd - 3.3)^2 + 0.0137679*nodeset_process + 0.140897*nodeset_passives}
.nodeset v(xbias.rpre10)={0.943536 + 0.0130511*(vdd - 3.3) + 0.0217415*(vdd - 3.3)^2 + 0.00917412*nodeset_process + 0.0939306*nodeset_passives}
.nodeset v(xbias.rpre11)={0.891118 + 0.012326*(vdd - 3.3) + 0.0205305*(vdd - 3.3)^2 + 0.0086652*nodeset_process + 0.088713*nodeset_passives}
.nodeset v(xbias.rpre12)={0.838699 + 0.0116009*(vdd - 3.3) + 0.0193194*(vdd - 3.3)^2 + 0.00815553*nodeset_process + 0.0834947*nodeset_passives}
.nodeset v(xbias.rpre13)={0.78628 + 0.0108759*(vdd - 3.3) + 0.0181132*(vdd - 3.3)^2 + 0.0076456*nodeset_process + 0.0782761*nodeset_passives}
.nodeset v(xbias.rpre14)={0.733861 + 0.0101508*(vdd - 3.3) + 0.0169021*(vdd - 3.3)^2 + 0.00713593*nodeset_process + 0.0730578*nodeset_passives}
.nodeset v(xbias.rpre15)={0.681442 + 0.00942576*(vdd - 3.3) + 0.0157078*(vdd - 3.3)^2 + 0.00662601*nodeset_process + 0.0678393*nodeset_passives}
.nodeset v(xbias.rpre16)={0.629024 + 0.0087007*(vdd - 3.3) + 0.0144967*(vdd - 3.3)^2 + 0.00611633*nodeset_process + 0.062621*nodeset_passives}
.nodeset v(xbias.rpre17)={0.576605 + 0.00797564*(vdd - 3.3) + 0.0132857*(vdd - 3.3)^2 + 0.00560666*nodeset_process + 0.0574026*nodeset_passives}
.nodeset v(xbias.rpre18)={0.524186 + 0.00725058*(vdd - 3.3) + 0.0120794*(vdd - 3.3)^2 + 0.00509674*nodeset_process + 0.0521841*nodeset_passives}
.nodeset v(xbias.rpre19)={0.471768 + 0.00652553*(vdd - 3.3) + 0.0108743*(vdd - 3.3)^2 + 0.00458731*nodeset_process + 0.0469655*nodeset_passives}
.nodeset v(xbias.rpre2)={1.36289 + 0.0188515*(vdd - 3.3) + 0.0314131*(vdd - 3.3)^2 + 0.0132555*nodeset_process + 0.135679*nodeset_passives}
.nodeset v(xbias.rpre20)={0.419349 + 0.00580047*(vdd - 3.3) + 0.00966329*(vdd - 3.3)^2 + 0.00407764*nodeset_process + 0.0417472*nodeset_passives}
.nodeset v(xbias.rpre21)={0.36693 + 0.00507541*(vdd - 3.3) + 0.00845702*(vdd - 3.3)^2 + 0.00356796*nodeset_process + 0.0365289*nodeset_passives}
.nodeset v(xbias.rpre22)={0.314512 + 0.00435035*(vdd - 3.3) + 0.00724598*(vdd - 3.3)^2 + 0.00305829*nodeset_process + 0.0313106*nodeset_passives}
.nodeset v(xbias.rpre23)={0.262093 + 0.0036253*(vdd - 3.3) + 0.0060409*(vdd - 3.3)^2 + 0.00254887*nodeset_process + 0.026092*nodeset_passives}
.nodeset v(xbias.rpre24)={0.209674 + 0.00289525*(vdd - 3.3) + 0.00483105*(vdd - 3.3)^2 + 0.00204044*nodeset_process + 0.0208735*nodeset_passives}
.nodeset v(xbias.rpre25)={0.157256 + 0.00217517*(vdd - 3.3) + 0.00362239*(vdd - 3.3)^2 + 0.00152877*nodeset_process + 0.0156552*nodeset_passives}
.nodeset v(xbias.rpre26)={0.104838 + 0.00145012*(vdd - 3.3) + 0.00241374*(vdd - 3.3)^2 + 0.00101927*nodeset_process + 0.0104368*nodeset_passives}
.nodeset v(xbias.rpre27)={0.0524186 + 0.00072456*(vdd - 3.3) + 0.0012077*(vdd - 3.3)^2 + 0.000509873*nodeset_process + 0.00521841*nodeset_passives}
.nodeset v(xbias.rpre3)={1.31047 + 0.0181016*(vdd - 3.3) + 0.0301866*(vdd - 3.3)^2 + 0.0127506*nodeset_process + 0.130459*nodeset_passives}
.nodeset v(xbias.rpre4)={1.25805 + 0.0173516*(vdd - 3.3) + 0.0289601*(vdd - 3.3)^2 + 0.0122506*nodeset_process + 0.125244*nodeset_passives}
.nodeset v(xbias.rpre5)={1.20563 + 0.0167012*(vdd - 3.3) + 0.027805*(vdd - 3.3)^2 + 0.0117158*nodeset_process + 0.120024*nodeset_passives}
.nodeset v(xbias.rpre6)={1.15321 + 0.0159513*(vdd - 3.3) + 0.0265785*(vdd - 3.3)^2 + 0.0112108*nodeset_process + 0.114804*nodeset_passives}
.nodeset v(xbias.rpre7)={1.10079 + 0.0152511*(vdd - 3.3) + 0.0253877*(vdd - 3.3)^2 + 0.0106954*nodeset_process + 0.109588*nodeset_passives}
.nodeset v(xbias.rpre8)={1.04838 + 0.0145012*(vdd - 3.3) + 0.0241433*(vdd - 3.3)^2 + 0.0101927*nodeset_process + 0.104368*nodeset_passives}
.nodeset v(xbias.rpre9)={0.995955 + 0.0137761*(vdd - 3.3) + 0.0229478*(vdd - 3.3)^2 + 0.00968455*nodeset_process + 0.0991506*nodeset_passives}
.nodeset v(xbias.slow0)={-4.32809e-06 + 1.2738e-05*(vdd - 3.3) + 0.00142892*(vdd - 3.3)^2 + 0.000120968*nodeset_process + 7.87299e-09*nodeset_passives + (2.62239 + 1.31108*(vdd - 3.3) + 0.118888*(vdd - 3.3)^2)*(bit(ccode, 1) - 0)}
.nodeset v(xbias.slow1)={-2.15541e-06 + 6.36794e-06*(vdd - 3.3) + 0.000713096*(vdd - 3.3)^2 + 6.03697e-05*nodeset_process + 3.92652e-09*nodeset_passives + (2.61907 + 1.31033*(vdd - 3.3) + 0.118556*(vdd - 3.3)^2)*(bit(ccode, 2) - 0)}
.nodeset v(xbias.slow2)={-1.07556e-06 + 3.18373e-06*(vdd - 3.3) + 0.00035621*(vdd - 3.3)^2 + 3.01565e-05*nodeset_process + 1.96079e-09*nodeset_passives + (2.61282 + 1.30861*(vdd - 3.3) + 0.117167*(vdd - 3.3)^2)*(bit(ccode, 4) - 0)}
.nodeset v(xbias.slow3)={2.62489 + 0.997449*(vdd - 3.3) + 0.129812*(vdd - 3.3)^2 + 0.0945359*nodeset_process + 4.4104e-06*nodeset_passives + (-0.00346 + -0.00103333*(vdd - 3.3) + -0.001*(vdd - 3.3)^2)*(bit(ccode, 1) - 0) + (-0.00676 + -0.00201667*(vdd - 3.3) + -0.00194444*(vdd - 3.3)^2)*(bit(ccode, 2) - 0) + (-0.01298 + -0.00383333*(vdd - 3.3) + -0.00366667*(vdd - 3.3)^2)*(bit(ccode, 4) - 0) + (2.62573 + 1.31253*(vdd - 3.3) + 0.120892*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(xbias.thb0)={3.29998 + 1*(vdd - 3.3) + (-3.29998 + -1*(vdd - 3.3) + 2.33566e-07*(vdd - 3.3)^2)*(bit(tcode, 1) - 0)}
.nodeset v(xbias.thb1)={3.29998 + 1*(vdd - 3.3) + (-3.29998 + -1*(vdd - 3.3) + 2.33567e-07*(vdd - 3.3)^2)*(bit(tcode, 2) - 0)}
.nodeset v(xbias.thb2)={3.29998 + 1*(vdd - 3.3) + (-3.29998 + -1*(vdd - 3.3) + 2.33567e-07*(vdd - 3.3)^2)*(bit(tcode, 4) - 0)}
.nodeset v(xbias.thb3)={-8.35781e-10 + 1.51461e-09*(vdd - 3.3) + 2.50113e-07*(vdd - 3.3)^2 + 2.1312e-08*nodeset_process + (-3.29998 + -1*(vdd - 3.3) + 2.33567e-07*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xbias.thd0)={3.29998 + 1*(vdd - 3.3) + -5.95179e-05*(vdd - 3.3)^2 + -4.99975e-06*nodeset_process + (-1.8396 + -1.40042*(vdd - 3.3) + 0.0690556*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.06254 + -0.0412*(vdd - 3.3) + -0.0634444*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xbias.thd1)={3.29998 + 1*(vdd - 3.3) + -5.95179e-05*(vdd - 3.3)^2 + -4.99975e-06*nodeset_process + (-1.82979 + -1.39533*(vdd - 3.3) + 0.0825556*(vdd - 3.3)^2)*(bit(tcode, 2) - 0)}
.nodeset v(xbias.thd2)={3.29998 + 1*(vdd - 3.3) + -5.95179e-05*(vdd - 3.3)^2 + -4.99975e-06*nodeset_process + (-1.81095 + -1.39063*(vdd - 3.3) + 0.0966667*(vdd - 3.3)^2)*(bit(tcode, 4) - 0)}
.nodeset v(xbias.thd3)={1.46542 + 0.0502244*(vdd - 3.3) + 0.179807*(vdd - 3.3)^2 + -0.0038755*nodeset_process + 0.113518*nodeset_passives + (0.00708 + -0.00798333*(vdd - 3.3) + -0.0115*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.01426 + -0.0154*(vdd - 3.3) + -0.0221111*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.02886 + -0.0287833*(vdd - 3.3) + -0.0405*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (-1.82677 + -1.34907*(vdd - 3.3) + 0.161*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xbias.thdon)={1.45201 + 0.0252597*(vdd - 3.3) + 0.076995*(vdd - 3.3)^2 + 0.00843594*nodeset_process + 0.135111*nodeset_passives + (0.00793 + -0.00365*(vdd - 3.3) + -0.00405556*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.01587 + -0.00701667*(vdd - 3.3) + -0.00727778*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.03178 + -0.0131667*(vdd - 3.3) + -0.012*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.06254 + -0.0414*(vdd - 3.3) + -0.0641111*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xbias.vcmcas)={0.606426 + 0.00374006*(vdd - 3.3) + -0.117985*(vdd - 3.3)^2 + -0.0801122*nodeset_process + -3.36785e-06*nodeset_passives}
.nodeset v(xbias.vddlow)={0.00431253 + -0.00501404*(vdd - 3.3) + 0.0367713*(vdd - 3.3)^2 + -0.00307852*nodeset_process + -1.71473e-07*nodeset_passives}
.nodeset v(xbias.xcfilt.1)={0.600639 + 0.000580094*(vdd - 3.3) + -0.117055*(vdd - 3.3)^2 + -0.0806112*nodeset_process + -3.36973e-06*nodeset_passives}
.nodeset v(xbias.xcpor.1)={3.29997 + 1*(vdd - 3.3) + -4.76117e-05*(vdd - 3.3)^2 + -9.99925e-06*nodeset_process}
.nodeset v(xbias.xcporslow.1)={-1.64614e-06 + 3.29531e-06*(vdd - 3.3) + 0.000493139*(vdd - 3.3)^2 + 4.19345e-05*nodeset_process + 2.58509e-09*nodeset_passives}
.nodeset v(xbias.xcvcmout1.1)={1.44269 + 0.0206519*(vdd - 3.3) + 0.046938*(vdd - 3.3)^2 + 0.0152549*nodeset_process + 0.1438*nodeset_passives + (0.00725 + -0.00181667*(vdd - 3.3) + 0.000166667*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.0145 + -0.00361667*(vdd - 3.3) + 0.000388889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.029 + -0.00723333*(vdd - 3.3) + 0.000777778*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.05802 + -0.0145*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xbias.xcvcmout2.1)={1.44269 + 0.0206519*(vdd - 3.3) + 0.046938*(vdd - 3.3)^2 + 0.0152549*nodeset_process + 0.1438*nodeset_passives + (0.00725 + -0.00181667*(vdd - 3.3) + 0.000166667*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.0145 + -0.00361667*(vdd - 3.3) + 0.000388889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.029 + -0.00723333*(vdd - 3.3) + 0.000777778*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.05802 + -0.0145*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xbias.xcvcmpre.1)={1.46772 + 0.0203017*(vdd - 3.3) + 0.0338185*(vdd - 3.3)^2 + 0.0142729*nodeset_process + 0.146117*nodeset_passives}
.nodeset v(xbias.xrfilt1.dt)={0}
.nodeset v(xbias.xrfilt10.dt)={0}
.nodeset v(xbias.xrfilt2.dt)={0}
.nodeset v(xbias.xrfilt3.dt)={0}
.nodeset v(xbias.xrfilt4.dt)={0}
.nodeset v(xbias.xrfilt5.dt)={0}
.nodeset v(xbias.xrfilt6.dt)={0}
.nodeset v(xbias.xrfilt7.dt)={0}
.nodeset v(xbias.xrfilt8.dt)={0}
.nodeset v(xbias.xrfilt9.dt)={0}
.nodeset v(xbias.xrrout1.dt)={0}
.nodeset v(xbias.xrrout2.dt)={0}
.nodeset v(xbias.xrrout3.dt)={0}
.nodeset v(xbias.xrrout4.dt)={0}
.nodeset v(xbias.xrrout5.dt)={0}
.nodeset v(xbias.xrrout6.dt)={0}
.nodeset v(xbias.xrrout7.dt)={0}
.nodeset v(xbias.xrrpre1.dt)={0}
.nodeset v(xbias.xrrpre10.dt)={0}
.nodeset v(xbias.xrrpre11.dt)={0}
.nodeset v(xbias.xrrpre12.dt)={0}
.nodeset v(xbias.xrrpre13.dt)={0}
.nodeset v(xbias.xrrpre14.dt)={0}
.nodeset v(xbias.xrrpre15.dt)={0}
.nodeset v(xbias.xrrpre16.dt)={0}
.nodeset v(xbias.xrrpre17.dt)={0}
.nodeset v(xbias.xrrpre18.dt)={0}
.nodeset v(xbias.xrrpre19.dt)={0}
.nodeset v(xbias.xrrpre2.dt)={0}
.nodeset v(xbias.xrrpre20.dt)={0}
.nodeset v(xbias.xrrpre21.dt)={0}
.nodeset v(xbias.xrrpre22.dt)={0}
.nodeset v(xbias.xrrpre23.dt)={0}
.nodeset v(xbias.xrrpre24.dt)={0}
.nodeset v(xbias.xrrpre25.dt)={0}
.nodeset v(xbias.xrrpre26.dt)={0}
.nodeset v(xbias.xrrpre27.dt)={0}
.nodeset v(xbias.xrrpre28.dt)={0}
.nodeset v(xbias.xrrpre3.dt)={0}
.nodeset v(xbias.xrrpre4.dt)={0}
.nodeset v(xbias.xrrpre5.dt)={0}
.nodeset v(xbias.xrrpre6.dt)={0}
.nodeset v(xbias.xrrpre7.dt)={0}
.nodeset v(xbias.xrrpre8.dt)={0}
.nodeset v(xbias.xrrpre9.dt)={0}
.nodeset v(xcmp.diode)={0.733476 + 0.00137022*(vdd - 3.3) + -0.0901733*(vdd - 3.3)^2 + -0.0749965*nodeset_process + 0.000496956*nodeset_passives + (0.001168 + -0.000385*(vdd - 3.3) + 2.77778e-05*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.002327 + -0.000763333*(vdd - 3.3) + 4.44444e-05*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.004748 + -0.00160833*(vdd - 3.3) + 0.000105556*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xcmp.first)={0.122988 + -0.000435138*(vdd - 3.3) + 0.0347151*(vdd - 3.3)^2 + 0.00766078*nodeset_process + -0.00354274*nodeset_passives + (-0.003652 + -0.00045*(vdd - 3.3) + -0.000677778*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (-0.007 + -0.00085*(vdd - 3.3) + -0.00128889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (-0.012976 + -0.00153167*(vdd - 3.3) + -0.00232778*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (-0.054157 + -0.00850167*(vdd - 3.3) + -0.0115167*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xcmp.gain)={3.29998 + 1*(vdd - 3.3) + -5.95179e-05*(vdd - 3.3)^2 + -4.99975e-06*nodeset_process}
.nodeset v(xcmp.high)={-1.14116e-09 + 3.1115e-09*(vdd - 3.3) + 3.89598e-07*(vdd - 3.3)^2 + 3.31215e-08*nodeset_process}
.nodeset v(xcmp.hp1)={3.28113 + 0.9999*(vdd - 3.3) + -0.00363099*(vdd - 3.3)^2 + -0.00106489*nodeset_process + -1.29726e-07*nodeset_passives}
.nodeset v(xcmp.hp2)={3.25995 + 0.99985*(vdd - 3.3) + -0.00770244*(vdd - 3.3)^2 + -0.00230468*nodeset_process + -2.7969e-07*nodeset_passives}
.nodeset v(xcmp.hp3)={3.23536 + 0.99975*(vdd - 3.3) + -0.0125239*(vdd - 3.3)^2 + -0.00375949*nodeset_process + -4.54404e-07*nodeset_passives}
.nodeset v(xcmp.hp4)={3.20517 + 0.99955*(vdd - 3.3) + -0.0186073*(vdd - 3.3)^2 + -0.00558435*nodeset_process + -6.71868e-07*nodeset_passives}
.nodeset v(xcmp.hp5)={3.16322 + 0.9994*(vdd - 3.3) + -0.0274407*(vdd - 3.3)^2 + -0.00832399*nodeset_process + -9.90801e-07*nodeset_passives}
.nodeset v(xcmp.href)={0.596338 + 0.000595146*(vdd - 3.3) + -0.120159*(vdd - 3.3)^2 + -0.0815421*nodeset_process + -3.48786e-06*nodeset_passives}
.nodeset v(xcmp.low)={3.29998 + 1*(vdd - 3.3)}
.nodeset v(xcmp.na)={0.0473919 + 0.000217527*(vdd - 3.3) + 0.00830637*(vdd - 3.3)^2 + 0.00190135*nodeset_process + 7.95408e-05*nodeset_passives}
.nodeset v(xcmp.ny)={0.0413513 + 4.80051e-05*(vdd - 3.3) + 0.0084746*(vdd - 3.3)^2 + 0.001988*nodeset_process + -0.000486949*nodeset_passives + (-0.0010473 + 0.000284667*(vdd - 3.3) + -7.77778e-06*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (-0.002062 + 0.0005475*(vdd - 3.3) + -1.38889e-05*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (-0.0044783 + 0.0013475*(vdd - 3.3) + -3.5e-05*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xcmp.steer)={0.182603 + 0.00110012*(vdd - 3.3) + 0.017631*(vdd - 3.3)^2 + 0.0176061*nodeset_process + 0.0024484*nodeset_passives + (0.001134 + -0.000376667*(vdd - 3.3) + -1.11111e-05*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.00226 + -0.000746667*(vdd - 3.3) + -1.11111e-05*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.004592 + -0.00156*(vdd - 3.3) + -2.22222e-05*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xcmp.tail)={2.16214 + 0.0216019*(vdd - 3.3) + -0.0791706*(vdd - 3.3)^2 + -0.0771185*nodeset_process + 0.144113*nodeset_passives + (0.00764 + -0.0019*(vdd - 3.3) + 0.000222222*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.01528 + -0.00381667*(vdd - 3.3) + 0.000388889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.03055 + -0.0076*(vdd - 3.3) + 0.000888889*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.06118 + -0.01525*(vdd - 3.3) + 0.00172222*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xcmp.xcfirst.1)={0.122988 + -0.000435138*(vdd - 3.3) + 0.0347151*(vdd - 3.3)^2 + 0.00766078*nodeset_process + -0.00354274*nodeset_passives + (-0.003652 + -0.00045*(vdd - 3.3) + -0.000677778*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (-0.007 + -0.00085*(vdd - 3.3) + -0.00128889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (-0.012976 + -0.00153167*(vdd - 3.3) + -0.00232778*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (-0.054157 + -0.00850167*(vdd - 3.3) + -0.0115167*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xcmp.xcgain.1)={3.29998 + 1*(vdd - 3.3) + -5.95179e-05*(vdd - 3.3)^2 + -4.99975e-06*nodeset_process}
.nodeset v(xcmp.xrth.dt)={0}
.nodeset v(xdda.a)={0.953035 + 0.00218036*(vdd - 3.3) + -0.0431606*(vdd - 3.3)^2 + -0.0654271*nodeset_process + -4.85121e-05*nodeset_passives}
.nodeset v(xdda.divider1)={1.44264 + 0.0206519*(vdd - 3.3) + 0.0471166*(vdd - 3.3)^2 + 0.0152724*nodeset_process + 0.143802*nodeset_passives + (0.00725 + -0.0018*(vdd - 3.3) + 0.000222222*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.0145 + -0.00361667*(vdd - 3.3) + 0.000388889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.029 + -0.00721667*(vdd - 3.3) + 0.000833333*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.05802 + -0.0145*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdda.divider2)={1.44266 + 0.0206519*(vdd - 3.3) + 0.0470452*(vdd - 3.3)^2 + 0.0152699*nodeset_process + 0.1438*nodeset_passives + (0.00726 + -0.00181667*(vdd - 3.3) + 5.55556e-05*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.01451 + -0.00363333*(vdd - 3.3) + 0.000333333*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.02901 + -0.00725*(vdd - 3.3) + 0.000722222*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.05802 + -0.0144833*(vdd - 3.3) + 0.0015*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdda.mna1)={0.241063 + 0.00106015*(vdd - 3.3) + 0.0448755*(vdd - 3.3)^2 + 0.010181*nodeset_process + -2.15371e-05*nodeset_passives}
.nodeset v(xdda.mna10)={0.0531724 + 0.000249538*(vdd - 3.3) + 0.0102618*(vdd - 3.3)^2 + 0.00234717*nodeset_process + -5.03085e-06*nodeset_passives}
.nodeset v(xdda.mna11)={0.0414141 + 0.000195029*(vdd - 3.3) + 0.00802212*(vdd - 3.3)^2 + 0.00184005*nodeset_process + -3.95539e-06*nodeset_passives}
.nodeset v(xdda.mna12)={0.030295 + 0.000143021*(vdd - 3.3) + 0.00588936*(vdd - 3.3)^2 + 0.00135452*nodeset_process + -2.87668e-06*nodeset_passives}
.nodeset v(xdda.mna13)={0.0197299 + 9.30152e-05*(vdd - 3.3) + 0.00384767*(vdd - 3.3)^2 + 0.000887641*nodeset_process + -1.89514e-06*nodeset_passives}
.nodeset v(xdda.mna14)={0.00965008 + 4.57069e-05*(vdd - 3.3) + 0.00188812*(vdd - 3.3)^2 + 0.000436674*nodeset_process + -9.26167e-07*nodeset_passives}
.nodeset v(xdda.mna2)={0.199612 + 0.000895135*(vdd - 3.3) + 0.0371826*(vdd - 3.3)^2 + 0.00836974*nodeset_process + -1.82822e-05*nodeset_passives}
.nodeset v(xdda.mna3)={0.170395 + 0.00077511*(vdd - 3.3) + 0.031873*(vdd - 3.3)^2 + 0.00716567*nodeset_process + -1.5702e-05*nodeset_passives}
.nodeset v(xdda.mna4)={0.146942 + 0.000670109*(vdd - 3.3) + 0.0276194*(vdd - 3.3)^2 + 0.00621756*nodeset_process + -1.35885e-05*nodeset_passives}
.nodeset v(xdda.mna5)={0.126976 + 0.000585089*(vdd - 3.3) + 0.0239848*(vdd - 3.3)^2 + 0.00540993*nodeset_process + -1.1956e-05*nodeset_passives}
.nodeset v(xdda.mna6)={0.109391 + 0.000505084*(vdd - 3.3) + 0.0207598*(vdd - 3.3)^2 + 0.00469504*nodeset_process + -1.05606e-05*nodeset_passives}
.nodeset v(xdda.mna7)={0.0935573 + 0.000435065*(vdd - 3.3) + 0.0178359*(vdd - 3.3)^2 + 0.00404449*nodeset_process + -8.80615e-06*nodeset_passives}
.nodeset v(xdda.mna8)={0.0790765 + 0.000368557*(vdd - 3.3) + 0.0151403*(vdd - 3.3)^2 + 0.00344315*nodeset_process + -7.4696e-06*nodeset_passives}
.nodeset v(xdda.mna9)={0.065679 + 0.000307546*(vdd - 3.3) + 0.0126266*(vdd - 3.3)^2 + 0.00287971*nodeset_process + -6.22751e-06*nodeset_passives}
.nodeset v(xdda.mnx1)={0.241043 + 0.00106015*(vdd - 3.3) + 0.0448814*(vdd - 3.3)^2 + 0.0101825*nodeset_process + -2.15368e-05*nodeset_passives}
.nodeset v(xdda.mnx10)={0.0531708 + 0.000249538*(vdd - 3.3) + 0.0102624*(vdd - 3.3)^2 + 0.00234729*nodeset_process + -5.05583e-06*nodeset_passives}
.nodeset v(xdda.mnx11)={0.0414129 + 0.000195029*(vdd - 3.3) + 0.00802212*(vdd - 3.3)^2 + 0.00184015*nodeset_process + -3.95537e-06*nodeset_passives}
.nodeset v(xdda.mnx12)={0.0302942 + 0.000143021*(vdd - 3.3) + 0.00588817*(vdd - 3.3)^2 + 0.00135462*nodeset_process + -2.87667e-06*nodeset_passives}
.nodeset v(xdda.mnx13)={0.0197293 + 9.35134e-05*(vdd - 3.3) + 0.00384791*(vdd - 3.3)^2 + 0.000887516*nodeset_process + -1.92015e-06*nodeset_passives}
.nodeset v(xdda.mnx14)={0.00964981 + 4.57072e-05*(vdd - 3.3) + 0.00188842*(vdd - 3.3)^2 + 0.000436711*nodeset_process + -9.23661e-07*nodeset_passives}
.nodeset v(xdda.mnx2)={0.1996 + 0.00090012*(vdd - 3.3) + 0.0371909*(vdd - 3.3)^2 + 0.00836925*nodeset_process + -1.82822e-05*nodeset_passives}
.nodeset v(xdda.mnx3)={0.170387 + 0.000775113*(vdd - 3.3) + 0.031873*(vdd - 3.3)^2 + 0.00716667*nodeset_process + -1.57019e-05*nodeset_passives}
.nodeset v(xdda.mnx4)={0.146936 + 0.000675094*(vdd - 3.3) + 0.0276229*(vdd - 3.3)^2 + 0.00621681*nodeset_process + -1.38385e-05*nodeset_passives}
.nodeset v(xdda.mnx5)={0.126971 + 0.000585086*(vdd - 3.3) + 0.0239848*(vdd - 3.3)^2 + 0.00540993*nodeset_process + -1.1956e-05*nodeset_passives}
.nodeset v(xdda.mnx6)={0.109387 + 0.000505081*(vdd - 3.3) + 0.0207598*(vdd - 3.3)^2 + 0.00469529*nodeset_process + -1.03106e-05*nodeset_passives}
.nodeset v(xdda.mnx7)={0.093554 + 0.000435065*(vdd - 3.3) + 0.0178365*(vdd - 3.3)^2 + 0.00404471*nodeset_process + -8.83112e-06*nodeset_passives}
.nodeset v(xdda.mnx8)={0.0790739 + 0.000368557*(vdd - 3.3) + 0.0151409*(vdd - 3.3)^2 + 0.00344338*nodeset_process + -7.49457e-06*nodeset_passives}
.nodeset v(xdda.mnx9)={0.065677 + 0.000307545*(vdd - 3.3) + 0.0126273*(vdd - 3.3)^2 + 0.00287984*nodeset_process + -6.20249e-06*nodeset_passives}
.nodeset v(xdda.moa1)={0.145008 + 0.000640093*(vdd - 3.3) + 0.0306074*(vdd - 3.3)^2 + 0.00710623*nodeset_process + 5.02444e-05*nodeset_passives}
.nodeset v(xdda.moa2)={0.081965 + 0.000368553*(vdd - 3.3) + 0.0176205*(vdd - 3.3)^2 + 0.00410056*nodeset_process + 1.76763e-05*nodeset_passives}
.nodeset v(xdda.moa3)={0.0366921 + 0.000166525*(vdd - 3.3) + 0.00800509*(vdd - 3.3)^2 + 0.00187385*nodeset_process + 5.88827e-06*nodeset_passives}
.nodeset v(xdda.mob1)={0.145008 + 0.000640093*(vdd - 3.3) + 0.0306074*(vdd - 3.3)^2 + 0.00710623*nodeset_process + 5.02444e-05*nodeset_passives}
.nodeset v(xdda.mob2)={0.081965 + 0.000368553*(vdd - 3.3) + 0.0176205*(vdd - 3.3)^2 + 0.00410056*nodeset_process + 1.76763e-05*nodeset_passives}
.nodeset v(xdda.mob3)={0.0366921 + 0.000166525*(vdd - 3.3) + 0.00800509*(vdd - 3.3)^2 + 0.00187385*nodeset_process + 5.88827e-06*nodeset_passives}
.nodeset v(xdda.tail1)={2.00484 + 0.0207517*(vdd - 3.3) + -0.220439*(vdd - 3.3)^2 + -0.101573*nodeset_process + 0.146188*nodeset_passives}
.nodeset v(xdda.tail2)={1.97983 + 0.0211021*(vdd - 3.3) + -0.135897*(vdd - 3.3)^2 + -0.094409*nodeset_process + 0.143773*nodeset_passives + (0.00725 + -0.00181667*(vdd - 3.3) + 0.000166667*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.0145 + -0.00361667*(vdd - 3.3) + 0.000388889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.029 + -0.00723333*(vdd - 3.3) + 0.000777778*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.05801 + -0.0145*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdda.tap)={1.44268 + 0.0207017*(vdd - 3.3) + 0.0469618*(vdd - 3.3)^2 + 0.0152475*nodeset_process + 0.143802*nodeset_passives + (0.00725 + -0.0018*(vdd - 3.3) + 0.000222222*(vdd - 3.3)^2)*(bit(tcode, 1) - 0) + (0.0145 + -0.00361667*(vdd - 3.3) + 0.000388889*(vdd - 3.3)^2)*(bit(tcode, 2) - 0) + (0.02901 + -0.00723333*(vdd - 3.3) + 0.000777778*(vdd - 3.3)^2)*(bit(tcode, 4) - 0) + (0.05802 + -0.0145*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(tcode, 8) - 1)}
.nodeset v(xdda.x)={0.931904 + 0.00202531*(vdd - 3.3) + -0.0359321*(vdd - 3.3)^2 + -0.0631128*nodeset_process + -9.08128e-05*nodeset_passives}
.nodeset v(xdda.xcc.1)={0.931904 + 0.00202531*(vdd - 3.3) + -0.0359321*(vdd - 3.3)^2 + -0.0631128*nodeset_process + -9.08128e-05*nodeset_passives}
.nodeset v(xdda.xr1.dt)={0}
.nodeset v(xdda.xr2a.dt)={0}
.nodeset v(xdda.xr2b.dt)={0}
.nodeset v(xdda.xr2c.dt)={0}
.nodeset v(xdda.xrz.dt)={0}
.nodeset v(xdda.zero)={0.931904 + 0.00202531*(vdd - 3.3) + -0.0359321*(vdd - 3.3)^2 + -0.0631128*nodeset_process + -9.08128e-05*nodeset_passives}
.nodeset v(xfast.mirror)={0.54142 + 0.00199571*(vdd - 3.3) + -0.127947*(vdd - 3.3)^2 + -0.0844579*nodeset_process + -1.3293e-05*nodeset_passives + (0.002903 + 0.000765*(vdd - 3.3) + 0.000783333*(vdd - 3.3)^2)*(bit(ccode, 1) - 0) + (0.005674 + 0.00148667*(vdd - 3.3) + 0.00152222*(vdd - 3.3)^2)*(bit(ccode, 2) - 0) + (0.010871 + 0.00281333*(vdd - 3.3) + 0.0029*(vdd - 3.3)^2)*(bit(ccode, 4) - 0) + (0.030989 + 0.00888*(vdd - 3.3) + 0.00874444*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(xfast.tail)={2.02634 + 0.0220521*(vdd - 3.3) + -0.209082*(vdd - 3.3)^2 + -0.0986711*nodeset_process + 0.14621*nodeset_passives + (0.0025 + 0.000933333*(vdd - 3.3) + 0.000666667*(vdd - 3.3)^2)*(bit(ccode, 1) - 0) + (0.00485 + 0.00183333*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(ccode, 2) - 0) + (0.00921 + 0.00348333*(vdd - 3.3) + 0.00305556*(vdd - 3.3)^2)*(bit(ccode, 4) - 0) + (0.02813 + 0.01095*(vdd - 3.3) + 0.00961111*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(xfast.xcfilter1.1)={1.4677 + 0.0203014*(vdd - 3.3) + -0.0376039*(vdd - 3.3)^2 + 0.00809579*nodeset_process + 0.146219*nodeset_passives}
.nodeset v(xfast.xcfilter2.1)={1.4677 + 0.0203014*(vdd - 3.3) + -0.0376039*(vdd - 3.3)^2 + 0.00809579*nodeset_process + 0.146219*nodeset_passives}
.nodeset v(xpre.fold_out)={0.752429 + 0.00297046*(vdd - 3.3) + -0.0729385*(vdd - 3.3)^2 + -0.0703234*nodeset_process + 0.000528727*nodeset_passives}
.nodeset v(xpre.fold_ref)={0.755088 + 0.00616047*(vdd - 3.3) + -0.0749986*(vdd - 3.3)^2 + -0.0702811*nodeset_process + -0.000125529*nodeset_passives}
.nodeset v(xpre.load_out)={2.49032 + 0.995199*(vdd - 3.3) + 0.055524*(vdd - 3.3)^2 + 0.0732335*nodeset_process + 0.000246742*nodeset_passives}
.nodeset v(xpre.load_ref)={2.49086 + 0.995699*(vdd - 3.3) + 0.0552265*(vdd - 3.3)^2 + 0.073311*nodeset_process + 0.000169248*nodeset_passives}
.nodeset v(xpre.mirror)={2.17551 + 0.996851*(vdd - 3.3) + 0.148026*(vdd - 3.3)^2 + 0.0998202*nodeset_process + -0.000580403*nodeset_passives}
.nodeset v(xpre.nbias)={0.987726 + 0.00451041*(vdd - 3.3) + -0.0467712*(vdd - 3.3)^2 + -0.0676939*nodeset_process + -1.21829e-06*nodeset_passives}
.nodeset v(xpre.ncasc)={1.60253 + 0.00440049*(vdd - 3.3) + -0.20762*(vdd - 3.3)^2 + -0.171934*nodeset_process + -5.87734e-06*nodeset_passives}
.nodeset v(xpre.nstack)={0.732175 + 0.00219524*(vdd - 3.3) + -0.0955947*(vdd - 3.3)^2 + -0.0754379*nodeset_process + -2.70752e-06*nodeset_passives}
.nodeset v(xpre.ovl)={0.120011 + 0.00156003*(vdd - 3.3) + -0.0432825*(vdd - 3.3)^2 + -0.000463886*nodeset_process + 0.000456878*nodeset_passives}
.nodeset v(xpre.pcasc)={1.35745 + 0.992849*(vdd - 3.3) + 0.200591*(vdd - 3.3)^2 + 0.204046*nodeset_process + 6.55272e-06*nodeset_passives}
.nodeset v(xpre.prgate)={2.15573 + 0.0252523*(vdd - 3.3) + -0.133835*(vdd - 3.3)^2 + -0.0924671*nodeset_process + 0.177061*nodeset_passives}
.nodeset v(xpre.prs1)={3.24962 + 0.99945*(vdd - 3.3) + -0.00847632*(vdd - 3.3)^2 + -0.0024747*nodeset_process + 4.68756e-06*nodeset_passives}
.nodeset v(xpre.prs2)={3.18887 + 0.99885*(vdd - 3.3) + -0.0188931*(vdd - 3.3)^2 + -0.00552426*nodeset_process + 9.30439e-06*nodeset_passives}
.nodeset v(xpre.prs3)={3.10723 + 0.998*(vdd - 3.3) + -0.0331552*(vdd - 3.3)^2 + -0.00974122*nodeset_process + 2.12795e-05*nodeset_passives}
.nodeset v(xpre.pstack)={2.41985 + 0.99605*(vdd - 3.3) + 0.0756793*(vdd - 3.3)^2 + 0.0787127*nodeset_process + 2.35854e-06*nodeset_passives}
.nodeset v(xpre.tail)={2.06974 + 0.0213517*(vdd - 3.3) + -0.187689*(vdd - 3.3)^2 + -0.0923643*nodeset_process + 0.146114*nodeset_passives}
.nodeset v(xpre.vp)={1.46776 + 0.0203015*(vdd - 3.3) + -0.0378421*(vdd - 3.3)^2 + 0.00806329*nodeset_process + 0.146226*nodeset_passives}
.nodeset v(xpre.wa)={2.38939 + 0.9967*(vdd - 3.3) + 0.130591*(vdd - 3.3)^2 + 0.082485*nodeset_process + -0.000409967*nodeset_passives}
.nodeset v(xpre.wb)={2.38954 + 0.996699*(vdd - 3.3) + 0.0132201*(vdd - 3.3)^2 + 0.0723383*nodeset_process + -0.000248085*nodeset_passives}
.nodeset v(xpre.wtail)={0.598669 + 0.0172361*(vdd - 3.3) + 0.0616315*(vdd - 3.3)^2 + 0.068633*nodeset_process + 0.117273*nodeset_passives}
.nodeset v(xpre.xcfn.1)={1.46781 + 0.0203015*(vdd - 3.3) + -0.0374849*(vdd - 3.3)^2 + 0.00812577*nodeset_process + 0.146229*nodeset_passives}
.nodeset v(xpre.xcfp.1)={0}
.nodeset v(xpre.xcinn1.1)={-0.0500002}
.nodeset v(xpre.xcinn10.1)={-0.0500002}
.nodeset v(xpre.xcinn100.1)={-0.0500002}
.nodeset v(xpre.xcinn11.1)={-0.0500002}
.nodeset v(xpre.xcinn12.1)={-0.0500002}
.nodeset v(xpre.xcinn13.1)={-0.0500002}
.nodeset v(xpre.xcinn14.1)={-0.0500002}
.nodeset v(xpre.xcinn15.1)={-0.0500002}
.nodeset v(xpre.xcinn16.1)={-0.0500002}
.nodeset v(xpre.xcinn17.1)={-0.0500002}
.nodeset v(xpre.xcinn18.1)={-0.0500002}
.nodeset v(xpre.xcinn19.1)={-0.0500002}
.nodeset v(xpre.xcinn2.1)={-0.0500002}
.nodeset v(xpre.xcinn20.1)={-0.0500002}
.nodeset v(xpre.xcinn21.1)={-0.0500002}
.nodeset v(xpre.xcinn22.1)={-0.0500002}
.nodeset v(xpre.xcinn23.1)={-0.0500002}
.nodeset v(xpre.xcinn24.1)={-0.0500002}
.nodeset v(xpre.xcinn25.1)={-0.0500002}
.nodeset v(xpre.xcinn26.1)={-0.0500002}
.nodeset v(xpre.xcinn27.1)={-0.0500002}
.nodeset v(xpre.xcinn28.1)={-0.0500002}
.nodeset v(xpre.xcinn29.1)={-0.0500002}
.nodeset v(xpre.xcinn3.1)={-0.0500002}
.nodeset v(xpre.xcinn30.1)={-0.0500002}
.nodeset v(xpre.xcinn31.1)={-0.0500002}
.nodeset v(xpre.xcinn32.1)={-0.0500002}
.nodeset v(xpre.xcinn33.1)={-0.0500002}
.nodeset v(xpre.xcinn34.1)={-0.0500002}
.nodeset v(xpre.xcinn35.1)={-0.0500002}
.nodeset v(xpre.xcinn36.1)={-0.0500002}
.nodeset v(xpre.xcinn37.1)={-0.0500002}
.nodeset v(xpre.xcinn38.1)={-0.0500002}
.nodeset v(xpre.xcinn39.1)={-0.0500002}
.nodeset v(xpre.xcinn4.1)={-0.0500002}
.nodeset v(xpre.xcinn40.1)={-0.0500002}
.nodeset v(xpre.xcinn41.1)={-0.0500002}
.nodeset v(xpre.xcinn42.1)={-0.0500002}
.nodeset v(xpre.xcinn43.1)={-0.0500002}
.nodeset v(xpre.xcinn44.1)={-0.0500002}
.nodeset v(xpre.xcinn45.1)={-0.0500002}
.nodeset v(xpre.xcinn46.1)={-0.0500002}
.nodeset v(xpre.xcinn47.1)={-0.0500002}
.nodeset v(xpre.xcinn48.1)={-0.0500002}
.nodeset v(xpre.xcinn49.1)={-0.0500002}
.nodeset v(xpre.xcinn5.1)={-0.0500002}
.nodeset v(xpre.xcinn50.1)={-0.0500002}
.nodeset v(xpre.xcinn51.1)={-0.0500002}
.nodeset v(xpre.xcinn52.1)={-0.0500002}
.nodeset v(xpre.xcinn53.1)={-0.0500002}
.nodeset v(xpre.xcinn54.1)={-0.0500002}
.nodeset v(xpre.xcinn55.1)={-0.0500002}
.nodeset v(xpre.xcinn56.1)={-0.0500002}
.nodeset v(xpre.xcinn57.1)={-0.0500002}
.nodeset v(xpre.xcinn58.1)={-0.0500002}
.nodeset v(xpre.xcinn59.1)={-0.0500002}
.nodeset v(xpre.xcinn6.1)={-0.0500002}
.nodeset v(xpre.xcinn60.1)={-0.0500002}
.nodeset v(xpre.xcinn61.1)={-0.0500002}
.nodeset v(xpre.xcinn62.1)={-0.0500002}
.nodeset v(xpre.xcinn63.1)={-0.0500002}
.nodeset v(xpre.xcinn64.1)={-0.0500002}
.nodeset v(xpre.xcinn65.1)={-0.0500002}
.nodeset v(xpre.xcinn66.1)={-0.0500002}
.nodeset v(xpre.xcinn67.1)={-0.0500002}
.nodeset v(xpre.xcinn68.1)={-0.0500002}
.nodeset v(xpre.xcinn69.1)={-0.0500002}
.nodeset v(xpre.xcinn7.1)={-0.0500002}
.nodeset v(xpre.xcinn70.1)={-0.0500002}
.nodeset v(xpre.xcinn71.1)={-0.0500002}
.nodeset v(xpre.xcinn72.1)={-0.0500002}
.nodeset v(xpre.xcinn73.1)={-0.0500002}
.nodeset v(xpre.xcinn74.1)={-0.0500002}
.nodeset v(xpre.xcinn75.1)={-0.0500002}
.nodeset v(xpre.xcinn76.1)={-0.0500002}
.nodeset v(xpre.xcinn77.1)={-0.0500002}
.nodeset v(xpre.xcinn78.1)={-0.0500002}
.nodeset v(xpre.xcinn79.1)={-0.0500002}
.nodeset v(xpre.xcinn8.1)={-0.0500002}
.nodeset v(xpre.xcinn80.1)={-0.0500002}
.nodeset v(xpre.xcinn81.1)={-0.0500002}
.nodeset v(xpre.xcinn82.1)={-0.0500002}
.nodeset v(xpre.xcinn83.1)={-0.0500002}
.nodeset v(xpre.xcinn84.1)={-0.0500002}
.nodeset v(xpre.xcinn85.1)={-0.0500002}
.nodeset v(xpre.xcinn86.1)={-0.0500002}
.nodeset v(xpre.xcinn87.1)={-0.0500002}
.nodeset v(xpre.xcinn88.1)={-0.0500002}
.nodeset v(xpre.xcinn89.1)={-0.0500002}
.nodeset v(xpre.xcinn9.1)={-0.0500002}
.nodeset v(xpre.xcinn90.1)={-0.0500002}
.nodeset v(xpre.xcinn91.1)={-0.0500002}
.nodeset v(xpre.xcinn92.1)={-0.0500002}
.nodeset v(xpre.xcinn93.1)={-0.0500002}
.nodeset v(xpre.xcinn94.1)={-0.0500002}
.nodeset v(xpre.xcinn95.1)={-0.0500002}
.nodeset v(xpre.xcinn96.1)={-0.0500002}
.nodeset v(xpre.xcinn97.1)={-0.0500002}
.nodeset v(xpre.xcinn98.1)={-0.0500002}
.nodeset v(xpre.xcinn99.1)={-0.0500002}
.nodeset v(xpre.xcinp1.1)={0}
.nodeset v(xpre.xcinp10.1)={0}
.nodeset v(xpre.xcinp100.1)={0}
.nodeset v(xpre.xcinp11.1)={0}
.nodeset v(xpre.xcinp12.1)={0}
.nodeset v(xpre.xcinp13.1)={0}
.nodeset v(xpre.xcinp14.1)={0}
.nodeset v(xpre.xcinp15.1)={0}
.nodeset v(xpre.xcinp16.1)={0}
.nodeset v(xpre.xcinp17.1)={0}
.nodeset v(xpre.xcinp18.1)={0}
.nodeset v(xpre.xcinp19.1)={0}
.nodeset v(xpre.xcinp2.1)={0}
.nodeset v(xpre.xcinp20.1)={0}
.nodeset v(xpre.xcinp21.1)={0}
.nodeset v(xpre.xcinp22.1)={0}
.nodeset v(xpre.xcinp23.1)={0}
.nodeset v(xpre.xcinp24.1)={0}
.nodeset v(xpre.xcinp25.1)={0}
.nodeset v(xpre.xcinp26.1)={0}
.nodeset v(xpre.xcinp27.1)={0}
.nodeset v(xpre.xcinp28.1)={0}
.nodeset v(xpre.xcinp29.1)={0}
.nodeset v(xpre.xcinp3.1)={0}
.nodeset v(xpre.xcinp30.1)={0}
.nodeset v(xpre.xcinp31.1)={0}
.nodeset v(xpre.xcinp32.1)={0}
.nodeset v(xpre.xcinp33.1)={0}
.nodeset v(xpre.xcinp34.1)={0}
.nodeset v(xpre.xcinp35.1)={0}
.nodeset v(xpre.xcinp36.1)={0}
.nodeset v(xpre.xcinp37.1)={0}
.nodeset v(xpre.xcinp38.1)={0}
.nodeset v(xpre.xcinp39.1)={0}
.nodeset v(xpre.xcinp4.1)={0}
.nodeset v(xpre.xcinp40.1)={0}
.nodeset v(xpre.xcinp41.1)={0}
.nodeset v(xpre.xcinp42.1)={0}
.nodeset v(xpre.xcinp43.1)={0}
.nodeset v(xpre.xcinp44.1)={0}
.nodeset v(xpre.xcinp45.1)={0}
.nodeset v(xpre.xcinp46.1)={0}
.nodeset v(xpre.xcinp47.1)={0}
.nodeset v(xpre.xcinp48.1)={0}
.nodeset v(xpre.xcinp49.1)={0}
.nodeset v(xpre.xcinp5.1)={0}
.nodeset v(xpre.xcinp50.1)={0}
.nodeset v(xpre.xcinp51.1)={0}
.nodeset v(xpre.xcinp52.1)={0}
.nodeset v(xpre.xcinp53.1)={0}
.nodeset v(xpre.xcinp54.1)={0}
.nodeset v(xpre.xcinp55.1)={0}
.nodeset v(xpre.xcinp56.1)={0}
.nodeset v(xpre.xcinp57.1)={0}
.nodeset v(xpre.xcinp58.1)={0}
.nodeset v(xpre.xcinp59.1)={0}
.nodeset v(xpre.xcinp6.1)={0}
.nodeset v(xpre.xcinp60.1)={0}
.nodeset v(xpre.xcinp61.1)={0}
.nodeset v(xpre.xcinp62.1)={0}
.nodeset v(xpre.xcinp63.1)={0}
.nodeset v(xpre.xcinp64.1)={0}
.nodeset v(xpre.xcinp65.1)={0}
.nodeset v(xpre.xcinp66.1)={0}
.nodeset v(xpre.xcinp67.1)={0}
.nodeset v(xpre.xcinp68.1)={0}
.nodeset v(xpre.xcinp69.1)={0}
.nodeset v(xpre.xcinp7.1)={0}
.nodeset v(xpre.xcinp70.1)={0}
.nodeset v(xpre.xcinp71.1)={0}
.nodeset v(xpre.xcinp72.1)={0}
.nodeset v(xpre.xcinp73.1)={0}
.nodeset v(xpre.xcinp74.1)={0}
.nodeset v(xpre.xcinp75.1)={0}
.nodeset v(xpre.xcinp76.1)={0}
.nodeset v(xpre.xcinp77.1)={0}
.nodeset v(xpre.xcinp78.1)={0}
.nodeset v(xpre.xcinp79.1)={0}
.nodeset v(xpre.xcinp8.1)={0}
.nodeset v(xpre.xcinp80.1)={0}
.nodeset v(xpre.xcinp81.1)={0}
.nodeset v(xpre.xcinp82.1)={0}
.nodeset v(xpre.xcinp83.1)={0}
.nodeset v(xpre.xcinp84.1)={0}
.nodeset v(xpre.xcinp85.1)={0}
.nodeset v(xpre.xcinp86.1)={0}
.nodeset v(xpre.xcinp87.1)={0}
.nodeset v(xpre.xcinp88.1)={0}
.nodeset v(xpre.xcinp89.1)={0}
.nodeset v(xpre.xcinp9.1)={0}
.nodeset v(xpre.xcinp90.1)={0}
.nodeset v(xpre.xcinp91.1)={0}
.nodeset v(xpre.xcinp92.1)={0}
.nodeset v(xpre.xcinp93.1)={0}
.nodeset v(xpre.xcinp94.1)={0}
.nodeset v(xpre.xcinp95.1)={0}
.nodeset v(xpre.xcinp96.1)={0}
.nodeset v(xpre.xcinp97.1)={0}
.nodeset v(xpre.xcinp98.1)={0}
.nodeset v(xpre.xcinp99.1)={0}
.nodeset v(xpre.xcprgate.1)={2.15573 + 0.0252523*(vdd - 3.3) + -0.133835*(vdd - 3.3)^2 + -0.0924671*nodeset_process + 0.177061*nodeset_passives}
.nodeset v(xslow.mirror)={0.489938 + 0.00186084*(vdd - 3.3) + -0.142165*(vdd - 3.3)^2 + -0.0886795*nodeset_process + -1.12695e-05*nodeset_passives + (0.002416 + 0.000816667*(vdd - 3.3) + 0.000755556*(vdd - 3.3)^2)*(bit(ccode, 1) - 0) + (0.004708 + 0.00158333*(vdd - 3.3) + 0.00146667*(vdd - 3.3)^2)*(bit(ccode, 2) - 0) + (0.008972 + 0.002995*(vdd - 3.3) + 0.00278333*(vdd - 3.3)^2)*(bit(ccode, 4) - 0) + (0.026719 + 0.00949333*(vdd - 3.3) + 0.00861111*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(xslow.tail)={1.97815 + 0.0221525*(vdd - 3.3) + -0.224797*(vdd - 3.3)^2 + -0.103993*nodeset_process + 0.146207*nodeset_passives + (0.00242 + 0.00095*(vdd - 3.3) + 0.000833333*(vdd - 3.3)^2)*(bit(ccode, 1) - 0) + (0.00471 + 0.00186667*(vdd - 3.3) + 0.00155556*(vdd - 3.3)^2)*(bit(ccode, 2) - 0) + (0.00892 + 0.00355*(vdd - 3.3) + 0.00305556*(vdd - 3.3)^2)*(bit(ccode, 4) - 0) + (0.0276 + 0.0112167*(vdd - 3.3) + 0.00983333*(vdd - 3.3)^2)*(bit(ccode, 8) - 1)}
.nodeset v(xslow.xcfilter1.1)={1.46771 + 0.0203015*(vdd - 3.3) + -0.0376634*(vdd - 3.3)^2 + 0.00809079*nodeset_process + 0.146219*nodeset_passives}
.nodeset v(xslow.xcfilter2.1)={1.46771 + 0.0203015*(vdd - 3.3) + -0.0376634*(vdd - 3.3)^2 + 0.00809079*nodeset_process + 0.146219*nodeset_passives}
