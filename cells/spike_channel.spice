* spike_channel top level
.include preamp.spice
.include lpf.spice
.include dda.spice
.include comparator.spice
.include bias.spice

.subckt spike_channel inp inn iref cs3 cs2 cs1 cs0 cf3 cf2 cf1 cf0 th3 th2 th1 th0 spike vdd vss

* bias, references and power-on pulse
xbias iref cs3 cs2 cs1 cs0 cf3 cf2 cf1 cf0 th3 th2 th1 th0 ipre ilpfs ilpff idda icmp ith vcm_pre vcm_out por vdd vss bias

* signal path
xpre inp inn pre_out vcm_pre por ipre vdd vss preamp
xslow pre_out slow ilpfs vdd vss lpf
xfast pre_out fast ilpff vdd vss lpf
xdda fast slow vcm_out dda_out idda vdd vss dda
xcmp dda_out ith vcm_out spike icmp vdd vss comparator

* wire loads between blocks
xw_pre pre_out vss cparasitic c=30f
xw_slow slow vss cparasitic c=15f
xw_fast fast vss cparasitic c=15f
xw_dda dda_out vss cparasitic c=20f
xw_ith ith vss cparasitic c=10f
xw_vcmp vcm_pre vss cparasitic c=30f
xw_vcmo vcm_out vss cparasitic c=30f
xw_por por vss cparasitic c=20f
xw_spike spike vss cparasitic c=10f

.ends spike_channel
