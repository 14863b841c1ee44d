Bias block operating point and power-on pulse
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/bias.spice

.param vdd=3.3

* Supplies, ramped from 0 V for the transient
vsupply vdd 0 dc {vdd} pwl(0 0 100u {vdd})
vload vddl 0 dc {vdd} pwl(0 0 100u {vdd})
iref vddl iref dc 1u pwl(0 0 100u 1u)

* Nominal codes through 1 kohm
vcode_hi hi 0 dc {vdd} pwl(0 0 100u {vdd})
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
save v(vdd) v(por) v(vcm_pre) v(vcm_out) i(vsupply) i(vmpre) i(vmdda) i(vmcmp) i(vmlpfs) i(vmlpff) i(vmth)

* Operating point with the supply up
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
let half = v(vdd)/2
set halfv = "$&half"

* Power-up from 0 V
tran 2u 4m
meas tran por_end_s when v(por)=$halfv fall=1
meas tran por_high_v find v(por) at=0.5m
let por_end_ms = por_end_s*1e3
echo "por_end_ms = $&por_end_ms"
echo "por_high_v = $&por_high_v"
.endc
.end
