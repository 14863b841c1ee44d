Comparator testbench: trips, hysteresis, delay and supply ripple
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/dda.spice
.include ../cells/comparator.spice

.param vdd=3.3
.param vin=1.4
.param th=0
.param ripple=0
.param ramp=3.6m
.param start=0.3m
.param stepat=1m

* Supplies with optional 50 mV square ripple
vsupply vdd 0 dc {vdd} pulse({vdd-0.025*ripple} {vdd+0.025*ripple} 0 5n 5n 4.995u 10u)
vcompsupply cvdd 0 dc {vdd} pulse({vdd-0.025*ripple} {vdd+0.025*ripple} 0 5n 5n 4.995u 10u)

* DDA driver, ramping in from 4 mV below vcm to 14 mV above and back
* The ramp is 5 mV/ms at in, so the delay moves a trip by under 0.05 mV.
* Every current source has a flat pwl, because ngspice 45 holds a source
* with only a DC value at zero after an optran with a source ramp.
vinp inp1 0 pwl(0 {vin-1m} {start} {vin-1m} {start+ramp} {vin+3.5m} {start+2*ramp} {vin-1m})
vinn inn1 0 {vin}
ibias ibias 0 dc 1u pwl(0 1u 1 1u)
XCWB ibias 0 cparasitic c=20f
xdda inp1 inn1 vcm in ibias vdd 0 dda

* Common mode and threshold current
vref ref 0 1.4
rcm ref vcm 350k
ccm vcm 0 10p
ith vdd ith dc {th*20n} pwl(0 {th*20n} 1 {th*20n})

* Comparator with a digital load
icbias cbias 0 dc 1u pwl(0 1u 1 1u)
xcomp in ith vcm out cbias cvdd 0 comparator
XLN load out 0 0 sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLP load out vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCWO out 0 cparasitic c=20f

* Second comparator stepped by 8 mV through 1 kohm for the delay
vstep step 0 pwl(0 1.396 {stepat} 1.396 {stepat+5n} 1.404)
rstep step instep 1k
icbiasd cbiasd 0 dc 1u pwl(0 1u 1 1u)
vdelaysupply dvdd 0 {vdd}
xdelay instep ref ref outd cbiasd dvdd 0 comparator
XCWD outd 0 cparasitic c=20f

* Start Newton's method at rest
* From ngspice's own start Newton's method failed in every run, and at tt
* and ss_cold gmin and source stepping failed in two or three of the five,
* so ngspice fell back on its pseudo-transient. Every run starts with inp1
* 1 mV below vin, so the DDA output rests 4 mV below vcm, under the trip
* at every code, and both comparators rest low. vcm sits above ref by the
* threshold current less the 40 nA hysteresis sink and the 10 nA into the
* divider, through 350 kohm. The nodes that follow vcm move with the code:
* with the DDA's second tail left at its code 0 level, Newton's method
* failed at ss_cold. Each nodeset only starts Newton's method, which
* releases it and converges to the circuit's own solution.
.param dda_start={4*(-1m)}
.param vcm_start={1.4+350k*(th*20n-40n+dda_start/400k)}
.nodeset v(vcm)={vcm_start} v(in)={vcm_start+dda_start} v(ith)={vcm_start+th*0.8m}
.nodeset v(ibias)={vdd-0.85} v(cbias)={vdd-0.95} v(cbiasd)={vdd-0.95}
.nodeset v(xdda.xcore.tail1)={vin+0.53} v(xdda.xcore.tail2)={vcm_start+0.535}
.nodeset v(xdda.xcore.x)=0.93 v(xdda.xcore.a)=0.95 v(xdda.xcore.zero)=0.93
.nodeset v(xcomp.tail)={vcm_start+0.71} v(xcomp.first)=0.12 v(xcomp.diode)=0.73
.nodeset v(xcomp.href)=0.59 v(xcomp.steer)=0.18 v(xcomp.na)=0.047 v(xcomp.ny)=0.043
.nodeset v(xcomp.hp1)={vdd-0.019} v(xcomp.hp2)={vdd-0.04} v(xcomp.hp3)={vdd-0.064} v(xcomp.hp4)={vdd-0.094} v(xcomp.hp5)={vdd-0.136}
.nodeset v(xcomp.gain)={vdd} v(xcomp.high)=0 v(xcomp.low)={vdd} v(out)=0 v(load)={vdd}
.nodeset v(xdelay.tail)=2.11 v(xdelay.first)=0.14 v(xdelay.diode)=0.73
.nodeset v(xdelay.href)=0.59 v(xdelay.steer)=0.18 v(xdelay.na)=0.047 v(xdelay.ny)=0.043
.nodeset v(xdelay.hp1)={vdd-0.019} v(xdelay.hp2)={vdd-0.04} v(xdelay.hp3)={vdd-0.064} v(xdelay.hp4)={vdd-0.094} v(xdelay.hp5)={vdd-0.136}
.nodeset v(xdelay.gain)={vdd} v(xdelay.high)=0 v(xdelay.low)={vdd} v(outd)=0

