* Nodesets of the comparator bench, written by tools/make_nodesets.py --bench comparator; do not edit
* Each node is a parabola in the supply plus a term in the process and one in the passives, fitted
* by weighted least squares to its levels at the locked corners and at tt 0.1 V either side of 3.3 V,
* and at the crossings, whose temperatures it leaves out. Each threshold code adds a step that is a parabola in the supply.
* The process and the passives as numbers that the kit's corner sections set:
* nodeset_process is -1 at ss, 0 at tt, sf and fs, and +1 at ff; nodeset_passives is +1 at wcs,
* 0 at typ and -1 at bcs. Both need the kit's corner or mismatch sections, which set these parameters.
.param nodeset_process = {(2 - sg13g2_hv_nmos_toxo - sg13g2_hv_pmos_toxo)/0.08}
.param nodeset_passives = {(rsh_rppd - 260)/26}
.nodeset v(cbias)={2.34863 + 1*(vdd - 3.3) + 0.0701196*(vdd - 3.3)^2 + 0.0776379*nodeset_process + 2.14907e-06*nodeset_passives}
.nodeset v(cbiasd)={2.34863 + 1*(vdd - 3.3) + 0.0701196*(vdd - 3.3)^2 + 0.0776379*nodeset_process + 2.14907e-06*nodeset_passives}
.nodeset v(cvdd)={3.3 + 1*(vdd - 3.3)}
.nodeset v(dvdd)={3.3 + 1*(vdd - 3.3)}
.nodeset v(ibias)={2.45026 + 1*(vdd - 3.3) + 0.087858*(vdd - 3.3)^2 + 0.0820272*nodeset_process + 2.81169e-06*nodeset_passives}
.nodeset v(in)={1.43384 + -4.98206e-05*(vdd - 3.3) + -0.000392864*(vdd - 3.3)^2 + -3.75533e-05*nodeset_process + 0.000357499*nodeset_passives + (0.00699933 + 1.11111e-06*(vdd - 3.3) + 3.7037e-06*(vdd - 3.3)^2)*(th - 8)}
.nodeset v(inn1)={1.4}
.nodeset v(inp1)={1.399}
.nodeset v(instep)={1.396}
.nodeset v(ith)={1.44424 + -5.97997e-08*(vdd - 3.3) + -0.000297608*(vdd - 3.3)^2 + -1.74833e-05*nodeset_process + 0.000997501*nodeset_passives + (0.00779733 + -0.00025*(vdd - 3.3) + 1.11111e-05*(vdd - 3.3)^2)*(th - 8)}
.nodeset v(load)={3.3 + 1*(vdd - 3.3)}
.nodeset v(out)={-8.35961e-10 + 1.51513e-09*(vdd - 3.3) + 2.50157e-07*(vdd - 3.3)^2 + 2.13156e-08*nodeset_process}
.nodeset v(outd)={-8.35961e-10 + 1.51513e-09*(vdd - 3.3) + 2.50157e-07*(vdd - 3.3)^2 + 2.13156e-08*nodeset_process}
.nodeset v(ref)={1.4}
.nodeset v(step)={1.396}
.nodeset v(vcm)={1.43786 + -5.97519e-08*(vdd - 3.3) + -0.000416685*(vdd - 3.3)^2 + -5.49793e-05*nodeset_process + 0.000359997*nodeset_passives + (0.00699933 + -2.45752e-17*(vdd - 3.3) + 7.70988e-17*(vdd - 3.3)^2)*(th - 8)}
.nodeset v(vdd)={3.3 + 1*(vdd - 3.3)}
.nodeset v(xcomp.diode)={0.733739 + 0.000195067*(vdd - 3.3) + -0.090978*(vdd - 3.3)^2 + -0.0753629*nodeset_process + 0.000449429*nodeset_passives + (0.000565533 + -0.000221778*(vdd - 3.3) + 8.88889e-06*(vdd - 3.3)^2)*(th - 8)}
.nodeset v(xcomp.first)={0.110097 + 9.00004e-05*(vdd - 3.3) + 0.0310915*(vdd - 3.3)^2 + 0.00731153*nodeset_process + -0.00224703*nodeset_passives + (-0.00324089 + 0.000157289*(vdd - 3.3) + -0.000372222*(vdd - 3.3)^2)*(th - 8)}
.nodeset v(xcomp.gain)={3.3 + 1*(vdd - 3.3)}
.nodeset v(xcomp.high)={-1.14115e-09 + 3.11165e-09*(vdd - 3.3) + 3.89608e-07*(vdd - 3.3)^2 + 3.31223e-08*nodeset_process}
.nodeset v(xcomp.hp1)={3.28131 + 1*(vdd - 3.3) + -0.00357147*(vdd - 3.3)^2 + -0.00104987*nodeset_process + -1.28974e-07*nodeset_passives}
.nodeset v(xcomp.hp2)={3.26029 + 1*(vdd - 3.3) + -0.00750009*(vdd - 3.3)^2 + -0.00224972*nodeset_process + -2.75694e-07*nodeset_passives}
.nodeset v(xcomp.hp3)={3.23589 + 0.99995*(vdd - 3.3) + -0.0122382*(vdd - 3.3)^2 + -0.0036596*nodeset_process + -4.46665e-07*nodeset_passives}
.nodeset v(xcomp.hp4)={3.20594 + 1*(vdd - 3.3) + -0.018274*(vdd - 3.3)^2 + -0.00548432*nodeset_process + -6.65365e-07*nodeset_passives}
.nodeset v(xcomp.hp5)={3.16427 + 1*(vdd - 3.3) + -0.0269645*(vdd - 3.3)^2 + -0.00818399*nodeset_process + -9.81051e-07*nodeset_passives}
.nodeset v(xcomp.href)={0.595267 + 1.50747e-05*(vdd - 3.3) + -0.120852*(vdd - 3.3)^2 + -0.081719*nodeset_process + -3.5008e-06*nodeset_passives}
.nodeset v(xcomp.low)={3.3 + 1*(vdd - 3.3)}
.nodeset v(xcomp.na)={0.0474333 + 3.15011e-05*(vdd - 3.3) + 0.00819542*(vdd - 3.3)^2 + 0.00184279*nodeset_process + 7.19614e-05*nodeset_passives + (8.99867e-05 + -3.85111e-05*(vdd - 3.3) + -4.44444e-07*(vdd - 3.3)^2)*(th - 8)}
.nodeset v(xcomp.ny)={0.0391631 + 3.05011e-05*(vdd - 3.3) + 0.00835533*(vdd - 3.3)^2 + 0.00201415*nodeset_process + -0.000391195*nodeset_passives + (-0.000495913 + 0.000165644*(vdd - 3.3) + 1.7037e-06*(vdd - 3.3)^2)*(th - 8)}
.nodeset v(xcomp.steer)={0.183239 + 0.000149996*(vdd - 3.3) + 0.0168177*(vdd - 3.3)^2 + 0.0172061*nodeset_process + 0.000362858*nodeset_passives + (0.0005484 + -0.000184*(vdd - 3.3) + -8.14815e-06*(vdd - 3.3)^2)*(th - 8)}
.nodeset v(xcomp.tail)={2.15353 + 0.00014996*(vdd - 3.3) + -0.127466*(vdd - 3.3)^2 + -0.0926883*nodeset_process + 0.000658341*nodeset_passives + (0.007376 + -0.00011*(vdd - 3.3) + 3.7037e-06*(vdd - 3.3)^2)*(th - 8)}
.nodeset v(xcomp.xcfirst.1)={0.110097 + 9.00004e-05*(vdd - 3.3) + 0.0310915*(vdd - 3.3)^2 + 0.00731153*nodeset_process + -0.00224703*nodeset_passives + (-0.00324089 + 0.000157289*(vdd - 3.3) + -0.000372222*(vdd - 3.3)^2)*(th - 8)}
.nodeset v(xcomp.xcgain.1)={3.3 + 1*(vdd - 3.3)}
.nodeset v(xcomp.xrth.dt)={0}
.nodeset v(xdda.xcore.a)={0.949578 + 0.000280048*(vdd - 3.3) + -0.0450938*(vdd - 3.3)^2 + -0.0659517*nodeset_process + -1.30259e-06*nodeset_passives}
.nodeset v(xdda.xcore.divider1)={1.43484 + -2.98625e-08*(vdd - 3.3) + -0.000416667*(vdd - 3.3)^2 + -5.49885e-05*nodeset_process + 0.000359998*nodeset_passives + (0.00699933 + 1.11111e-06*(vdd - 3.3) + -3.7037e-06*(vdd - 3.3)^2)*(th - 8)}
.nodeset v(xdda.xcore.divider2)={1.43585 + -2.98625e-08*(vdd - 3.3) + -0.000416691*(vdd - 3.3)^2 + -5.49885e-05*nodeset_process + 0.000359998*nodeset_passives + (0.00699933 + 1.11111e-06*(vdd - 3.3) + 3.7037e-06*(vdd - 3.3)^2)*(th - 8)}
.nodeset v(xdda.xcore.mna1)={0.239382 + 0.000139989*(vdd - 3.3) + 0.0439827*(vdd - 3.3)^2 + 0.00992506*nodeset_process + 1.44349e-06*nodeset_passives}
.nodeset v(xdda.xcore.mna10)={0.0527768 + 3.24992e-05*(vdd - 3.3) + 0.0100166*(vdd - 3.3)^2 + 0.00228046*nodeset_process + 3.38902e-07*nodeset_passives}
.nodeset v(xdda.xcore.mna11)={0.0411052 + 2.54989e-05*(vdd - 3.3) + 0.00782905*(vdd - 3.3)^2 + 0.00178768*nodeset_process + 2.65484e-07*nodeset_passives}
.nodeset v(xdda.xcore.mna12)={0.0300686 + 1.84998e-05*(vdd - 3.3) + 0.00574628*(vdd - 3.3)^2 + 0.001316*nodeset_process + 1.95283e-07*nodeset_passives}
.nodeset v(xdda.xcore.mna13)={0.019582 + 1.24982e-05*(vdd - 3.3) + 0.00375399*(vdd - 3.3)^2 + 0.000862123*nodeset_process + 1.27837e-07*nodeset_passives}
.nodeset v(xdda.xcore.mna14)={0.00957763 + 5.94994e-06*(vdd - 3.3) + 0.00184191*(vdd - 3.3)^2 + 0.000424217*nodeset_process + 6.28494e-08*nodeset_passives}
.nodeset v(xdda.xcore.mna2)={0.198189 + 0.000115004*(vdd - 3.3) + 0.0364029*(vdd - 3.3)^2 + 0.0081478*nodeset_process + 1.20073e-06*nodeset_passives}
.nodeset v(xdda.xcore.mna3)={0.169166 + 0.000100003*(vdd - 3.3) + 0.0311731*(vdd - 3.3)^2 + 0.00697147*nodeset_process + 1.03302e-06*nodeset_passives}
.nodeset v(xdda.xcore.mna4)={0.145875 + 8.50042e-05*(vdd - 3.3) + 0.027004*(vdd - 3.3)^2 + 0.0060456*nodeset_process + 8.9817e-07*nodeset_passives}
.nodeset v(xdda.xcore.mna5)={0.126048 + 7.99847e-05*(vdd - 3.3) + 0.0234349*(vdd - 3.3)^2 + 0.00525772*nodeset_process + 7.82144e-07*nodeset_passives}
.nodeset v(xdda.xcore.mna6)={0.108588 + 6.50008e-05*(vdd - 3.3) + 0.0202777*(vdd - 3.3)^2 + 0.00456282*nodeset_process + 6.79039e-07*nodeset_passives}
.nodeset v(xdda.xcore.mna7)={0.0928677 + 5.69969e-05*(vdd - 3.3) + 0.0174194*(vdd - 3.3)^2 + 0.00393027*nodeset_process + 5.84911e-07*nodeset_passives}
.nodeset v(xdda.xcore.mna8)={0.0784916 + 4.79988e-05*(vdd - 3.3) + 0.0147831*(vdd - 3.3)^2 + 0.00334558*nodeset_process + 4.72753e-07*nodeset_passives}
.nodeset v(xdda.xcore.mna9)={0.0651917 + 3.99989e-05*(vdd - 3.3) + 0.0123265*(vdd - 3.3)^2 + 0.00279803*nodeset_process + 4.16077e-07*nodeset_passives}
.nodeset v(xdda.xcore.mnx1)={0.239362 + 0.000139989*(vdd - 3.3) + 0.0439946*(vdd - 3.3)^2 + 0.00992681*nodeset_process + 1.19371e-06*nodeset_passives}
.nodeset v(xdda.xcore.mnx10)={0.0527753 + 3.24989e-05*(vdd - 3.3) + 0.0100166*(vdd - 3.3)^2 + 0.00228056*nodeset_process + 3.38917e-07*nodeset_passives}
.nodeset v(xdda.xcore.mnx11)={0.041104 + 2.50007e-05*(vdd - 3.3) + 0.00782941*(vdd - 3.3)^2 + 0.00178793*nodeset_process + 2.65512e-07*nodeset_passives}
.nodeset v(xdda.xcore.mnx12)={0.0300677 + 1.8998e-05*(vdd - 3.3) + 0.00574652*(vdd - 3.3)^2 + 0.00131591*nodeset_process + 1.95276e-07*nodeset_passives}
.nodeset v(xdda.xcore.mnx13)={0.0195815 + 1.20003e-05*(vdd - 3.3) + 0.00375482*(vdd - 3.3)^2 + 0.000862372*nodeset_process + 1.27859e-07*nodeset_passives}
.nodeset v(xdda.xcore.mnx14)={0.00957738 + 5.94991e-06*(vdd - 3.3) + 0.0018421*(vdd - 3.3)^2 + 0.000424247*nodeset_process + 6.28527e-08*nodeset_passives}
.nodeset v(xdda.xcore.mnx2)={0.198178 + 0.000115004*(vdd - 3.3) + 0.0364029*(vdd - 3.3)^2 + 0.0081488*nodeset_process + 1.20086e-06*nodeset_passives}
.nodeset v(xdda.xcore.mnx3)={0.169158 + 0.000100003*(vdd - 3.3) + 0.031179*(vdd - 3.3)^2 + 0.00697197*nodeset_process + 1.03312e-06*nodeset_passives}
.nodeset v(xdda.xcore.mnx4)={0.145869 + 8.50072e-05*(vdd - 3.3) + 0.027004*(vdd - 3.3)^2 + 0.0060466*nodeset_process + 8.98295e-07*nodeset_passives}
.nodeset v(xdda.xcore.mnx5)={0.126043 + 7.50026e-05*(vdd - 3.3) + 0.0234372*(vdd - 3.3)^2 + 0.00525972*nodeset_process + 7.82368e-07*nodeset_passives}
.nodeset v(xdda.xcore.mnx6)={0.108584 + 6.50008e-05*(vdd - 3.3) + 0.0202836*(vdd - 3.3)^2 + 0.00456332*nodeset_process + 6.79114e-07*nodeset_passives}
.nodeset v(xdda.xcore.mnx7)={0.0928646 + 5.64987e-05*(vdd - 3.3) + 0.0174209*(vdd - 3.3)^2 + 0.00393064*nodeset_process + 5.59976e-07*nodeset_passives}
.nodeset v(xdda.xcore.mnx8)={0.0784892 + 4.79991e-05*(vdd - 3.3) + 0.0147837*(vdd - 3.3)^2 + 0.0033458*nodeset_process + 4.47783e-07*nodeset_passives}
.nodeset v(xdda.xcore.mnx9)={0.0651898 + 3.95004e-05*(vdd - 3.3) + 0.0123267*(vdd - 3.3)^2 + 0.00279831*nodeset_process + 3.91112e-07*nodeset_passives}
.nodeset v(xdda.xcore.moa1)={0.144262 + 6.00062e-05*(vdd - 3.3) + 0.0300421*(vdd - 3.3)^2 + 0.00694252*nodeset_process + -3.00176e-05*nodeset_passives}
.nodeset v(xdda.xcore.moa2)={0.0815346 + 3.64974e-05*(vdd - 3.3) + 0.0172874*(vdd - 3.3)^2 + 0.00400456*nodeset_process + -1.75058e-05*nodeset_passives}
.nodeset v(xdda.xcore.moa3)={0.0364973 + 1.69969e-05*(vdd - 3.3) + 0.00785011*(vdd - 3.3)^2 + 0.00182969*nodeset_process + -7.88998e-06*nodeset_passives}
.nodeset v(xdda.xcore.mob1)={0.144262 + 6.00062e-05*(vdd - 3.3) + 0.0300421*(vdd - 3.3)^2 + 0.00694252*nodeset_process + -3.00176e-05*nodeset_passives}
.nodeset v(xdda.xcore.mob2)={0.0815346 + 3.64974e-05*(vdd - 3.3) + 0.0172874*(vdd - 3.3)^2 + 0.00400456*nodeset_process + -1.75058e-05*nodeset_passives}
.nodeset v(xdda.xcore.mob3)={0.0364973 + 1.69969e-05*(vdd - 3.3) + 0.00785011*(vdd - 3.3)^2 + 0.00182969*nodeset_process + -7.88998e-06*nodeset_passives}
.nodeset v(xdda.xcore.tap)={1.43685 + -0.000357161*(vdd - 3.3)^2 + -5.2498e-05*nodeset_process + 0.000357498*nodeset_passives + (0.00699933 + 1.11111e-06*(vdd - 3.3) + -3.7037e-06*(vdd - 3.3)^2)*(th - 8)}
.nodeset v(xdda.xcore.x)={0.929521 + 0.000205022*(vdd - 3.3) + -0.0375676*(vdd - 3.3)^2 + -0.0635892*nodeset_process + -0.000101346*nodeset_passives}
.nodeset v(xdda.xcore.xcc.1)={0.929521 + 0.000205022*(vdd - 3.3) + -0.0375676*(vdd - 3.3)^2 + -0.0635892*nodeset_process + -0.000101346*nodeset_passives}
.nodeset v(xdda.xcore.xr1.dt)={0}
.nodeset v(xdda.xcore.xr2a.dt)={0}
.nodeset v(xdda.xcore.xr2b.dt)={0}
.nodeset v(xdda.xcore.xr2c.dt)={0}
.nodeset v(xdda.xcore.xrz.dt)={0}
.nodeset v(xdda.xcore.zero)={0.929521 + 0.000205022*(vdd - 3.3) + -0.0375676*(vdd - 3.3)^2 + -0.0635892*nodeset_process + -0.000101346*nodeset_passives}
.nodeset v(xdelay.diode)={0.729133 + 0.00018507*(vdd - 3.3) + -0.0910732*(vdd - 3.3)^2 + -0.07526*nodeset_process + -2.56374e-06*nodeset_passives}
.nodeset v(xdelay.first)={0.142853 + 9.50101e-05*(vdd - 3.3) + 0.0350111*(vdd - 3.3)^2 + 0.00884334*nodeset_process + 1.15897e-06*nodeset_passives}
.nodeset v(xdelay.gain)={3.3 + 1*(vdd - 3.3)}
.nodeset v(xdelay.high)={-1.14116e-09 + 3.11165e-09*(vdd - 3.3) + 3.89609e-07*(vdd - 3.3)^2 + 3.31225e-08*nodeset_process}
.nodeset v(xdelay.hp1)={3.28131 + 1*(vdd - 3.3) + -0.00357147*(vdd - 3.3)^2 + -0.00104987*nodeset_process + -1.28974e-07*nodeset_passives}
.nodeset v(xdelay.hp2)={3.26029 + 1*(vdd - 3.3) + -0.00750009*(vdd - 3.3)^2 + -0.00224972*nodeset_process + -2.75694e-07*nodeset_passives}
.nodeset v(xdelay.hp3)={3.23589 + 0.99995*(vdd - 3.3) + -0.0122382*(vdd - 3.3)^2 + -0.0036596*nodeset_process + -4.46665e-07*nodeset_passives}
.nodeset v(xdelay.hp4)={3.20594 + 1*(vdd - 3.3) + -0.018274*(vdd - 3.3)^2 + -0.00548432*nodeset_process + -6.65365e-07*nodeset_passives}
.nodeset v(xdelay.hp5)={3.16427 + 1*(vdd - 3.3) + -0.0269645*(vdd - 3.3)^2 + -0.00818399*nodeset_process + -9.81051e-07*nodeset_passives}
.nodeset v(xdelay.href)={0.595267 + 1.50747e-05*(vdd - 3.3) + -0.120852*(vdd - 3.3)^2 + -0.081719*nodeset_process + -3.5008e-06*nodeset_passives}
.nodeset v(xdelay.low)={3.3 + 1*(vdd - 3.3)}
.nodeset v(xdelay.na)={0.0467015 + 3.00007e-05*(vdd - 3.3) + 0.00819745*(vdd - 3.3)^2 + 0.00186714*nodeset_process + 2.6327e-07*nodeset_passives}
.nodeset v(xdelay.ny)={0.0433576 + 2.95015e-05*(vdd - 3.3) + 0.00834829*(vdd - 3.3)^2 + 0.00195768*nodeset_process + 2.7335e-07*nodeset_passives}
.nodeset v(xdelay.steer)={0.179047 + 0.000140002*(vdd - 3.3) + 0.0168772*(vdd - 3.3)^2 + 0.0173099*nodeset_process + 6.18151e-07*nodeset_passives}
.nodeset v(xdelay.tail)={2.11262 + 0.00014996*(vdd - 3.3) + -0.127109*(vdd - 3.3)^2 + -0.0926608*nodeset_process + -4.15992e-06*nodeset_passives}
.nodeset v(xdelay.xcfirst.1)={0.142853 + 9.50101e-05*(vdd - 3.3) + 0.0350111*(vdd - 3.3)^2 + 0.00884334*nodeset_process + 1.15897e-06*nodeset_passives}
.nodeset v(xdelay.xcgain.1)={3.3 + 1*(vdd - 3.3)}
.nodeset v(xdelay.xrth.dt)={0}
