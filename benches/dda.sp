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
* With equal inputs every DDA output rests at its reference and every
* comparator rests low. tools/make_nodesets.py --bench dda settles that state
* at every corner and crossing and writes it. Each nodeset only starts
* Newton's method.
.include nodesets/dda.spice

.control
set num_threads=1

* Stop where Newton's method finds no operating point
* The DDA with vcm through 350 kohm has a false equilibrium, and the comparators' hysteresis lies on
* the stepping path. ngspice 45 falls back on a transient operating point by default; an optran step
* of 0 switches that off, and strict_errorhandling ends a run that fails before any figure.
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

* Check that the start holds still
* A true DC point is where a transient with every source at its DC value stays. The first steps kick
* the outputs by up to 0.7 mV (ss_hot), which dies away within about 100 us, so the outputs, their
* references and the comparator outputs of all three copies are compared with the start at 280 to
* 300 us. The check runs after the AC analysis, which keeps its operating point from Newton's method.
tran 1u 300u
let start_shift = abs(v(out)-v(out)[0]) + abs(v(vcm)-v(vcm)[0]) + abs(v(outr)-v(outr)[0])
let start_shift = start_shift + abs(v(vcmr)-v(vcmr)[0]) + abs(v(outl)-v(outl)[0])
let start_shift = start_shift + abs(v(cout)-v(cout)[0]) + abs(v(coutr)-v(coutr)[0]) + abs(v(coutl)-v(coutl)[0])
meas tran start_shift_end avg start_shift from=280u to=300u
let start_shift_uv = start_shift_end*1e6
print start_shift_uv
if start_shift_uv gt 1 or v(cout)[0] gt 0.1 or v(coutr)[0] gt 0.1 or v(coutl)[0] gt 0.1
  echo "dda: error: the operating point moves or a comparator rests high, so the start is not settled"
  quit 1
end
.endc

.end
