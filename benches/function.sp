function: whole channel, five 80 uV spikes, clean supply
.include ../cells/spike_channel.spice
.include fixture.spice
.include dut.spice
.param nspk=5 t0=1m period=2m
.options method=gear reltol=1e-4

.control
set num_threads=1

* find the operating point and check that it is settled
op
let electrode_uv = abs(v(inp) - v(el_rec))*1e6
print electrode_uv
if electrode_uv > 1
  echo "function: error: the electrode is off its DC level, so the operating point is not settled"
  quit
end
let dda_op_mv = (v(xdut.dda_out) - v(xdut.vcm_out))*1e3

* record
save v(spike) v(mark) v(xdut.dda_out) v(xdut.vcm_out)
tran 0.5u 10m 0 0.5u

* spike peak and rest at the DDA output, above vcm_out
let dda_mv = (v(xdut.dda_out) - v(xdut.vcm_out))*1e3
meas tran dda_peak_mv max dda_mv from=1m to=2m
meas tran dda_rest_mv avg dda_mv from=0.2m to=0.9m
let dda_op_mv = op1.dda_op_mv
let dda_rest_shift_mv = abs(dda_rest_mv - dda_op_mv)
print dda_op_mv dda_rest_shift_mv

* waveform for the spike counter
set wr_singlescale
set wr_vecnames
wrdata spike_wave.txt v(spike) v(mark)

* cut the first spike out of the record
set record = $curplot
let first = floor(length(time)*mean(time lt 0.8m) + 0.5)
let last = floor(length(time)*mean(time le 2.2m) + 0.5) - 1
setplot new
let time = {$record}.time[{$record}.first, {$record}.last]
let dda_mv = {$record}.dda_mv[{$record}.first, {$record}.last]
let spike = {$record}.v(spike)[{$record}.first, {$record}.last]
setscale time

* write the spike
wrdata function_spike.txt dda_mv spike
.endc
.end
