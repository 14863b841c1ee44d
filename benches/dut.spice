* Channel under test with its digital load

* channel, with the start of Newton's method
.include nodesets/channel.spice
xdut inp inn iref cs3 cs2 cs1 cs0 cf3 cf2 cf1 cf0 th3 th2 th1 th0 spike vdd 0 spike_channel

* digital load on the spike pin: one hv inverter and its wire
xload_n spike_b spike 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_p spike_b spike vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_w spike 0 cparasitic c=20f
xload_wb spike_b 0 cparasitic c=5f
