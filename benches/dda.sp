DDA testbench: gain, bandwidth, loop gain and supply rejection
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/dda.spice
.include ../cells/comparator.spice

.param vdd=3.3
.param vin=1.4
.param th=8

* Closed loop with a differential input
vsupply vdd 0 {vdd}
vcompsupply cvdd 0 {vdd}
ibias ibias 0 dc 1u pwl(0 1u 1 1u)
XCWB ibias 0 cparasitic c=20f
vinp inp1 0 dc {vin} ac 0.5
vinn inn1 0 dc {vin} ac -0.5
vref ref 0 1.4
rcm ref vcm 350k
ccm vcm 0 10p
xdda inp1 inn1 vcm out ibias vdd 0 dda
xcomp out ith vcm cout cbias cvdd 0 comparator
icbias cbias 0 dc 1u pwl(0 1u 1 1u)
ith cvdd ith dc {th*20n} pwl(0 {th*20n} 1 {th*20n})
XCWO cout 0 cparasitic c=20f

* Closed loop with ripple on the supply
vsupplyr vddr 0 dc {vdd} ac 1
ibiasr ibiasr 0 dc 1u pwl(0 1u 1 1u)
XCWBR ibiasr 0 cparasitic c=20f
vinpr inp1r 0 {vin}
vinnr inn1r 0 {vin}
rcmr ref vcmr 350k
ccmr vcmr 0 10p
xddar inp1r inn1r vcmr outr ibiasr vddr 0 dda
xcompr outr ithr vcmr coutr cbiasr vddr 0 comparator
icbiasr cbiasr 0 dc 1u pwl(0 1u 1 1u)
ithr vddr ithr dc {th*20n} pwl(0 {th*20n} 1 {th*20n})
XCWOR coutr 0 cparasitic c=20f

* Loop broken between the output stage and the divider
* Hold vcm on an ideal source in this copy, which gives the full feedback
* factor of 1/4, the worse case for the margin. The stability bench breaks
* the same place in the channel, with the real vcm_out.
vsupplyl vddl 0 {vdd}
ibiasl ibiasl 0 dc 1u pwl(0 1u 1 1u)
XCWBL ibiasl 0 cparasitic c=20f
vinl inl 0 {vin}
xcore inl inl ref outl divl ibiasl vddl 0 dda_core
vloop divl outl dc 0 ac 1
xcompl outl ithl ref coutl cbiasl vddl 0 comparator
icbiasl cbiasl 0 dc 1u pwl(0 1u 1 1u)
ithl vddl ithl dc {th*20n} pwl(0 {th*20n} 1 {th*20n})
XCWOL coutl 0 cparasitic c=20f

