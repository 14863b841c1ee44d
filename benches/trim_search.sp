trim_search: the trim procedure on the nominal part, then ten spikes at the code that it gives
.include ../cells/spike_channel.spice
.include fixture.spice
.include dut.spice
.param nspk=0 t0=1m period=2m ripple=0 tsample=10u tcode=8
.options method=gear reltol=1e-4

.control
set num_threads=1

* find the operating point at the nominal code and check that it is settled
op
let electrode_uv = abs(v(inp) - v(el_rec))*1e6
print electrode_uv
if electrode_uv > 1
  echo "trim_search: error: the electrode is off its DC level, so the operating point is not settled"
  quit
end

* size the injected noise from this corner's input-referred noise, 300 Hz to 5 kHz, ripple off
noise v(xdut.dda_out, xdut.vcm_out) vtis dec 20 300 5k
setplot noise2
let noise_in_uvrms = inoise_total*1e6
let noise_dda_mvrms = onoise_total*1e3
let sigma_v = sqrt(inoise_total^2/(5k - 300)/(2*10u))
print noise_in_uvrms noise_dda_mvrms
setplot const
let sigma_v = noise2.sigma_v
let noise_dda_mv = noise2.noise_dda_mvrms
alterparam nsig = $&sigma_v
alterparam ripple = 50m
let gap = 0
let trip_over_rest_mv = 0
let edges = 0
let reach_mv = 0

* start the search at the lowest code whose trip lies 3 sigma of the DDA output's noise over its rest
* Only an operating point is needed for each code, so this costs seconds. The record at the start
* code must still show that it does not fire, or the search moves up until a code does not.
let start = 15
let code = 15
while code >= 0
  alterparam tcode = $&code
  reset
  op
  let const.gap = (v(xdut.ith) - v(xdut.dda_out))*1e3
  setplot const
  if gap < 3*noise_dda_mv
    break
  end
  let start = code
  let code = code - 1
end
print start

* count the spike pin's rising edges for 20 ms at each code, from that code's own operating point
let highest_firing = -1
let lowest_silent = 16
let code = start
let records = 0
while 1
  alterparam tcode = $&code
  reset
  op
  let const.trip_over_rest_mv = (v(xdut.ith) - v(xdut.dda_out))*1e3
  save v(spike) v(vdd) v(xdut.dda_out) v(xdut.vcm_out)
  tran 1u 20m 0 1u
  set search = $curplot
  if vecmax(time) < 19.99m
    echo "trim_search: error: the record at code $&code stopped before 20 ms, so its count is void"
    quit
  end
  let half = vecmax(v(vdd))/2
  let high = v(spike) gt half
  let last = length(high) - 1
  let const.edges = mean(high[1, last] gt high[0, last - 1])*last

  * highest 10 us average of the DDA output over its mean, the reach of noise and ripple
  let dda_mv = (v(xdut.dda_out) - v(xdut.vcm_out))*1e3
  linearize dda_mv
  let points = length(dda_mv)
  let running = integ(dda_mv)
  let period_mv = (running[10, points - 1] - running[0, points - 11])/10u
  let const.reach_mv = vecmax(period_mv) - mean(period_mv)
  set uniform = $curplot
  setplot const
  echo "trim_search: code $&code, trip $&trip_over_rest_mv mV over the rest, reach $&reach_mv mV, $&edges rising edges in 20 ms"
  destroy $search $uniform
  let records = records + 1

  * step up from a code that fires, down from one that does not, until the two meet
  if edges > 0
    if code > highest_firing
      let highest_firing = code
    end
    if code >= 15
      break
    end
    if code + 1 >= lowest_silent
      break
    end
    let code = code + 1
  else
    let lowest_silent = code
    if code <= 0
      break
    end
    if code - 1 <= highest_firing
      break
    end
    let code = code - 1
  end
end

* set the code the procedure gives and record ten spikes with ripple and noise
* Seven codes over the firing code put the trip five to six millivolts over the noise's reach, above the spike's
* second lobe with noise on it and under its peak. A part that fires at no code has its trip at code
* 0 somewhere above that reach, and code 5 serves the widest span of such trips.
let firing_code = highest_firing
let trimmed_code = 5
if firing_code >= 0
  let trimmed_code = firing_code + 7
end
if trimmed_code > 15
  let trimmed_code = 15
end
print firing_code trimmed_code records
alterparam tcode = $&trimmed_code
alterparam nspk = 10
reset
op
let electrode_uv = abs(v(inp) - v(el_rec))*1e6
if electrode_uv > 1
  echo "trim_search: error: the electrode is off its DC level at the trimmed code"
  quit
end
let trimmed_trip_mv = (v(xdut.ith) - v(xdut.dda_out))*1e3
print trimmed_trip_mv
save v(spike) v(mark) v(xdut.dda_out) v(xdut.vcm_out) v(tis_noise) v(tis_spike)
tran 1u 20m 0 1u
let injected = v(tis_noise) - v(tis_spike)
meas tran injected_rms rms injected
let injected_uvrms = injected_rms*1e6
let injected_ratio = injected_rms/const.sigma_v
print injected_uvrms injected_ratio
if abs(injected_ratio - 1) > 0.2
  echo "trim_search: error: the injected noise is more than 20% off the sized value"
  quit
end

* waveform for the spike counter
set wr_singlescale
set wr_vecnames
wrdata spike_wave.txt v(spike) v(mark)
.endc
.end
