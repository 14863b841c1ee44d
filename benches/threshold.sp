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
save v(spike) v(vdd) v(xdut.dda_out) v(xdut.vcm_out) v(xdut.fast) v(xdut.slow) v(xdut.ith)

* DDA gain of this sample near the band centre
ac lin 1 2.7k 2.7k
let dda_gain = mag(v(xdut.dda_out) - v(xdut.vcm_out))/mag(v(xdut.fast) - v(xdut.slow))
print dda_gain

* trip at code 15, from the operating point
setplot const
let trip15_mv = (op1.v(xdut.ith) - op1.v(xdut.vcm_out))*1e3
let trip_effective_mv = 0

* bisect the spike amplitude between 50 uV and 178 uV
* Every step starts from the same operating point, which Newton's method finds again from the nodesets.
let low = 50u
let high = 178u
let hits = 0
let misses = 0
let resting = 0
let hysteresis_mv = 0
let step = 0
while step < 7
  let middle = (low + high)/2
  alter vamp dc = $&middle
  tran 1u 0.85m 0 1u
  let half = vecmax(v(vdd))/2
  meas tran rest_max max v(spike) from=0 to=0.2m
  meas tran hit_max max v(spike) from=0.2m to=0.8m
  if rest_max > half
    let const.resting = const.resting + 1
  end
  if hit_max > half
    let trip = v(xdut.ith) - v(xdut.vcm_out)
    meas tran ith_rest avg trip from=0.05m to=0.2m
    let trip_pulse = trip*(v(spike) gt half) + 10*(v(spike) le half)
    meas tran ith_low min trip_pulse from=0.2m to=0.8m
    let const.hysteresis_mv = (ith_rest - ith_low)*1e3
    let dda_mv = (v(xdut.dda_out) - v(xdut.vcm_out))*1e3
    meas tran dda_rest avg dda_mv from=0.05m to=0.2m
    meas tran dda_hit max dda_mv from=0.2m to=0.8m
    let const.trip_effective_mv = dda_hit - dda_rest
    let const.high = const.middle
    let const.hits = const.hits + 1
  else
    let const.low = const.middle
    let const.misses = const.misses + 1
  end
  setplot const
  let step = step + 1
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
      let input_uv = high*1e6
      print input_uv
    end
  end
end
.endc
.end
