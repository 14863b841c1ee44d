stability: loop gain of every feedback loop, broken by a probe that keeps the DC point
.include ../cells/spike_channel.spice
.include fixture.spice
.include nodesets/stability.spice
.param actis=0 por_on=0
.param vi_pre=0 ii_pre=0 vi_slow=0 ii_slow=0 vi_fast=0 ii_fast=0 vi_dda=0 ii_dda=0
.options method=gear reltol=1e-4

* channel built from the blocks' cores, with a voltage and a current probe in each loop
xbias iref cs3 cs2 cs1 cs0 cf3 cf2 cf1 cf0 th3 th2 th1 th0 ipre ilpfs ilpff idda icmp ith vcm_pre vcm_out por_bias vdd 0 bias
xpre inp inn pre_out vcm_pre por ipre vdd 0 pre_vn pre_vg preamp_core
vprobe_pre pre_vg pre_vn dc 0 ac {vi_pre}
iprobe_pre 0 pre_vg dc 0 ac {ii_pre}
xslow pre_out slow slow_fb ilpfs vdd 0 lpf_core
vprobe_slow slow_fb slow dc 0 ac {vi_slow}
iprobe_slow 0 slow_fb dc 0 ac {ii_slow}
xfast pre_out fast fast_fb ilpff vdd 0 lpf_core
vprobe_fast fast_fb fast dc 0 ac {vi_fast}
iprobe_fast 0 fast_fb dc 0 ac {ii_fast}
xdda fast slow vcm_out dda_out dda_div idda vdd 0 dda_core
vprobe_dda dda_div dda_out dc 0 ac {vi_dda}
iprobe_dda 0 dda_div dc 0 ac {ii_dda}
xcmp dda_out ith vcm_out spike icmp vdd 0 comparator

* wire loads of the top level, and the spike pin's digital load
xw_pre pre_out 0 cparasitic c=30f
xw_slow slow 0 cparasitic c=15f
xw_fast fast 0 cparasitic c=15f
xw_dda dda_out 0 cparasitic c=20f
xw_ith ith 0 cparasitic c=10f
xw_vcmp vcm_pre 0 cparasitic c=30f
xw_vcmo vcm_out 0 cparasitic c=30f
xw_por por 0 cparasitic c=20f
xw_spike spike 0 cparasitic c=10f
xload_n spike_b spike 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_p spike_b spike vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_w spike 0 cparasitic c=20f
xload_wb spike_b 0 cparasitic c=5f

* power-on pulse from the bias block, or lifted to vdd to hold the switches closed
vpor por por_bias dc {por_on*vdd}

.control
set num_threads=1

* find the operating point and check that it is settled
op
let electrode_uv = abs(v(inp) - v(el_rec))*1e6
print electrode_uv
if electrode_uv > 1
  echo "stability: error: the electrode is off its DC level, so the operating point is not settled"
  quit
end
setplot const
let pm_pre_deg = 0
let pm_pre_por_deg = 0
let pm_slow_deg = 0
let pm_fast_deg = 0
let pm_dda_deg = 0

* preamplifier, power-on pulse low: voltage run, then current run
alterparam por_on = 0
alterparam vi_pre = 1
alterparam ii_pre = 0
reset
ac dec 40 0.1 1g
alterparam vi_pre = 0
alterparam ii_pre = 1
reset
ac dec 40 0.1 1g
alterparam ii_pre = 0
let ret = -1/(1 - 1/(2*(ac1.i(vprobe_pre)*ac2.v(pre_vg) - ac1.v(pre_vg)*ac2.i(vprobe_pre)) + ac1.v(pre_vg) + ac2.i(vprobe_pre)))
let ret_db = db(ret)
let ret_deg = 180/pi*cph(ret)
meas ac f_unity_pre when ret_db=0 fall=1
meas ac phase_pre find ret_deg at=f_unity_pre
let pm_pre_deg = 180 + phase_pre
let const.pm_pre_deg = pm_pre_deg

