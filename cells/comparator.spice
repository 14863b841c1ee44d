* Continuous-time comparator with steered hysteresis

.subckt comparator in ith vcm out ibias vdd vss

* Bias diode and mirrors
XMB ibias ibias vdd vdd sg13_hv_pmos w=2u l=10u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four 2/10 units of 0.25 uA at 1 uA in
XMT tail ibias vdd vdd sg13_hv_pmos w=2u l=10u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two 2/10 units, 0.5 uA tail
XML gain ibias vdd vdd sg13_hv_pmos w=2u l=10u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four 2/10 units, 1 uA second stage

* Hysteresis current
* Six units in series give one sixth of a unit, about 42 nA, which an NMOS
* mirror turns into the 40 nA sink. Across Rth that is the 1.6 mV hysteresis.
XMH1 hp1 ibias vdd vdd sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series unit, 42 nA reference
XMH2 hp2 ibias hp1 vdd sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series unit, 42 nA reference
XMH3 hp3 ibias hp2 vdd sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series unit, 42 nA reference
XMH4 hp4 ibias hp3 vdd sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series unit, 42 nA reference
XMH5 hp5 ibias hp4 vdd sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series unit, 42 nA reference
XMH6 href ibias hp5 vdd sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series unit, 42 nA reference
XMHD href href vss vss sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sink mirror diode, 5% current match
XMHS steer href vss vss sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 40 nA sink

* Steer the sink
* The pair compares the first stage's two outputs, so the sink moves onto
* ith as soon as first rises past diode, with no inverter in the loop. While
* low it draws the sink from vcm, so vcm carries the same current either way.
* Degenerating the pair lets gmin and source stepping converge more often,
* but it lowers the loop gain and the hysteresis shrinks to about 1 mV.
XMSH ith first steer vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ short, low Vgs keeps the sink saturated
XMSL vcm diode steer vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XMSH

* Threshold resistor
XRTH ith vcm vss rppd w=1u l=155u $ 40 kohm, 0.8 mV per 20 nA code step, so codes 0 and 15 reach 3 sigma of the trip spread either side of code 8

* Input pair
* in drives the diode side, so the second stage inverts and three inverters
* follow. Place the four units ABBA.
XMPA diode in tail tail sg13_hv_pmos w=10u l=10u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ two 10/10 units, offset 0.45 mV for the pair, weak inversion
XMPY first ith tail tail sg13_hv_pmos w=10u l=10u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ two 10/10 units, offset 0.45 mV for the pair, weak inversion

* Mirror load
XMNA1 diode diode na vss sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ stacked pair, gm/ID near 10, offset 0.37 mV
XMNA2 na diode vss vss sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ stacked pair, gm/ID near 10, offset 0.37 mV
XMNY1 first diode ny vss sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ stacked pair, gm/ID near 10, offset 0.37 mV
XMNY2 ny diode vss vss sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ stacked pair, gm/ID near 10, offset 0.37 mV

* Slow the first stage's output
* With only its own 20 fF, first swung within nanoseconds once the steered
* hysteresis closed, and the channel transients, stepping 1 us along the
* slow input, failed to converge into that edge ('timestep too small' on
* vdd). 100 fF puts a pole near 16 kHz, still fast against a 0.25 ms lobe.
XCfirst first vss cap_cmim w=8.2u l=8.2u $ 100 fF

* Clamp the first stage's swing
* Above the diode node by one NMOS Vt the clamp returns the excess into the
* mirror, so first stops near 1.7 V instead of slamming into the tail, which
* keeps the input pair out of triode. At rest and low it has no Vgs.
XMclamp first first diode vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ off within 0.9 V of balance

* Second stage
XMG gain first vss vss sg13_hv_nmos w=2u l=2.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA at the mirror's current density, small gate load

* Slow the second stage's output
* With only the first inverter's gate on it, gain slewed at about 0.2 V/ns
* once XMG turned off, and the remaining channel transient stops came at the
* onset of that edge. 100 fF limits it to 10 V/us, about 0.3 us rail to rail.
XCgain gain vss cap_cmim w=8.2u l=8.2u $ 100 fF

* Output inverters
XMI1N high gain vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long L limits crossover current
XMI1P high gain vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long L limits crossover current
XMI2N low high vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives one switch and one inverter
XMI2P low high vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives one switch and one inverter
XMI3N out low vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the digital load
XMI3P out low vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the digital load

* Load the inverter nodes with their wiring and an edge-rate load
* With only the next gate, or 5 fF, on these nodes, transients stopped on a NaN from one Newton step
* while the first inverter switched (doc/failures/power-up-nan.md). 20 fF each slows their edges
* about four times over 5 fF, still far under the comparator's microseconds of delay; the drawn
* comparator must carry this load, as wiring or a small capacitor.
XCWhigh high vss cparasitic c=20f
XCWlow low vss cparasitic c=20f

.ends comparator
