Bias block operating point and power-on pulse
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/bias.spice

.param vdd=3.3

* Supplies for the transient
* Power-up in 100 us, a dip to 1.8 V for 100 us at 3 ms, and a second
* power-up from 0 V at 6.7 ms. iref stays on through the dip.
vsupply vdd 0 dc {vdd} pwl(0 0 100u {vdd} 3m {vdd} 3.01m 1.8 3.11m 1.8 3.12m {vdd} 6.5m {vdd} 6.6m 0 6.7m 0 6.8m {vdd})
vload vddl 0 dc {vdd} pwl(0 0 100u {vdd} 3m {vdd} 3.01m 1.8 3.11m 1.8 3.12m {vdd} 6.5m {vdd} 6.6m 0 6.7m 0 6.8m {vdd})
iref vddl iref dc 1u pwl(0 0 100u 1u 6.5m 1u 6.6m 0 6.7m 0 6.8m 1u)

* Nominal codes through 1 kohm
vcode_hi hi 0 dc {vdd} pwl(0 0 100u {vdd} 3m {vdd} 3.01m 1.8 3.11m 1.8 3.12m {vdd} 6.5m {vdd} 6.6m 0 6.7m 0 6.8m {vdd})
rcs3 hi cs3 1k
rcs2 cs2 0 1k
rcs1 cs1 0 1k
rcs0 cs0 0 1k
rcf3 hi cf3 1k
rcf2 cf2 0 1k
rcf1 cf1 0 1k
rcf0 cf0 0 1k
rth3 hi th3 1k
rth2 th2 0 1k
rth1 th1 0 1k
rth0 th0 0 1k

xbias iref cs3 cs2 cs1 cs0 cf3 cf2 cf1 cf0 th3 th2 th1 th0 ipre ilpfs ilpff idda icmp ith
+ vcm_pre vcm_out por vdd 0 bias

* Loads, PMOS diodes as in the blocks
vmpre dpre ipre 0
XMlpre dpre dpre vddl vddl sg13_hv_pmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vmdda ddda idda 0
XMldda ddda ddda vddl vddl sg13_hv_pmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vmcmp dcmp icmp 0
XMlcmp dcmp dcmp vddl vddl sg13_hv_pmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vmlpfs dlpfs ilpfs 0
XMllpfs dlpfs dlpfs vddl vddl sg13_hv_pmos w=10u l=40u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vmlpff dlpff ilpff 0
XMllpff dlpff dlpff vddl vddl sg13_hv_pmos w=10u l=40u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vmth ith 0 1.4

.control
set num_threads=1
save v(vdd) v(por) v(vcm_pre) v(vcm_out) v(xbias.porramp) v(xbias.vddlow) i(vsupply) i(vmpre) i(vmdda) i(vmcmp) i(vmlpfs) i(vmlpff) i(vmth)

* Find the operating point with the supply up
op
let ipre_ua = i(vmpre)*1e6
let idda_ua = i(vmdda)*1e6
let icmp_ua = i(vmcmp)*1e6
let ilpfs_na = i(vmlpfs)*1e9
let ilpff_na = i(vmlpff)*1e9
let ith_na = i(vmth)*1e9
let vcm_pre_v = v(vcm_pre)
let vcm_out_v = v(vcm_out)
let bias_supply_ua = -i(vsupply)*1e6
let por_dc_v = v(por)
let porramp_dc_v = v(xbias.porramp)
let vddlow_dc_v = v(xbias.vddlow)
echo "ipre_ua = $&ipre_ua"
echo "idda_ua = $&idda_ua"
echo "icmp_ua = $&icmp_ua"
echo "ilpfs_na = $&ilpfs_na"
echo "ilpff_na = $&ilpff_na"
echo "ith_na = $&ith_na"
echo "vcm_pre_v = $&vcm_pre_v"
echo "vcm_out_v = $&vcm_out_v"
echo "bias_supply_ua = $&bias_supply_ua"
echo "por_dc_v = $&por_dc_v"
echo "porramp_dc_v = $&porramp_dc_v"
echo "vddlow_dc_v = $&vddlow_dc_v"

* Power up, dip and power up again
* Every edge of por is read at 0.9 V, half of the dip's level.
tran 2u 10m
meas tran rise_first when v(por)=0.9 rise=1
meas tran fall_first when v(por)=0.9 fall=1
meas tran rise_dip when v(por)=0.9 rise=2
meas tran fall_dip when v(por)=0.9 fall=2
meas tran rise_again when v(por)=0.9 rise=last
meas tran fall_again when v(por)=0.9 fall=last
let por_end_ms = fall_first*1e3
let por_width_ms = (fall_first - rise_first)*1e3
let por_end_dip_ms = fall_dip*1e3
let por_width_dip_ms = (fall_dip - rise_dip)*1e3
let por_end_again_ms = fall_again*1e3
let por_width_again_ms = (fall_again - rise_again)*1e3
echo "por_end_ms = $&por_end_ms"
echo "por_width_ms = $&por_width_ms"
echo "por_end_dip_ms = $&por_end_dip_ms"
echo "por_width_dip_ms = $&por_width_dip_ms"
echo "por_end_again_ms = $&por_end_again_ms"
echo "por_width_again_ms = $&por_width_again_ms"
meas tran por_high_v find v(por) at=0.5m
echo "por_high_v = $&por_high_v"
.endc
.end