* Start Newton's method at rest
* With equal inputs the DDA output rests at vcm, and vcm sits above ref by the threshold current
* less the 40 nA hysteresis sink through 350 kohm. The trip lies th x 0.8 mV above vcm, so every
* comparator rests low. Each nodeset only starts Newton's method, which releases it.
.param vcm_start={1.4+350k*(th*20n-40n)}
.nodeset v(vcm)={vcm_start} v(out)={vcm_start} v(ith)={vcm_start+th*0.8m} v(ibias)={vdd-0.85} v(cbias)={vdd-0.95}
.nodeset v(xdda.xcore.tail1)={vin+0.535} v(xdda.xcore.tail2)={vcm_start+0.535} v(xdda.xcore.x)=0.93 v(xdda.xcore.a)=0.95 v(xdda.xcore.zero)=0.93
.nodeset v(xcomp.tail)={vcm_start+0.71} v(xcomp.first)=0.13 v(xcomp.diode)=0.73 v(xcomp.href)=0.59 v(xcomp.steer)=0.18
.nodeset v(xcomp.na)=0.047 v(xcomp.ny)=0.042 v(xcomp.gain)={vdd} v(xcomp.high)=0 v(xcomp.low)={vdd} v(cout)=0
.nodeset v(xcomp.hp1)={vdd-0.019} v(xcomp.hp2)={vdd-0.04} v(xcomp.hp3)={vdd-0.064} v(xcomp.hp4)={vdd-0.094} v(xcomp.hp5)={vdd-0.136}
.nodeset v(vcmr)={vcm_start} v(outr)={vcm_start} v(ithr)={vcm_start+th*0.8m} v(ibiasr)={vdd-0.85} v(cbiasr)={vdd-0.95}
.nodeset v(xddar.xcore.tail1)={vin+0.535} v(xddar.xcore.tail2)={vcm_start+0.535} v(xddar.xcore.x)=0.93 v(xddar.xcore.a)=0.95 v(xddar.xcore.zero)=0.93
.nodeset v(xcompr.tail)={vcm_start+0.71} v(xcompr.first)=0.13 v(xcompr.diode)=0.73 v(xcompr.href)=0.59 v(xcompr.steer)=0.18
.nodeset v(xcompr.na)=0.047 v(xcompr.ny)=0.042 v(xcompr.gain)={vdd} v(xcompr.high)=0 v(xcompr.low)={vdd} v(coutr)=0
.nodeset v(xcompr.hp1)={vdd-0.019} v(xcompr.hp2)={vdd-0.04} v(xcompr.hp3)={vdd-0.064} v(xcompr.hp4)={vdd-0.094} v(xcompr.hp5)={vdd-0.136}
.nodeset v(outl)=1.4 v(divl)=1.4 v(ithl)={1.4+th*0.8m} v(ibiasl)={vdd-0.85} v(cbiasl)={vdd-0.95}
.nodeset v(xcore.tail1)={vin+0.535} v(xcore.tail2)=1.935 v(xcore.x)=0.93 v(xcore.a)=0.95 v(xcore.zero)=0.93
.nodeset v(xcompl.tail)={1.4+0.71} v(xcompl.first)=0.13 v(xcompl.diode)=0.73 v(xcompl.href)=0.59 v(xcompl.steer)=0.18
.nodeset v(xcompl.na)=0.047 v(xcompl.ny)=0.042 v(xcompl.gain)={vdd} v(xcompl.high)=0 v(xcompl.low)={vdd} v(coutl)=0
.nodeset v(xcompl.hp1)={vdd-0.019} v(xcompl.hp2)={vdd-0.04} v(xcompl.hp3)={vdd-0.064} v(xcompl.hp4)={vdd-0.094} v(xcompl.hp5)={vdd-0.136}

.control
set num_threads=1

* Stop where Newton's method finds no operating point
* The DDA with vcm through 350 kohm has a false equilibrium, and the comparators' hysteresis lies on
* the stepping path, so the nodesets above start Newton's method at rest. A step of 0 switches off
* ngspice's pseudo-transient, and strict_errorhandling ends a run that fails before any figure.
set strict_errorhandling
optran 1 1 1 0 10m 0

* Find the operating point
op
let out_dc = v(out)
let idd = -i(vsupply)*1e6
echo "out_dc_v = $&out_dc"
echo "idd_ua = $&idd"

* Sweep the small-signal responses
ac dec 40 10 10meg
let gain_ac = (v(out)-v(vcm))/(v(inp1)-v(inn1))
let gain_db = db(gain_ac)
meas ac gain_1k find vm(gain_ac) at=1k
meas ac gain_ref find gain_db at=10
let level = gain_ref-3
meas ac bw when gain_db=$&level fall=1
let loop = -v(outl)/v(divl)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover when loop_db=0 fall=1
meas ac phase_cross find loop_phase at=$&crossover
let pm = 180+phase_cross
let ripple = vm(outr,vcmr)/vm(vddr)
meas ac ripple_100k find ripple at=100k
let psr = -20*log10(ripple_100k)

* Report the figures
echo "gain = $&gain_1k"
echo "dda_bw_hz = $&bw"
echo "crossover_hz = $&crossover"
echo "pm_deg = $&pm"
echo "psr_100k_db = $&psr"
.endc

.end
