* Low-pass section

.subckt lpf_core in out fb ibias vdd vss

* Mirror the tail current
XMdiode ibias ibias vdd vdd sg13_hv_pmos w=10u l=40u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 400 um2, 0.6% tail match
XMtail tail ibias vdd vdd sg13_hv_pmos w=10u l=40u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 1:1 with XMdiode

* Sense the input
XMinp mirror in tail tail sg13_hv_pmos w=100u l=20u ng=1 as=34p ad=34p ps=200.68u pd=200.68u $ 2000 um2, 0.14 mV, weak inversion
XMinn out fb tail tail sg13_hv_pmos w=100u l=20u ng=1 as=34p ad=34p ps=200.68u pd=200.68u $ 2000 um2, 0.14 mV, weak inversion

* Fold into the output
XMload mirror mirror vss vss sg13_hv_nmos w=30u l=110u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u $ 3300 um2, 0.17 mV at the input
XMout out mirror vss vss sg13_hv_nmos w=30u l=110u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u $ 3300 um2, 0.17 mV at the input

* Set the cutoff
* The capacitor is 19 pF rather than 20 pF because the DDA gate adds about 2 pF.
XCfilter1 out vss cap_cmim w=79u l=79u $ 9.4 pF
XCfilter2 out vss cap_cmim w=79u l=79u $ 9.4 pF
XCWout out vss cparasitic c=5f

.ends lpf_core

.subckt lpf in out ibias vdd vss
xcore in out out ibias vdd vss lpf_core
.ends lpf
