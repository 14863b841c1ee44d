code_step: threshold code from 8 to 5 at 1 ms and back at 3 ms, no spikes, clean supply
.include ../cells/spike_channel.spice
.include fixture.spice
.include dut.spice
.param nspk=0 tcode_next=5 tnext=1m tback=3m
.options method=gear reltol=1e-4

* breakpoints every 1 us from 10 us before each step to 0.5 ms after it, filled in below
vfine_down fine_down 0 pwl(0 0 1 0) td=0.99m
vfine_up fine_up 0 pwl(0 0 1 0) td=2.99m
rfine_down fine_down 0 1meg
rfine_up fine_up 0 1meg

.control
set num_threads=1

* find the operating point and check that it is settled
op
let electrode_uv = abs(v(inp) - v(el_rec))*1e6
print electrode_uv
if electrode_uv > 1
  echo "code_step: error: the electrode is off its DC level, so the operating point is not settled"
  quit
end

* keep the step short where the comparator can switch, and let it grow in between
let fine = 1u
let count = floor(0.51m/fine)
let index = vector(2*count)
let points = floor(index/2)*fine*(1 - index + 2*floor(index/2))
alter @vfine_down[pwl] = points
alter @vfine_up[pwl] = points

* record both steps
save v(spike) v(vdd) v(xdut.dda_out) v(xdut.vcm_out) v(xdut.ith)
tran 20u 5m 0 20u

* DDA output, trip and margin, all above vcm_out
let dda_mv = (v(xdut.dda_out) - v(xdut.vcm_out))*1e3
let trip_mv = (v(xdut.ith) - v(xdut.vcm_out))*1e3
let margin_mv = dda_mv - trip_mv

* trip and rest of the DDA output just before each step and at the end
meas tran down_trip_before_mv avg trip_mv from=0.9m to=1m
meas tran down_trip_after_mv avg trip_mv from=2.9m to=3m
meas tran up_trip_after_mv avg trip_mv from=4.9m to=5m
let up_trip_before_mv = down_trip_after_mv
meas tran code8_rest_mv avg dda_mv from=0.9m to=1m
meas tran code5_rest_mv avg dda_mv from=2.9m to=3m
meas tran end_rest_mv avg dda_mv from=4.9m to=5m
print up_trip_before_mv

* highest margin after each step
meas tran down_margin_mv max margin_mv from=1m to=3m
meas tran up_margin_mv max margin_mv from=3m to=5m

* count the rising crossings of vdd/2 on the spike pin after each step
let half = vecmax(v(vdd))/2
let high = v(spike) gt half
let last = length(high) - 1
let before = high[0, last - 1]
let after = high[1, last]
let moments = time[1, last]
let rising = after gt before
let down_window = (moments gt 1m)*(moments le 3m)
let up_window = (moments gt 3m)*(moments le 5m)
let down_pulses = mean(rising*down_window)*last
let up_pulses = mean(rising*up_window)*last
print down_pulses up_pulses

* end of the last pulse after each step, or the end of the window while the pin is still high
let falling = before gt after
let down_pulse_end = vecmax(moments*falling*down_window)
let up_pulse_end = vecmax(moments*falling*up_window)
if vecmax(after*(moments gt 2.9m)*(moments le 3m)) > 0
  let down_pulse_end = 3m
end
if vecmax(after*(moments gt 4.9m)*(moments le 5m)) > 0
  let up_pulse_end = 5m
end

* settling time after each step, to the DDA output's last excursion beyond 0.1 mV of its rest or to the last pulse's end, whichever is later
let down_error = abs(dda_mv - code5_rest_mv)
let up_error = abs(dda_mv - end_rest_mv)
meas tran down_excursion_end when down_error=0.1 cross=last from=1m to=3m
meas tran up_excursion_end when up_error=0.1 cross=last from=3m to=5m
let down_end = down_excursion_end + (down_pulse_end - down_excursion_end)*(down_pulse_end gt down_excursion_end)
let up_end = up_excursion_end + (up_pulse_end - up_excursion_end)*(up_pulse_end gt up_excursion_end)
let down_settle_us = (down_end - 1m)*1e6
let up_settle_us = (up_end - 3m)*1e6
print down_settle_us up_settle_us

* waveform of both steps
set wr_singlescale
set wr_vecnames
wrdata code_step_wave.txt dda_mv trip_mv v(spike)
.endc
.end
