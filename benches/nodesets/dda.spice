* Nodesets of the dda bench, written by tools/make_nodesets.py --bench dda; do not edit
* Each node is a parabola in the supply plus a term in the process and one in the passives, fitted
* by weighted least squares to its levels at the locked corners and at tt 0.1 V either side of 3.3 V,
* and at the crossings, whose temperatures it leaves out.
* The process and the passives as numbers that the kit's corner sections set:
* nodeset_process is -1 at ss, 0 at tt, sf and fs, and +1 at ff; nodeset_passives is +1 at wcs,
* 0 at typ and -1 at bcs. Both need the kit's corner or mismatch sections, which set these parameters.
.param nodeset_process = {(2 - sg13g2_hv_nmos_toxo - sg13g2_hv_pmos_toxo)/0.08}
.param nodeset_passives = {(rsh_rppd - 260)/26}
.nodeset v(cbias)={2.34863 + 1*(vdd - 3.3) + 0.0701196*(vdd - 3.3)^2 + 0.0776379*nodeset_process + 2.14907e-06*nodeset_passives}
.nodeset v(cbiasl)={2.34863 + 1*(vdd - 3.3) + 0.0701196*(vdd - 3.3)^2 + 0.0776379*nodeset_process + 2.14907e-06*nodeset_passives}
.nodeset v(cbiasr)={2.34863 + 1*(vdd - 3.3) + 0.0701196*(vdd - 3.3)^2 + 0.0776379*nodeset_process + 2.14907e-06*nodeset_passives}
.nodeset v(cout)={-8.35961e-10 + 1.51513e-09*(vdd - 3.3) + 2.50157e-07*(vdd - 3.3)^2 + 2.13156e-08*nodeset_process}
.nodeset v(coutl)={-8.35961e-10 + 1.51513e-09*(vdd - 3.3) + 2.50157e-07*(vdd - 3.3)^2 + 2.13156e-08*nodeset_process}
.nodeset v(coutr)={-8.35961e-10 + 1.51513e-09*(vdd - 3.3) + 2.50157e-07*(vdd - 3.3)^2 + 2.13156e-08*nodeset_process}
.nodeset v(cvdd)={3.3 + 1*(vdd - 3.3)}
.nodeset v(divl)={1.39998}
.nodeset v(ibias)={2.45026 + 1*(vdd - 3.3) + 0.087858*(vdd - 3.3)^2 + 0.0820272*nodeset_process + 2.81169e-06*nodeset_passives}
.nodeset v(ibiasl)={2.45026 + 1*(vdd - 3.3) + 0.087858*(vdd - 3.3)^2 + 0.0820272*nodeset_process + 2.81169e-06*nodeset_passives}
.nodeset v(ibiasr)={2.45026 + 1*(vdd - 3.3) + 0.087858*(vdd - 3.3)^2 + 0.0820272*nodeset_process + 2.81169e-06*nodeset_passives}
.nodeset v(inl)={1.4}
.nodeset v(inn1)={1.4}
.nodeset v(inn1r)={1.4}
.nodeset v(inp1)={1.4}
.nodeset v(inp1r)={1.4}
.nodeset v(ith)={1.44779 + -5.97728e-08*(vdd - 3.3) + 1.78518e-08*(vdd - 3.3)^2 + -3.74811e-05*nodeset_process + 0.000642499*nodeset_passives}
.nodeset v(ithl)={1.40638 + 0.000119072*(vdd - 3.3)^2 + 3.9996e-05*nodeset_process + 0.000640004*nodeset_passives}
.nodeset v(ithr)={1.44779 + -5.97728e-08*(vdd - 3.3) + 1.78518e-08*(vdd - 3.3)^2 + -3.74811e-05*nodeset_process + 0.000642499*nodeset_passives}
.nodeset v(out)={1.44138 + -5.95239e-05*(vdd - 3.3)^2 + -7.4996e-05*nodeset_process + -3.9992e-09*nodeset_passives}
.nodeset v(outl)={1.39998}
.nodeset v(outr)={1.44138 + -5.95239e-05*(vdd - 3.3)^2 + -7.4996e-05*nodeset_process + -3.9992e-09*nodeset_passives}
.nodeset v(ref)={1.4}
.nodeset v(vcm)={1.4414 + -2.98356e-08*(vdd - 3.3) + -1.19012e-08*(vdd - 3.3)^2 + -7.74863e-05*nodeset_process + 2.49525e-06*nodeset_passives}
.nodeset v(vcmr)={1.4414 + -2.98356e-08*(vdd - 3.3) + -1.19012e-08*(vdd - 3.3)^2 + -7.74863e-05*nodeset_process + 2.49525e-06*nodeset_passives}
.nodeset v(vdd)={3.3 + 1*(vdd - 3.3)}
.nodeset v(vddl)={3.3 + 1*(vdd - 3.3)}
.nodeset v(vddr)={3.3 + 1*(vdd - 3.3)}
.nodeset v(xcomp.diode)={0.730874 + 0.000200058*(vdd - 3.3) + -0.0909149*(vdd - 3.3)^2 + -0.075283*nodeset_process + 0.000457935*nodeset_passives}
.nodeset v(xcomp.first)={0.127069 + 9.50054e-05*(vdd - 3.3) + 0.0352686*(vdd - 3.3)^2 + 0.00796095*nodeset_process + -0.00344595*nodeset_passives}
.nodeset v(xcomp.gain)={3.3 + 1*(vdd - 3.3)}
.nodeset v(xcomp.high)={-1.14115e-09 + 3.11165e-09*(vdd - 3.3) + 3.89609e-07*(vdd - 3.3)^2 + 3.31224e-08*nodeset_process}
.nodeset v(xcomp.hp1)={3.28131 + 1*(vdd - 3.3) + -0.00357147*(vdd - 3.3)^2 + -0.00104987*nodeset_process + -1.28974e-07*nodeset_passives}
.nodeset v(xcomp.hp2)={3.26029 + 1*(vdd - 3.3) + -0.00750009*(vdd - 3.3)^2 + -0.00224972*nodeset_process + -2.75694e-07*nodeset_passives}
.nodeset v(xcomp.hp3)={3.23589 + 0.99995*(vdd - 3.3) + -0.0122382*(vdd - 3.3)^2 + -0.0036596*nodeset_process + -4.46665e-07*nodeset_passives}
.nodeset v(xcomp.hp4)={3.20594 + 1*(vdd - 3.3) + -0.018274*(vdd - 3.3)^2 + -0.00548432*nodeset_process + -6.65365e-07*nodeset_passives}
.nodeset v(xcomp.hp5)={3.16427 + 1*(vdd - 3.3) + -0.0269645*(vdd - 3.3)^2 + -0.00818399*nodeset_process + -9.81051e-07*nodeset_passives}
.nodeset v(xcomp.href)={0.595267 + 1.50747e-05*(vdd - 3.3) + -0.120852*(vdd - 3.3)^2 + -0.081719*nodeset_process + -3.5008e-06*nodeset_passives}
.nodeset v(xcomp.low)={3.3 + 1*(vdd - 3.3)}
.nodeset v(xcomp.na)={0.0469776 + 3.1501e-05*(vdd - 3.3) + 0.00822149*(vdd - 3.3)^2 + 0.00186061*nodeset_process + 7.32378e-05*nodeset_passives}
.nodeset v(xcomp.ny)={0.0417176 + 3.10009e-05*(vdd - 3.3) + 0.00826963*(vdd - 3.3)^2 + 0.0019666*nodeset_process + -0.00042275*nodeset_passives}
.nodeset v(xcomp.steer)={0.181018 + 0.000150002*(vdd - 3.3) + 0.0169546*(vdd - 3.3)^2 + 0.0172834*nodeset_process + 0.000364615*nodeset_passives}
.nodeset v(xcomp.tail)={2.15916 + 0.000100169*(vdd - 3.3) + -0.127085*(vdd - 3.3)^2 + -0.0927009*nodeset_process + 0.00030584*nodeset_passives}
.nodeset v(xcomp.xcfirst.1)={0.127069 + 9.50054e-05*(vdd - 3.3) + 0.0352686*(vdd - 3.3)^2 + 0.00796095*nodeset_process + -0.00344595*nodeset_passives}
.nodeset v(xcomp.xcgain.1)={3.3 + 1*(vdd - 3.3)}
.nodeset v(xcomp.xrth.dt)={0}
.nodeset v(xcompl.diode)={0.730881 + 0.000190058*(vdd - 3.3) + -0.0909042*(vdd - 3.3)^2 + -0.075283*nodeset_process + 0.000458435*nodeset_passives}
.nodeset v(xcompl.first)={0.127079 + 9.00054e-05*(vdd - 3.3) + 0.0352805*(vdd - 3.3)^2 + 0.0079607*nodeset_process + -0.0034462*nodeset_passives}
.nodeset v(xcompl.gain)={3.3 + 1*(vdd - 3.3)}
.nodeset v(xcompl.high)={-1.14115e-09 + 3.11165e-09*(vdd - 3.3) + 3.89609e-07*(vdd - 3.3)^2 + 3.31224e-08*nodeset_process}
.nodeset v(xcompl.hp1)={3.28131 + 1*(vdd - 3.3) + -0.00357147*(vdd - 3.3)^2 + -0.00104987*nodeset_process + -1.28974e-07*nodeset_passives}
.nodeset v(xcompl.hp2)={3.26029 + 1*(vdd - 3.3) + -0.00750009*(vdd - 3.3)^2 + -0.00224972*nodeset_process + -2.75694e-07*nodeset_passives}
.nodeset v(xcompl.hp3)={3.23589 + 0.99995*(vdd - 3.3) + -0.0122382*(vdd - 3.3)^2 + -0.0036596*nodeset_process + -4.46665e-07*nodeset_passives}
.nodeset v(xcompl.hp4)={3.20594 + 1*(vdd - 3.3) + -0.018274*(vdd - 3.3)^2 + -0.00548432*nodeset_process + -6.65365e-07*nodeset_passives}
.nodeset v(xcompl.hp5)={3.16427 + 1*(vdd - 3.3) + -0.0269645*(vdd - 3.3)^2 + -0.00818399*nodeset_process + -9.81051e-07*nodeset_passives}
.nodeset v(xcompl.href)={0.595267 + 1.50747e-05*(vdd - 3.3) + -0.120852*(vdd - 3.3)^2 + -0.081719*nodeset_process + -3.5008e-06*nodeset_passives}
.nodeset v(xcompl.low)={3.3 + 1*(vdd - 3.3)}
.nodeset v(xcompl.na)={0.0469788 + 3.00019e-05*(vdd - 3.3) + 0.00822363*(vdd - 3.3)^2 + 0.00186056*nodeset_process + 7.31878e-05*nodeset_passives}
.nodeset v(xcompl.ny)={0.0417196 + 2.95012e-05*(vdd - 3.3) + 0.00827201*(vdd - 3.3)^2 + 0.0019665*nodeset_process + -0.00042275*nodeset_passives}
.nodeset v(xcompl.steer)={0.180432 + 0.000144993*(vdd - 3.3) + 0.0169879*(vdd - 3.3)^2 + 0.0172834*nodeset_process + 0.000364616*nodeset_passives}
.nodeset v(xcompl.tail)={2.11777 + 0.00014999*(vdd - 3.3) + -0.127049*(vdd - 3.3)^2 + -0.0926383*nodeset_process + 0.000303343*nodeset_passives}
.nodeset v(xcompl.xcfirst.1)={0.127079 + 9.00054e-05*(vdd - 3.3) + 0.0352805*(vdd - 3.3)^2 + 0.0079607*nodeset_process + -0.0034462*nodeset_passives}
.nodeset v(xcompl.xcgain.1)={3.3 + 1*(vdd - 3.3)}
.nodeset v(xcompl.xrth.dt)={0}
.nodeset v(xcompr.diode)={0.730874 + 0.000200058*(vdd - 3.3) + -0.0909149*(vdd - 3.3)^2 + -0.075283*nodeset_process + 0.000457935*nodeset_passives}
.nodeset v(xcompr.first)={0.127069 + 9.50054e-05*(vdd - 3.3) + 0.0352686*(vdd - 3.3)^2 + 0.00796095*nodeset_process + -0.00344595*nodeset_passives}
.nodeset v(xcompr.gain)={3.3 + 1*(vdd - 3.3)}
.nodeset v(xcompr.high)={-1.14115e-09 + 3.11165e-09*(vdd - 3.3) + 3.89609e-07*(vdd - 3.3)^2 + 3.31224e-08*nodeset_process}
.nodeset v(xcompr.hp1)={3.28131 + 1*(vdd - 3.3) + -0.00357147*(vdd - 3.3)^2 + -0.00104987*nodeset_process + -1.28974e-07*nodeset_passives}
.nodeset v(xcompr.hp2)={3.26029 + 1*(vdd - 3.3) + -0.00750009*(vdd - 3.3)^2 + -0.00224972*nodeset_process + -2.75694e-07*nodeset_passives}
.nodeset v(xcompr.hp3)={3.23589 + 0.99995*(vdd - 3.3) + -0.0122382*(vdd - 3.3)^2 + -0.0036596*nodeset_process + -4.46665e-07*nodeset_passives}
.nodeset v(xcompr.hp4)={3.20594 + 1*(vdd - 3.3) + -0.018274*(vdd - 3.3)^2 + -0.00548432*nodeset_process + -6.65365e-07*nodeset_passives}
.nodeset v(xcompr.hp5)={3.16427 + 1*(vdd - 3.3) + -0.0269645*(vdd - 3.3)^2 + -0.00818399*nodeset_process + -9.81051e-07*nodeset_passives}
.nodeset v(xcompr.href)={0.595267 + 1.50747e-05*(vdd - 3.3) + -0.120852*(vdd - 3.3)^2 + -0.081719*nodeset_process + -3.5008e-06*nodeset_passives}
.nodeset v(xcompr.low)={3.3 + 1*(vdd - 3.3)}
.nodeset v(xcompr.na)={0.0469776 + 3.1501e-05*(vdd - 3.3) + 0.00822149*(vdd - 3.3)^2 + 0.00186061*nodeset_process + 7.32378e-05*nodeset_passives}
.nodeset v(xcompr.ny)={0.0417176 + 3.10009e-05*(vdd - 3.3) + 0.00826963*(vdd - 3.3)^2 + 0.0019666*nodeset_process + -0.00042275*nodeset_passives}
.nodeset v(xcompr.steer)={0.181018 + 0.000150002*(vdd - 3.3) + 0.0169546*(vdd - 3.3)^2 + 0.0172834*nodeset_process + 0.000364615*nodeset_passives}
.nodeset v(xcompr.tail)={2.15916 + 0.000100169*(vdd - 3.3) + -0.127085*(vdd - 3.3)^2 + -0.0927009*nodeset_process + 0.00030584*nodeset_passives}
.nodeset v(xcompr.xcfirst.1)={0.127069 + 9.50054e-05*(vdd - 3.3) + 0.0352686*(vdd - 3.3)^2 + 0.00796095*nodeset_process + -0.00344595*nodeset_passives}
.nodeset v(xcompr.xcgain.1)={3.3 + 1*(vdd - 3.3)}
.nodeset v(xcompr.xrth.dt)={0}
.nodeset v(xcore.a)={0.949583 + 0.000280039*(vdd - 3.3) + -0.0450747*(vdd - 3.3)^2 + -0.0659545*nodeset_process + -1.05274e-06*nodeset_passives}
.nodeset v(xcore.divider1)={1.39998}
.nodeset v(xcore.divider2)={1.39999}
.nodeset v(xcore.mna1)={0.239384 + 0.000135001*(vdd - 3.3) + 0.0439851*(vdd - 3.3)^2 + 0.00992606*nodeset_process + 1.44361e-06*nodeset_passives}
.nodeset v(xcore.mna10)={0.0527774 + 3.19992e-05*(vdd - 3.3) + 0.0100169*(vdd - 3.3)^2 + 0.00228041*nodeset_process + 3.38905e-07*nodeset_passives}
.nodeset v(xcore.mna11)={0.0411056 + 2.49992e-05*(vdd - 3.3) + 0.00783*(vdd - 3.3)^2 + 0.00178768*nodeset_process + 2.65489e-07*nodeset_passives}
.nodeset v(xcore.mna12)={0.0300689 + 1.84986e-05*(vdd - 3.3) + 0.00574628*(vdd - 3.3)^2 + 0.00131591*nodeset_process + 1.95273e-07*nodeset_passives}
.nodeset v(xcore.mna13)={0.0195823 + 1.19997e-05*(vdd - 3.3) + 0.00375423*(vdd - 3.3)^2 + 0.000862222*nodeset_process + 1.27849e-07*nodeset_passives}
.nodeset v(xcore.mna14)={0.00957774 + 5.84979e-06*(vdd - 3.3) + 0.0018421*(vdd - 3.3)^2 + 0.000424217*nodeset_process + 6.28472e-08*nodeset_passives}
.nodeset v(xcore.mna2)={0.198191 + 0.000114995*(vdd - 3.3) + 0.0364017*(vdd - 3.3)^2 + 0.0081473*nodeset_process + 1.20066e-06*nodeset_passives}
.nodeset v(xcore.mna3)={0.169168 + 9.99936e-05*(vdd - 3.3) + 0.0311731*(vdd - 3.3)^2 + 0.00697047*nodeset_process + 1.03294e-06*nodeset_passives}
.nodeset v(xcore.mna4)={0.145877 + 8.50012e-05*(vdd - 3.3) + 0.0270028*(vdd - 3.3)^2 + 0.0060451*nodeset_process + 8.98145e-07*nodeset_passives}
.nodeset v(xcore.mna5)={0.126049 + 7.49966e-05*(vdd - 3.3) + 0.0234372*(vdd - 3.3)^2 + 0.00525872*nodeset_process + 7.82244e-07*nodeset_passives}
.nodeset v(xcore.mna6)={0.108589 + 6.49949e-05*(vdd - 3.3) + 0.0202836*(vdd - 3.3)^2 + 0.00456232*nodeset_process + 6.78989e-07*nodeset_passives}
.nodeset v(xcore.mna7)={0.0928687 + 5.5499e-05*(vdd - 3.3) + 0.0174209*(vdd - 3.3)^2 + 0.00393037*nodeset_process + 5.84943e-07*nodeset_passives}
.nodeset v(xcore.mna8)={0.0784925 + 4.74979e-05*(vdd - 3.3) + 0.0147845*(vdd - 3.3)^2 + 0.0033455*nodeset_process + 4.97748e-07*nodeset_passives}
.nodeset v(xcore.mna9)={0.0651925 + 3.94986e-05*(vdd - 3.3) + 0.0123279*(vdd - 3.3)^2 + 0.00279793*nodeset_process + 4.16074e-07*nodeset_passives}
.nodeset v(xcore.mnx1)={0.239364 + 0.000134998*(vdd - 3.3) + 0.0440029*(vdd - 3.3)^2 + 0.00992756*nodeset_process + 1.44379e-06*nodeset_passives}
.nodeset v(xcore.mnx10)={0.0527758 + 3.19989e-05*(vdd - 3.3) + 0.0100169*(vdd - 3.3)^2 + 0.00228051*nodeset_process + 3.38917e-07*nodeset_passives}
.nodeset v(xcore.mnx11)={0.0411044 + 2.49992e-05*(vdd - 3.3) + 0.00783*(vdd - 3.3)^2 + 0.00178778*nodeset_process + 2.65499e-07*nodeset_passives}
.nodeset v(xcore.mnx12)={0.030068 + 1.80007e-05*(vdd - 3.3) + 0.00574711*(vdd - 3.3)^2 + 0.00131615*nodeset_process + 1.95303e-07*nodeset_passives}
.nodeset v(xcore.mnx13)={0.0195817 + 1.19994e-05*(vdd - 3.3) + 0.00375435*(vdd - 3.3)^2 + 0.000862272*nodeset_process + 1.27852e-07*nodeset_passives}
.nodeset v(xcore.mnx14)={0.00957748 + 5.85012e-06*(vdd - 3.3) + 0.00184234*(vdd - 3.3)^2 + 0.000424257*nodeset_process + 6.28542e-08*nodeset_passives}
.nodeset v(xcore.mnx2)={0.198179 + 0.000114995*(vdd - 3.3) + 0.0364076*(vdd - 3.3)^2 + 0.0081478*nodeset_process + 1.20079e-06*nodeset_passives}
.nodeset v(xcore.mnx3)={0.16916 + 9.99966e-05*(vdd - 3.3) + 0.0311731*(vdd - 3.3)^2 + 0.00697147*nodeset_process + 1.03307e-06*nodeset_passives}
.nodeset v(xcore.mnx4)={0.14587 + 8.99863e-05*(vdd - 3.3) + 0.0270063*(vdd - 3.3)^2 + 0.00604461*nodeset_process + 8.98121e-07*nodeset_passives}
.nodeset v(xcore.mnx5)={0.126044 + 7.49996e-05*(vdd - 3.3) + 0.0234432*(vdd - 3.3)^2 + 0.00525922*nodeset_process + 7.82344e-07*nodeset_passives}
.nodeset v(xcore.mnx6)={0.108585 + 6.49979e-05*(vdd - 3.3) + 0.0202896*(vdd - 3.3)^2 + 0.00456282*nodeset_process + 6.79089e-07*nodeset_passives}
.nodeset v(xcore.mnx7)={0.0928655 + 5.54996e-05*(vdd - 3.3) + 0.017422*(vdd - 3.3)^2 + 0.00393067*nodeset_process + 5.84978e-07*nodeset_passives}
.nodeset v(xcore.mnx8)={0.0784899 + 4.74979e-05*(vdd - 3.3) + 0.0147857*(vdd - 3.3)^2 + 0.0033457*nodeset_process + 4.97776e-07*nodeset_passives}
.nodeset v(xcore.mnx9)={0.0651904 + 3.90001e-05*(vdd - 3.3) + 0.0123277*(vdd - 3.3)^2 + 0.00279823*nodeset_process + 4.16109e-07*nodeset_passives}
.nodeset v(xcore.moa1)={0.143945 + 6.00032e-05*(vdd - 3.3) + 0.0299528*(vdd - 3.3)^2 + 0.00693152*nodeset_process + 4.80554e-07*nodeset_passives}
.nodeset v(xcore.moa2)={0.0813548 + 3.59968e-05*(vdd - 3.3) + 0.0172276*(vdd - 3.3)^2 + 0.00399753*nodeset_process + 4.68036e-07*nodeset_passives}
.nodeset v(xcore.moa3)={0.0364163 + 1.64981e-05*(vdd - 3.3) + 0.0078219*(vdd - 3.3)^2 + 0.00182634*nodeset_process + 2.09476e-07*nodeset_passives}
.nodeset v(xcore.mob1)={0.143945 + 6.00032e-05*(vdd - 3.3) + 0.0299528*(vdd - 3.3)^2 + 0.00693152*nodeset_process + 4.80554e-07*nodeset_passives}
.nodeset v(xcore.mob2)={0.0813548 + 3.59968e-05*(vdd - 3.3) + 0.0172276*(vdd - 3.3)^2 + 0.00399753*nodeset_process + 4.68036e-07*nodeset_passives}
.nodeset v(xcore.mob3)={0.0364163 + 1.64981e-05*(vdd - 3.3) + 0.0078219*(vdd - 3.3)^2 + 0.00182634*nodeset_process + 2.09476e-07*nodeset_passives}
.nodeset v(xcore.tap)={1.39999}
.nodeset v(xcore.x)={0.928565 + 0.000200034*(vdd - 3.3) + -0.0378616*(vdd - 3.3)^2 + -0.0636137*nodeset_process + -1.35083e-06*nodeset_passives}
.nodeset v(xcore.xcc.1)={0.928565 + 0.000200034*(vdd - 3.3) + -0.0378616*(vdd - 3.3)^2 + -0.0636137*nodeset_process + -1.35083e-06*nodeset_passives}
.nodeset v(xcore.xr1.dt)={0}
.nodeset v(xcore.xr2a.dt)={0}
.nodeset v(xcore.xr2b.dt)={0}
.nodeset v(xcore.xr2c.dt)={0}
.nodeset v(xcore.xrz.dt)={0}
.nodeset v(xcore.zero)={0.928565 + 0.000200034*(vdd - 3.3) + -0.0378616*(vdd - 3.3)^2 + -0.0636137*nodeset_process + -1.35083e-06*nodeset_passives}
.nodeset v(xdda.xcore.a)={0.949578 + 0.000285028*(vdd - 3.3) + -0.0450961*(vdd - 3.3)^2 + -0.0659535*nodeset_process + -1.05282e-06*nodeset_passives}
.nodeset v(xdda.xcore.divider1)={1.44139 + -2.98356e-08*(vdd - 3.3) + -0.000119036*(vdd - 3.3)^2 + -7.74863e-05*nodeset_process + 2.49525e-06*nodeset_passives}
.nodeset v(xdda.xcore.divider2)={1.44139 + -2.98386e-08*(vdd - 3.3) + -1.78518e-08*(vdd - 3.3)^2 + -7.74866e-05*nodeset_process + 2.4955e-06*nodeset_passives}
.nodeset v(xdda.xcore.mna1)={0.239381 + 0.000139989*(vdd - 3.3) + 0.0439815*(vdd - 3.3)^2 + 0.00992556*nodeset_process + 1.44351e-06*nodeset_passives}
.nodeset v(xdda.xcore.mna10)={0.0527768 + 3.24992e-05*(vdd - 3.3) + 0.0100154*(vdd - 3.3)^2 + 0.00228046*nodeset_process + 3.38902e-07*nodeset_passives}
.nodeset v(xdda.xcore.mna11)={0.0411052 + 2.54992e-05*(vdd - 3.3) + 0.00782846*(vdd - 3.3)^2 + 0.00178773*nodeset_process + 2.65489e-07*nodeset_passives}
.nodeset v(xdda.xcore.mna12)={0.0300685 + 1.84998e-05*(vdd - 3.3) + 0.00574628*(vdd - 3.3)^2 + 0.001316*nodeset_process + 1.95283e-07*nodeset_passives}
.nodeset v(xdda.xcore.mna13)={0.019582 + 1.20003e-05*(vdd - 3.3) + 0.00375482*(vdd - 3.3)^2 + 0.000862272*nodeset_process + 1.27852e-07*nodeset_passives}
.nodeset v(xdda.xcore.mna14)={0.00957762 + 5.99979e-06*(vdd - 3.3) + 0.00184195*(vdd - 3.3)^2 + 0.000424212*nodeset_process + 6.28464e-08*nodeset_passives}
.nodeset v(xdda.xcore.mna2)={0.198188 + 0.000115004*(vdd - 3.3) + 0.0364017*(vdd - 3.3)^2 + 0.0081483*nodeset_process + 1.20076e-06*nodeset_passives}
.nodeset v(xdda.xcore.mna3)={0.169166 + 0.000100003*(vdd - 3.3) + 0.0311731*(vdd - 3.3)^2 + 0.00697147*nodeset_process + 1.03302e-06*nodeset_passives}
.nodeset v(xdda.xcore.mna4)={0.145875 + 8.50072e-05*(vdd - 3.3) + 0.0270028*(vdd - 3.3)^2 + 0.0060461*nodeset_process + 8.9822e-07*nodeset_passives}
.nodeset v(xdda.xcore.mna5)={0.126048 + 7.50026e-05*(vdd - 3.3) + 0.0234384*(vdd - 3.3)^2 + 0.00525922*nodeset_process + 7.82318e-07*nodeset_passives}
.nodeset v(xdda.xcore.mna6)={0.108588 + 6.50008e-05*(vdd - 3.3) + 0.0202777*(vdd - 3.3)^2 + 0.00456282*nodeset_process + 6.79039e-07*nodeset_passives}
.nodeset v(xdda.xcore.mna7)={0.0928676 + 5.69978e-05*(vdd - 3.3) + 0.0174188*(vdd - 3.3)^2 + 0.00393032*nodeset_process + 5.84923e-07*nodeset_passives}
.nodeset v(xdda.xcore.mna8)={0.0784916 + 4.84973e-05*(vdd - 3.3) + 0.0147833*(vdd - 3.3)^2 + 0.0033455*nodeset_process + 4.97738e-07*nodeset_passives}
.nodeset v(xdda.xcore.mna9)={0.0651916 + 3.99992e-05*(vdd - 3.3) + 0.0123265*(vdd - 3.3)^2 + 0.00279803*nodeset_process + 4.16077e-07*nodeset_passives}
.nodeset v(xdda.xcore.mnx1)={0.239361 + 0.000139989*(vdd - 3.3) + 0.0439887*(vdd - 3.3)^2 + 0.00992656*nodeset_process + 1.44369e-06*nodeset_passives}
.nodeset v(xdda.xcore.mnx10)={0.0527752 + 3.24992e-05*(vdd - 3.3) + 0.0100166*(vdd - 3.3)^2 + 0.00228056*nodeset_process + 3.38917e-07*nodeset_passives}
.nodeset v(xdda.xcore.mnx11)={0.0411039 + 2.50007e-05*(vdd - 3.3) + 0.00782941*(vdd - 3.3)^2 + 0.00178793*nodeset_process + 2.65512e-07*nodeset_passives}
.nodeset v(xdda.xcore.mnx12)={0.0300677 + 1.85001e-05*(vdd - 3.3) + 0.00574628*(vdd - 3.3)^2 + 0.0013161*nodeset_process + 1.95296e-07*nodeset_passives}
.nodeset v(xdda.xcore.mnx13)={0.0195815 + 1.20003e-05*(vdd - 3.3) + 0.00375423*(vdd - 3.3)^2 + 0.000862322*nodeset_process + 1.27859e-07*nodeset_passives}
.nodeset v(xdda.xcore.mnx14)={0.00957735 + 5.94997e-06*(vdd - 3.3) + 0.00184228*(vdd - 3.3)^2 + 0.000424262*nodeset_process + 6.28519e-08*nodeset_passives}
.nodeset v(xdda.xcore.mnx2)={0.198177 + 0.000119986*(vdd - 3.3) + 0.0363993*(vdd - 3.3)^2 + 0.0081473*nodeset_process + 1.20071e-06*nodeset_passives}
.nodeset v(xdda.xcore.mnx3)={0.169158 + 0.000104979*(vdd - 3.3) + 0.0311814*(vdd - 3.3)^2 + 0.00696997*nodeset_process + 1.03289e-06*nodeset_passives}
.nodeset v(xdda.xcore.mnx4)={0.145868 + 8.99893e-05*(vdd - 3.3) + 0.0270063*(vdd - 3.3)^2 + 0.00604461*nodeset_process + 8.98096e-07*nodeset_passives}
.nodeset v(xdda.xcore.mnx5)={0.126043 + 7.50056e-05*(vdd - 3.3) + 0.0234444*(vdd - 3.3)^2 + 0.00525972*nodeset_process + 7.82393e-07*nodeset_passives}
.nodeset v(xdda.xcore.mnx6)={0.108584 + 6.50038e-05*(vdd - 3.3) + 0.0202836*(vdd - 3.3)^2 + 0.00456332*nodeset_process + 6.79139e-07*nodeset_passives}
.nodeset v(xdda.xcore.mnx7)={0.0928643 + 5.69975e-05*(vdd - 3.3) + 0.01742*(vdd - 3.3)^2 + 0.00393052*nodeset_process + 5.84946e-07*nodeset_passives}
.nodeset v(xdda.xcore.mnx8)={0.078489 + 4.79991e-05*(vdd - 3.3) + 0.0147842*(vdd - 3.3)^2 + 0.00334585*nodeset_process + 4.97783e-07*nodeset_passives}
.nodeset v(xdda.xcore.mnx9)={0.0651896 + 3.99995e-05*(vdd - 3.3) + 0.012327*(vdd - 3.3)^2 + 0.00279823*nodeset_process + 4.16107e-07*nodeset_passives}
.nodeset v(xdda.xcore.moa1)={0.14396 + 6.00062e-05*(vdd - 3.3) + 0.0299468*(vdd - 3.3)^2 + 0.00693152*nodeset_process + 9.80479e-07*nodeset_passives}
.nodeset v(xdda.xcore.moa2)={0.08136 + 3.64983e-05*(vdd - 3.3) + 0.0172267*(vdd - 3.3)^2 + 0.00399743*nodeset_process + 4.68024e-07*nodeset_passives}
.nodeset v(xdda.xcore.moa3)={0.036418 + 1.64993e-05*(vdd - 3.3) + 0.0078219*(vdd - 3.3)^2 + 0.00182634*nodeset_process + 2.09473e-07*nodeset_passives}
.nodeset v(xdda.xcore.mob1)={0.14396 + 6.00062e-05*(vdd - 3.3) + 0.0299468*(vdd - 3.3)^2 + 0.00693152*nodeset_process + 9.80479e-07*nodeset_passives}
.nodeset v(xdda.xcore.mob2)={0.08136 + 3.64983e-05*(vdd - 3.3) + 0.0172267*(vdd - 3.3)^2 + 0.00399743*nodeset_process + 4.68024e-07*nodeset_passives}
.nodeset v(xdda.xcore.mob3)={0.036418 + 1.64993e-05*(vdd - 3.3) + 0.0078219*(vdd - 3.3)^2 + 0.00182634*nodeset_process + 2.09473e-07*nodeset_passives}
.nodeset v(xdda.xcore.tap)={1.4414 + -2.98356e-08*(vdd - 3.3) + -0.000119036*(vdd - 3.3)^2 + -7.74863e-05*nodeset_process + 2.49525e-06*nodeset_passives}
.nodeset v(xdda.xcore.x)={0.928539 + 0.000205031*(vdd - 3.3) + -0.0378652*(vdd - 3.3)^2 + -0.0636144*nodeset_process + -1.60096e-06*nodeset_passives}
.nodeset v(xdda.xcore.xcc.1)={0.928539 + 0.000205031*(vdd - 3.3) + -0.0378652*(vdd - 3.3)^2 + -0.0636144*nodeset_process + -1.60096e-06*nodeset_passives}
.nodeset v(xdda.xcore.xr1.dt)={0}
.nodeset v(xdda.xcore.xr2a.dt)={0}
.nodeset v(xdda.xcore.xr2b.dt)={0}
.nodeset v(xdda.xcore.xr2c.dt)={0}
.nodeset v(xdda.xcore.xrz.dt)={0}
.nodeset v(xdda.xcore.zero)={0.928539 + 0.000205031*(vdd - 3.3) + -0.0378652*(vdd - 3.3)^2 + -0.0636144*nodeset_process + -1.60096e-06*nodeset_passives}
.nodeset v(xddar.xcore.a)={0.949578 + 0.000285028*(vdd - 3.3) + -0.0450961*(vdd - 3.3)^2 + -0.0659535*nodeset_process + -1.05282e-06*nodeset_passives}
.nodeset v(xddar.xcore.divider1)={1.44139 + -2.98356e-08*(vdd - 3.3) + -0.000119036*(vdd - 3.3)^2 + -7.74863e-05*nodeset_process + 2.49525e-06*nodeset_passives}
.nodeset v(xddar.xcore.divider2)={1.44139 + -2.98386e-08*(vdd - 3.3) + -1.78518e-08*(vdd - 3.3)^2 + -7.74866e-05*nodeset_process + 2.4955e-06*nodeset_passives}
.nodeset v(xddar.xcore.mna1)={0.239381 + 0.000139989*(vdd - 3.3) + 0.0439815*(vdd - 3.3)^2 + 0.00992556*nodeset_process + 1.44351e-06*nodeset_passives}
.nodeset v(xddar.xcore.mna10)={0.0527768 + 3.24992e-05*(vdd - 3.3) + 0.0100154*(vdd - 3.3)^2 + 0.00228046*nodeset_process + 3.38902e-07*nodeset_passives}
.nodeset v(xddar.xcore.mna11)={0.0411052 + 2.54992e-05*(vdd - 3.3) + 0.00782846*(vdd - 3.3)^2 + 0.00178773*nodeset_process + 2.65489e-07*nodeset_passives}
.nodeset v(xddar.xcore.mna12)={0.0300685 + 1.84998e-05*(vdd - 3.3) + 0.00574628*(vdd - 3.3)^2 + 0.001316*nodeset_process + 1.95283e-07*nodeset_passives}
.nodeset v(xddar.xcore.mna13)={0.019582 + 1.20003e-05*(vdd - 3.3) + 0.00375482*(vdd - 3.3)^2 + 0.000862272*nodeset_process + 1.27852e-07*nodeset_passives}
.nodeset v(xddar.xcore.mna14)={0.00957762 + 5.99979e-06*(vdd - 3.3) + 0.00184195*(vdd - 3.3)^2 + 0.000424212*nodeset_process + 6.28464e-08*nodeset_passives}
.nodeset v(xddar.xcore.mna2)={0.198188 + 0.000115004*(vdd - 3.3) + 0.0364017*(vdd - 3.3)^2 + 0.0081483*nodeset_process + 1.20076e-06*nodeset_passives}
.nodeset v(xddar.xcore.mna3)={0.169166 + 0.000100003*(vdd - 3.3) + 0.0311731*(vdd - 3.3)^2 + 0.00697147*nodeset_process + 1.03302e-06*nodeset_passives}
.nodeset v(xddar.xcore.mna4)={0.145875 + 8.50072e-05*(vdd - 3.3) + 0.0270028*(vdd - 3.3)^2 + 0.0060461*nodeset_process + 8.9822e-07*nodeset_passives}
.nodeset v(xddar.xcore.mna5)={0.126048 + 7.50026e-05*(vdd - 3.3) + 0.0234384*(vdd - 3.3)^2 + 0.00525922*nodeset_process + 7.82318e-07*nodeset_passives}
.nodeset v(xddar.xcore.mna6)={0.108588 + 6.50008e-05*(vdd - 3.3) + 0.0202777*(vdd - 3.3)^2 + 0.00456282*nodeset_process + 6.79039e-07*nodeset_passives}
.nodeset v(xddar.xcore.mna7)={0.0928676 + 5.69978e-05*(vdd - 3.3) + 0.0174188*(vdd - 3.3)^2 + 0.00393032*nodeset_process + 5.84923e-07*nodeset_passives}
.nodeset v(xddar.xcore.mna8)={0.0784916 + 4.84973e-05*(vdd - 3.3) + 0.0147833*(vdd - 3.3)^2 + 0.0033455*nodeset_process + 4.97738e-07*nodeset_passives}
.nodeset v(xddar.xcore.mna9)={0.0651916 + 3.99992e-05*(vdd - 3.3) + 0.0123265*(vdd - 3.3)^2 + 0.00279803*nodeset_process + 4.16077e-07*nodeset_passives}
.nodeset v(xddar.xcore.mnx1)={0.239361 + 0.000139989*(vdd - 3.3) + 0.0439887*(vdd - 3.3)^2 + 0.00992656*nodeset_process + 1.44369e-06*nodeset_passives}
.nodeset v(xddar.xcore.mnx10)={0.0527752 + 3.24992e-05*(vdd - 3.3) + 0.0100166*(vdd - 3.3)^2 + 0.00228056*nodeset_process + 3.38917e-07*nodeset_passives}
.nodeset v(xddar.xcore.mnx11)={0.0411039 + 2.50007e-05*(vdd - 3.3) + 0.00782941*(vdd - 3.3)^2 + 0.00178793*nodeset_process + 2.65512e-07*nodeset_passives}
.nodeset v(xddar.xcore.mnx12)={0.0300677 + 1.85001e-05*(vdd - 3.3) + 0.00574628*(vdd - 3.3)^2 + 0.0013161*nodeset_process + 1.95296e-07*nodeset_passives}
.nodeset v(xddar.xcore.mnx13)={0.0195815 + 1.20003e-05*(vdd - 3.3) + 0.00375423*(vdd - 3.3)^2 + 0.000862322*nodeset_process + 1.27859e-07*nodeset_passives}
.nodeset v(xddar.xcore.mnx14)={0.00957735 + 5.94997e-06*(vdd - 3.3) + 0.00184228*(vdd - 3.3)^2 + 0.000424262*nodeset_process + 6.28519e-08*nodeset_passives}
.nodeset v(xddar.xcore.mnx2)={0.198177 + 0.000119986*(vdd - 3.3) + 0.0363993*(vdd - 3.3)^2 + 0.0081473*nodeset_process + 1.20071e-06*nodeset_passives}
.nodeset v(xddar.xcore.mnx3)={0.169158 + 0.000104979*(vdd - 3.3) + 0.0311814*(vdd - 3.3)^2 + 0.00696997*nodeset_process + 1.03289e-06*nodeset_passives}
.nodeset v(xddar.xcore.mnx4)={0.145868 + 8.99893e-05*(vdd - 3.3) + 0.0270063*(vdd - 3.3)^2 + 0.00604461*nodeset_process + 8.98096e-07*nodeset_passives}
.nodeset v(xddar.xcore.mnx5)={0.126043 + 7.50056e-05*(vdd - 3.3) + 0.0234444*(vdd - 3.3)^2 + 0.00525972*nodeset_process + 7.82393e-07*nodeset_passives}
.nodeset v(xddar.xcore.mnx6)={0.108584 + 6.50038e-05*(vdd - 3.3) + 0.0202836*(vdd - 3.3)^2 + 0.00456332*nodeset_process + 6.79139e-07*nodeset_passives}
.nodeset v(xddar.xcore.mnx7)={0.0928643 + 5.69975e-05*(vdd - 3.3) + 0.01742*(vdd - 3.3)^2 + 0.00393052*nodeset_process + 5.84946e-07*nodeset_passives}
.nodeset v(xddar.xcore.mnx8)={0.078489 + 4.79991e-05*(vdd - 3.3) + 0.0147842*(vdd - 3.3)^2 + 0.00334585*nodeset_process + 4.97783e-07*nodeset_passives}
.nodeset v(xddar.xcore.mnx9)={0.0651896 + 3.99995e-05*(vdd - 3.3) + 0.012327*(vdd - 3.3)^2 + 0.00279823*nodeset_process + 4.16107e-07*nodeset_passives}
.nodeset v(xddar.xcore.moa1)={0.14396 + 6.00062e-05*(vdd - 3.3) + 0.0299468*(vdd - 3.3)^2 + 0.00693152*nodeset_process + 9.80479e-07*nodeset_passives}
.nodeset v(xddar.xcore.moa2)={0.08136 + 3.64983e-05*(vdd - 3.3) + 0.0172267*(vdd - 3.3)^2 + 0.00399743*nodeset_process + 4.68024e-07*nodeset_passives}
.nodeset v(xddar.xcore.moa3)={0.036418 + 1.64993e-05*(vdd - 3.3) + 0.0078219*(vdd - 3.3)^2 + 0.00182634*nodeset_process + 2.09473e-07*nodeset_passives}
.nodeset v(xddar.xcore.mob1)={0.14396 + 6.00062e-05*(vdd - 3.3) + 0.0299468*(vdd - 3.3)^2 + 0.00693152*nodeset_process + 9.80479e-07*nodeset_passives}
.nodeset v(xddar.xcore.mob2)={0.08136 + 3.64983e-05*(vdd - 3.3) + 0.0172267*(vdd - 3.3)^2 + 0.00399743*nodeset_process + 4.68024e-07*nodeset_passives}
.nodeset v(xddar.xcore.mob3)={0.036418 + 1.64993e-05*(vdd - 3.3) + 0.0078219*(vdd - 3.3)^2 + 0.00182634*nodeset_process + 2.09473e-07*nodeset_passives}
.nodeset v(xddar.xcore.tap)={1.4414 + -2.98356e-08*(vdd - 3.3) + -0.000119036*(vdd - 3.3)^2 + -7.74863e-05*nodeset_process + 2.49525e-06*nodeset_passives}
.nodeset v(xddar.xcore.x)={0.928539 + 0.000205031*(vdd - 3.3) + -0.0378652*(vdd - 3.3)^2 + -0.0636144*nodeset_process + -1.60096e-06*nodeset_passives}
.nodeset v(xddar.xcore.xcc.1)={0.928539 + 0.000205031*(vdd - 3.3) + -0.0378652*(vdd - 3.3)^2 + -0.0636144*nodeset_process + -1.60096e-06*nodeset_passives}
.nodeset v(xddar.xcore.xr1.dt)={0}
.nodeset v(xddar.xcore.xr2a.dt)={0}
.nodeset v(xddar.xcore.xr2b.dt)={0}
.nodeset v(xddar.xcore.xr2c.dt)={0}
.nodeset v(xddar.xcore.xrz.dt)={0}
.nodeset v(xddar.xcore.zero)={0.928539 + 0.000205031*(vdd - 3.3) + -0.0378652*(vdd - 3.3)^2 + -0.0636144*nodeset_process + -1.60096e-06*nodeset_passives}