.control
set num_threads=1

* Stop where Newton's method finds no operating point
* A step of 0 deselects ngspice's pseudo-transient, which would otherwise
* stand in for a failed operating point, and strict_errorhandling then ends
* ngspice with an error and exit code 1 before that run prints a figure.
set strict_errorhandling
optran 1 1 1 0 10m 0

* Ramp at each threshold code
* Read each trip 1 us before the output edge. The edge kicks in by about
* 0.5 mV once the comparator has decided, which would bias the reading.
foreach code 0 8 15
  alterparam th=$code
  reset
  tran 2u 7.6m 0 5u
  let dda_start_mv = (v(in)[0]-v(vcm)[0]-4*(v(inp1)[0]-v(inn1)[0]))*1e3
  if abs(dda_start_mv) gt 1 or v(out)[0] gt 0.1 or v(outd)[0] gt 0.1
    echo "comparator: error: the run at code $code did not start at rest, so its operating point is not settled"
    quit 1
  end
  let half = vecmax(v(vdd))/2
  let input = v(in)-v(vcm)
  meas tran time_up when v(out)=$&half rise=1
  meas tran time_down when v(out)=$&half fall=1
  let before_up = time_up-1e-6
  let before_down = time_down-1e-6
  meas tran up find input at=$&before_up
  meas tran down find input at=$&before_down
  let up_mv = up*1000
  let down_mv = down*1000
  let hyst_mv = up_mv-down_mv
  echo "trip_up_code{$code}_mv = $&up_mv"
  echo "trip_down_code{$code}_mv = $&down_mv"
  if $code eq 0
    meas tran supply_low avg i(vcompsupply) from=0.1m to=0.3m
    meas tran supply_high avg i(vcompsupply) from=2.5m to=3.5m
    let idd = -supply_low*1e6
    let idd_high = -supply_high*1e6
    echo "idd_ua = $&idd"
    echo "idd_high_ua = $&idd_high"
  end
  if $code eq 8
    echo "hyst_code8_mv = $&hyst_mv"
  end
end

* Step the second comparator by 8 mV
* Use a short run with a fine step, because the ramp runs take up to 5 us steps.
alterparam th=0
alterparam stepat=10u
reset
tran 5n 20u 0 10n
let dda_start_mv = (v(in)[0]-v(vcm)[0]-4*(v(inp1)[0]-v(inn1)[0]))*1e3
if abs(dda_start_mv) gt 1 or v(out)[0] gt 0.1 or v(outd)[0] gt 0.1
  echo "comparator: error: the delay run did not start at rest, so its operating point is not settled"
  quit 1
end
let half = vecmax(v(vdd))/2
meas tran crossing when v(outd)=$&half rise=1
let delay = (crossing-10u)*1e6
echo "delay_us = $&delay"

* Slow crossing at code 8 with ripple on both supplies
alterparam stepat=1m
alterparam th=8
alterparam ripple=1
alterparam ramp=1.5m
reset
tran 1u 3.4m 0 5u
let dda_start_mv = (v(in)[0]-v(vcm)[0]-4*(v(inp1)[0]-v(inn1)[0]))*1e3
if abs(dda_start_mv) gt 1 or v(out)[0] gt 0.1 or v(outd)[0] gt 0.1
  echo "comparator: error: the ripple run did not start at rest, so its operating point is not settled"
  quit 1
end
let half = vecmax(v(vdd))/2
let high = v(out) gt half
let points = length(high)
let change = high[1,points-1]-high[0,points-2]
let edges = mean(abs(change))*length(change)
echo "ripple_edges = $&edges"
.endc

.end
