* Differential difference amplifier

.subckt dda_core inp1 inn1 vcm out div ibias vdd vss

* Bias diode and tail mirror
* Place the units in one row, eight diode units on each side of the
* tails in the order T1 T2 T2 T1, so that both tails share one centroid.
XMB ibias ibias vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sixteen 1/10 units of 62.5 nA at 1 uA in, long L for matching
XMT1 tail1 ibias vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two 1/10 units, 125 nA, sets gain 4 gm1/gm2
XMT2 tail2 ibias vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two 1/10 units, 125 nA, sets gain 4 gm1/gm2

* Input pairs
* Each side is two units of 100u x 10u (2000 um2) to hold the pair offset
* near 0.14 mV. Place each pair ABBA. Deep weak inversion, bulk on source.
* Keep each side one instance. Every instance brings its own internal model
* nodes onto the 125 nA tails, and with 20 units a side gmin stepping starved
* the tails and folded, so the whole channel's operating point failed.
* inp1 and vcm drive the x side, so the tap on the diode side closes the loop.
XMP1X x inp1 tail1 tail1 sg13_hv_pmos w=100u l=10u ng=1 m=2 as=34p ad=34p ps=200.68u pd=200.68u $ two 100/10 units, 2000 um2 for offset
XMP1A a inn1 tail1 tail1 sg13_hv_pmos w=100u l=10u ng=1 m=2 as=34p ad=34p ps=200.68u pd=200.68u $ two 100/10 units, 2000 um2 for offset
XMP2X x vcm tail2 tail2 sg13_hv_pmos w=100u l=10u ng=1 m=2 as=34p ad=34p ps=200.68u pd=200.68u $ two 100/10 units, 2000 um2 for offset
XMP2A a tap tail2 tail2 sg13_hv_pmos w=100u l=10u ng=1 m=2 as=34p ad=34p ps=200.68u pd=200.68u $ two 100/10 units, 2000 um2 for offset

* Summing mirror
* Each side is 15 stacked units (W/L 0.02, 450 um2), so gm/ID near 5 at
* 125 nA. Its offset then refers to the input at about 0.15 mV.
XMNA1 a a mna1 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNA2 mna1 a mna2 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNA3 mna2 a mna3 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNA4 mna3 a mna4 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNA5 mna4 a mna5 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNA6 mna5 a mna6 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNA7 mna6 a mna7 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNA8 mna7 a mna8 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNA9 mna8 a mna9 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNA10 mna9 a mna10 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNA11 mna10 a mna11 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNA12 mna11 a mna12 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNA13 mna12 a mna13 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNA14 mna13 a mna14 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNA15 mna14 a vss vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNX1 x a mnx1 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNX2 mnx1 a mnx2 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNX3 mnx2 a mnx3 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNX4 mnx3 a mnx4 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNX5 mnx4 a mnx5 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNX6 mnx5 a mnx6 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNX7 mnx6 a mnx7 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNX8 mnx7 a mnx8 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNX9 mnx8 a mnx9 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNX10 mnx9 a mnx10 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNX11 mnx10 a mnx11 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNX12 mnx11 a mnx12 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNX13 mnx12 a mnx13 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNX14 mnx13 a mnx14 vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset
XMNX15 mnx14 a vss vss sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ low gm/ID and area for offset

* Output stage
* Each driver stack has the mirror's current density at 8x its current,
* so x rests at the mirror's gate voltage and adds no systematic offset.
XMOA1 out x moa1 vss sg13_hv_nmos w=6.4u l=10u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u $ 1 uA, current density of the mirror
XMOA2 moa1 x moa2 vss sg13_hv_nmos w=6.4u l=10u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u $ 1 uA, current density of the mirror
XMOA3 moa2 x moa3 vss sg13_hv_nmos w=6.4u l=10u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u $ 1 uA, current density of the mirror
XMOA4 moa3 x vss vss sg13_hv_nmos w=6.4u l=10u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u $ 1 uA, current density of the mirror
XMOB1 out x mob1 vss sg13_hv_nmos w=6.4u l=10u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u $ 1 uA, current density of the mirror
XMOB2 mob1 x mob2 vss sg13_hv_nmos w=6.4u l=10u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u $ 1 uA, current density of the mirror
XMOB3 mob2 x mob3 vss sg13_hv_nmos w=6.4u l=10u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u $ 1 uA, current density of the mirror
XMOB4 mob3 x vss vss sg13_hv_nmos w=6.4u l=10u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u $ 1 uA, current density of the mirror
XML out ibias vdd vdd sg13_hv_pmos w=8u l=10u ng=1 m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ four 8/10 units, 0.5 uA, gate on the diode so vdd steps cancel

* Compensation
XRZ x zero vss rppd w=1u l=577u $ 150 kohm, above 1/gm of the driver
XCC zero out cap_cmim w=41u l=41u $ 2.5 pF, closed-loop bandwidth near 10 kHz

* Feedback divider
* Place the four units interdigitated as R2A R2B R1 R2C.
XR2A div divider1 vss rppd w=1u l=384u $ 100 kohm unit
XR2B divider1 divider2 vss rppd w=1u l=384u $ 100 kohm unit
XR2C divider2 tap vss rppd w=1u l=384u $ 100 kohm unit
XR1 tap vcm vss rppd w=1u l=384u $ 100 kohm unit

.ends dda_core

.subckt dda inp1 inn1 vcm out ibias vdd vss
xcore inp1 inn1 vcm out out ibias vdd vss dda_core
.ends dda
