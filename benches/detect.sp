detect: whole channel, ten 80 uV spikes with supply ripple and the channel's own noise
.include ../cells/spike_channel.spice
.include fixture.spice
.include dut.spice
.param nspk=10 t0=1m period=2m ripple=0 tsample=10u
.options method=gear reltol=1e-4

.control
set num_threads=1

* find the operating point and check that it is settled
op
let electrode_uv = abs(v(inp) - v(el_rec))*1e6
print electrode_uv
if electrode_uv > 1
  echo "detect: error: the electrode is off its DC level, so the operating point is not settled"
  quit
end
let dda_op_mv = (v(xdut.dda_out) - v(xdut.vcm_out))*1e3
let trip_mv = (v(xdut.ith) - v(xdut.vcm_out))*1e3

* size the injected noise from this corner's input-referred noise, 300 Hz to 5 kHz, ripple off
noise v(xdut.dda_out) vtis dec 20 300 5k
setplot noise2
let noise_in_uvrms = inoise_total*1e6
let sigma_v = sqrt(inoise_total^2/(5k - 300)/(2*10u))
print noise_in_uvrms
alterparam nsig = $&sigma_v
alterparam ripple = 50m
reset

* record with ripple and noise
save v(spike) v(mark) v(xdut.dda_out) v(xdut.vcm_out) v(tis_noise) v(tis_spike)
tran 1u 20m 0 1u
let injected = v(tis_noise) - v(tis_spike)
meas tran injected_rms rms injected
let injected_uvrms = injected_rms*1e6
let injected_ratio = injected_rms/noise2.sigma_v
print injected_uvrms injected_ratio
if abs(injected_ratio - 1) > 0.2
  echo "detect: error: the injected noise is more than 20% off the sized value"
  quit
end

* noise, rest, and highest DDA output while the spike pin is low outside the detection windows
let dda_mv = (v(xdut.dda_out) - v(xdut.vcm_out))*1e3
meas tran dda_noise_mvrms rms dda_mv from=0.2m to=0.95m
meas tran dda_rest_mv avg dda_mv from=0.2m to=0.95m
let outside_mv = dda_mv - 1e3*v(mark) - 1e3*(v(spike) gt vecmax(v(spike))/2)
let dda_op_mv = op1.dda_op_mv
let dda_rest_shift_mv = abs(dda_rest_mv - dda_op_mv)
let trip_mv = op1.trip_mv
print dda_noise_mvrms dda_op_mv dda_rest_shift_mv trip_mv

* waveform for the spike counter
set wr_singlescale
set wr_vecnames
wrdata spike_wave.txt v(spike) v(mark)

* average the DDA output outside the windows over each 10 us period of the ripple
* The 5 ns edges leave nanosecond glitches on the DDA output that the comparator never sees.
set record = $curplot
linearize outside_mv
let points = length(outside_mv)
let running = integ(outside_mv)
let period_mv = (running[10, points - 1] - running[0, points - 11])/10u
let outside_max_mv = vecmax(period_mv[200, points - 11])
let outside_margin_mv = {$record}.trip_mv - outside_max_mv
print outside_max_mv outside_margin_mv
.endc
.end
