threshold: smallest detected spike of one mismatch sample at threshold code 15
.include ../cells/spike_channel.spice
.include fixture.spice
.include dut.spice
.param tcode=15 nspk=1 t0=0.2m period=2m amp=100u
.options method=gear reltol=1e-4

.control
set num_threads=1

* find the operating point and check that it is settled
op
let electrode_uv = abs(v(inp) - v(el_rec))*1e6
print electrode_uv
if electrode_uv > 1
  echo "threshold: error: the electrode is off its DC level, so the operating point is not settled"
  quit
end
save v(spike) v(vdd) v(xdut.dda_out) v(xdut.vcm_out) v(xdut.fast) v(xdut.slow) v(xdut.ith) v(xdut.xcmp.first) v(xdut.xcmp.diode) v(tis)

* DDA gain of this sample near the band centre
ac lin 1 2.7k 2.7k
let dda_gain = mag(v(xdut.dda_out) - v(xdut.vcm_out))/mag(v(xdut.fast) - v(xdut.slow))
print dda_gain

* trip at code 15, from the operating point
setplot const
let trip15_mv = (op1.v(xdut.ith) - op1.v(xdut.vcm_out))*1e3
let trip_effective_mv = 0

* search the spike amplitude on a 1 uV grid between 50 uV and 178 uV
* Every step starts from the same operating point, which Newton's method finds again from the nodesets.
* The search ends with a hit one grid step above a miss, so it gives the answer of a bisection over the
* same grid exactly, as long as detection rises monotonically with the amplitude.
let low = 50
let high = 178
let hits = 0
let misses = 0
let resting = 0
let hysteresis_mv = 0
let estimate = 0

* start 1 mV below the trip above the DDA's rest
* The DDA peak per uV of spike is about 0.615 of the gain from the tissue at 2.7 kHz. The comparator's
* offset moves the trip by about 1 mV either way, so the first transient most often misses just below.
let dda_op_mv = (op1.v(xdut.dda_out) - op1.v(xdut.vcm_out))*1e3
let tissue_gain = mag(ac1.v(xdut.dda_out) - ac1.v(xdut.vcm_out))/mag(ac1.v(tis))
let middle = nint((trip15_mv - dda_op_mv - 1)/(0.615e-3*tissue_gain))
if middle < low + 1
  let middle = low + 1
end
if middle > high - 1
  let middle = high - 1
end

while high - low > 1
  let amplitude = middle*1u
  alter vamp dc = $&amplitude
  tran 1u 0.85m 0 1u
  let half = vecmax(v(vdd))/2
  meas tran rest_max max v(spike) from=0 to=0.2m
  meas tran hit_max max v(spike) from=0.2m to=0.8m
  if rest_max > half
    let const.resting = const.resting + 1
  end
  let dda_mv = (v(xdut.dda_out) - v(xdut.vcm_out))*1e3
  if hit_max > half
    let trip = v(xdut.ith) - v(xdut.vcm_out)
    meas tran ith_rest avg trip from=0.05m to=0.2m
    let trip_pulse = trip*(v(spike) gt half) + 10*(v(spike) le half)
    meas tran ith_low min trip_pulse from=0.2m to=0.8m
    let const.hysteresis_mv = (ith_rest - ith_low)*1e3
    meas tran dda_rest avg dda_mv from=0.05m to=0.2m
    meas tran dda_hit max dda_mv from=0.2m to=0.8m
    let const.trip_effective_mv = dda_hit - dda_rest
    let const.high = const.middle
    let const.hits = const.hits + 1
    echo "threshold: $&const.middle uV detected"
  else
    let const.low = const.middle
    let const.misses = const.misses + 1
    echo "threshold: $&const.middle uV missed"

    * estimate the threshold from how far the comparator's first stage rose
    * Below the trip, first rises toward diode by gap_rise out of gap_trip, and gap_trip/gap_rise - 1
    * grows by about 3.8 for each mV that the DDA peak lacks near the trip, and by less further away.
    * The estimate falls short, so the search closes in from below, mostly with misses, which take
    * fewer time points than hits. Until first has risen 40% of the way, the aim is one step lower still.
    let gap = v(xdut.xcmp.first) - v(xdut.xcmp.diode)
    meas tran gap_base avg gap from=0.05m to=0.2m
    meas tran gap_top max gap from=0.2m to=0.8m
    meas tran dda_base avg dda_mv from=0.05m to=0.2m
    meas tran dda_top max dda_mv from=0.2m to=0.8m
    let gap_trip = -gap_base
    let gap_rise = gap_top - gap_base
    let const.estimate = 0
    if gap_rise > 1m
      let shortfall = gap_trip/gap_rise - 1
      let const.estimate = const.middle*(1 + shortfall/(3.8*(dda_top - dda_base)))
      if shortfall > 1.5
        let const.estimate = const.estimate - 1
      end
    end
  end
  setplot const

  * aim at the grid point of the estimate, or halve the bracket if the estimate is spent or missing
  let middle = floor((low + high)/2)
  if estimate > 0
    let aim = ceil(estimate - 0.001)
    if aim <= low
      let middle = low + 1
    else
      if aim < high
        let middle = aim
      end
    end
  end
end

* lowest threshold code at which this sample rests low
* The spike that just trips the sample at code 15 measures its trip above the rest, offsets included.
* Each code lowers the trip by one sixteenth of the code-15 trip, and the sample rests low while
* the trip stays above the rest.
let lowest_low_code = 15 - floor(trip_effective_mv/(trip15_mv/16))
if lowest_low_code < 0
  let lowest_low_code = 0
end
print trip15_mv trip_effective_mv lowest_low_code

* a sample that rests high, or whose threshold is outside the search, gives no figure
print resting hysteresis_mv
if resting > 0
  echo "threshold: the spike output was high before the spike, so this sample has no threshold"
else
  if hits = 0
    echo "threshold: no spike up to 178 uV was detected"
  else
    if misses = 0
      echo "threshold: every spike down to 50 uV was detected"
    else
      let input_uv = high
      print input_uv
    end
  end
end
.endc
.end
