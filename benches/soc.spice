* The channel under an SoC's instance path, as an SoC team simulates it
* The SoC's analog front end holds the channel as xchannel, and the top level holds the front end as
* xsoc, so the channel's nodes are xsoc.xchannel.*, where the benches' nodesets file does not apply.
* The front end passes every port straight through.

.subckt soc_frontend inp inn iref cs3 cs2 cs1 cs0 cf3 cf2 cf1 cf0 th3 th2 th1 th0 spike vdd vss
xchannel inp inn iref cs3 cs2 cs1 cs0 cf3 cf2 cf1 cf0 th3 th2 th1 th0 spike vdd vss spike_channel
.ends soc_frontend

xsoc inp inn iref cs3 cs2 cs1 cs0 cf3 cf2 cf1 cf0 th3 th2 th1 th0 spike vdd 0 soc_frontend

* digital load on the spike pin: one hv inverter and its wire, as in the benches' dut.spice
xload_n spike_b spike 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_p spike_b spike vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_w spike 0 cparasitic c=20f
xload_wb spike_b 0 cparasitic c=5f
