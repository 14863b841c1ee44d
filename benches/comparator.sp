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
* Without ripple the period is 1 s, so a flat pulse sets no breakpoint every 5 us in the ramps.
.param period={ripple > 0 ? 10u : 1}
vsupply vdd 0 dc {vdd} pulse({vdd-0.025*ripple} {vdd+0.025*ripple} 0 5n 5n {period/2-5n} {period})
vcompsupply cvdd 0 dc {vdd} pulse({vdd-0.025*ripple} {vdd+0.025*ripple} 0 5n 5n {period/2-5n} {period})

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
* Every run starts with inp1 1 mV below vin, so the DDA output rests 4 mV
* below vcm, under the trip at every code, and both comparators rest low.
* tools/make_nodesets.py --bench comparator settles that state at every
* corner and crossing and at codes 0 and 15, and writes it with a step per
* code. Each nodeset only starts Newton's method.
.include nodesets/comparator.spice

.control
set num_threads=1

* Stop where Newton's method finds no operating point
* ngspice 45 falls back on a transient operating point by default. An optran
* step of 0 switches that off (a failed operating point then ends with "could
* not be simulated" and no "Transient op started"), and strict_errorhandling
* ends the run with exit code 1 before it prints a figure.
set strict_errorhandling
optran 1 1 1 0 10m 0
setplot const
let settled_runs = 0

* Ramp at each threshold code
* Read each trip 1 us before the output edge. The edge kicks in by about
* 0.5 mV once the comparator has decided, which would bias the reading.
foreach code 0 8 15
  alterparam th=$code
  reset
  tran 2u 7.6m 0 5u

  * check that both comparators start low and the start holds still until the ramp at 0.3 ms
  * The first steps kick the nodes for some microseconds, so the start is
  * compared with 0.2 to 0.25 ms, where a true DC point has stayed. The DDA
  * output's offset differs from sample to sample and is not checked.
  let start_shift = abs(v(in)-v(vcm)-v(in)[0]+v(vcm)[0]) + abs(v(vcm)-v(vcm)[0])
  meas tran start_shift_end avg start_shift from=0.2m to=0.25m
  let start_shift_uv = start_shift_end*1e6
  print start_shift_uv
  if v(out)[0] gt 0.1 or v(outd)[0] gt 0.1 or start_shift_uv gt 10
    echo "comparator: error: the run at code $code did not start at rest, so its operating point is not settled"
    quit 1
  end
  let const.settled_runs = const.settled_runs + 1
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
* The step comes at 10 us, too soon to watch the start hold; its operating point is that of code 0,
* and this run checks that both comparators start low.
if v(out)[0] gt 0.1 or v(outd)[0] gt 0.1
  echo "comparator: error: the delay run did not start at rest, so its operating point is not settled"
  quit 1
end
let const.settled_runs = const.settled_runs + 1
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
* The ripple moves every node from the start, so this run checks that both comparators start low.
if v(out)[0] gt 0.1 or v(outd)[0] gt 0.1
  echo "comparator: error: the ripple run did not start at rest, so its operating point is not settled"
  quit 1
end
let const.settled_runs = const.settled_runs + 1
let settled_runs = const.settled_runs
print settled_runs
let half = vecmax(v(vdd))/2
let high = v(out) gt half
let points = length(high)
let change = high[1,points-1]-high[0,points-2]
let edges = mean(abs(change))*length(change)
echo "ripple_edges = $&edges"
.endc

.end