* preamplifier, power-on pulse high: voltage run, then current run
alterparam por_on = 1
alterparam vi_pre = 1
alterparam ii_pre = 0
reset
ac dec 40 0.1 1g
alterparam vi_pre = 0
alterparam ii_pre = 1
reset
ac dec 40 0.1 1g
alterparam ii_pre = 0
let ret = -1/(1 - 1/(2*(ac3.i(vprobe_pre)*ac4.v(pre_vg) - ac3.v(pre_vg)*ac4.i(vprobe_pre)) + ac3.v(pre_vg) + ac4.i(vprobe_pre)))
let ret_db = db(ret)
let ret_deg = 180/pi*cph(ret)
meas ac f_unity_pre_por when ret_db=0 fall=1
meas ac phase_pre_por find ret_deg at=f_unity_pre_por
let pm_pre_por_deg = 180 + phase_pre_por
let const.pm_pre_por_deg = pm_pre_por_deg

* slow section: voltage run, then current run
alterparam por_on = 0
alterparam vi_slow = 1
alterparam ii_slow = 0
reset
ac dec 40 0.1 1g
alterparam vi_slow = 0
alterparam ii_slow = 1
reset
ac dec 40 0.1 1g
alterparam ii_slow = 0
let ret = -1/(1 - 1/(2*(ac5.i(vprobe_slow)*ac6.v(slow_fb) - ac5.v(slow_fb)*ac6.i(vprobe_slow)) + ac5.v(slow_fb) + ac6.i(vprobe_slow)))
let ret_db = db(ret)
let ret_deg = 180/pi*cph(ret)
meas ac f_unity_slow when ret_db=0 fall=1
meas ac phase_slow find ret_deg at=f_unity_slow
let pm_slow_deg = 180 + phase_slow
let const.pm_slow_deg = pm_slow_deg

* fast section: voltage run, then current run
alterparam por_on = 0
alterparam vi_fast = 1
alterparam ii_fast = 0
reset
ac dec 40 0.1 1g
alterparam vi_fast = 0
alterparam ii_fast = 1
reset
ac dec 40 0.1 1g
alterparam ii_fast = 0
let ret = -1/(1 - 1/(2*(ac7.i(vprobe_fast)*ac8.v(fast_fb) - ac7.v(fast_fb)*ac8.i(vprobe_fast)) + ac7.v(fast_fb) + ac8.i(vprobe_fast)))
let ret_db = db(ret)
let ret_deg = 180/pi*cph(ret)
meas ac f_unity_fast when ret_db=0 fall=1
meas ac phase_fast find ret_deg at=f_unity_fast
let pm_fast_deg = 180 + phase_fast
let const.pm_fast_deg = pm_fast_deg

* DDA, broken at its output: voltage run, then current run
alterparam por_on = 0
alterparam vi_dda = 1
alterparam ii_dda = 0
reset
ac dec 40 0.1 1g
alterparam vi_dda = 0
alterparam ii_dda = 1
reset
ac dec 40 0.1 1g
alterparam ii_dda = 0
let ret = -1/(1 - 1/(2*(ac9.i(vprobe_dda)*ac10.v(dda_div) - ac9.v(dda_div)*ac10.i(vprobe_dda)) + ac9.v(dda_div) + ac10.i(vprobe_dda)))
let ret_db = db(ret)
let ret_deg = 180/pi*cph(ret)
meas ac f_unity_dda when ret_db=0 fall=1
meas ac phase_dda find ret_deg at=f_unity_dda
let pm_dda_deg = 180 + phase_dda
let const.pm_dda_deg = pm_dda_deg

* lowest margin of all loops
setplot const
let pm_min_deg = pm_pre_deg
if pm_pre_por_deg < pm_min_deg
  let pm_min_deg = pm_pre_por_deg
end
if pm_slow_deg < pm_min_deg
  let pm_min_deg = pm_slow_deg
end
if pm_fast_deg < pm_min_deg
  let pm_min_deg = pm_fast_deg
end
if pm_dda_deg < pm_min_deg
  let pm_min_deg = pm_dda_deg
end
print pm_pre_deg
print pm_pre_por_deg
print pm_slow_deg
print pm_fast_deg
print pm_dda_deg
print pm_min_deg
.endc
.end
