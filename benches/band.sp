band: spike-band centre of the whole channel, with one common cutoff code chosen
.include ../cells/spike_channel.spice
.include fixture.spice
.include dut.spice
.options method=gear reltol=1e-4

.control
set num_threads=1

* find the operating point and check that it is settled
op
let electrode_uv = abs(v(inp) - v(el_rec))*1e6
print electrode_uv
if electrode_uv > 1
  echo "band: error: the electrode is off its DC level, so the operating point is not settled"
  quit
end
save v(xdut.pre_out) v(xdut.fast) v(xdut.slow) v(xdut.dda_out) v(xdut.vcm_out)

* sweep the common code and keep the centre nearest 2.73 kHz
setplot const
let best_code = -1
let error = 0
let best_error = 1e9
let best_centre = 0
let best_ratio = 0
let best_gain = 0
let nominal_centre = 0
let failed = 0
let code = 0
while code < 16
  alterparam ccode = $&code
  reset
  let peak_at = -1
  let dog_peak = -1
  let f_fast = -1
  let f_slow = -1
  ac dec 100 100 50k
  let dog = mag(v(xdut.fast) - v(xdut.slow))/mag(v(xdut.pre_out))
  let fast_db = db(v(xdut.fast)/v(xdut.pre_out))
  let slow_db = db(v(xdut.slow)/v(xdut.pre_out))
  let channel = mag(v(xdut.dda_out) - v(xdut.vcm_out))
  meas ac peak_at max_at channel
  meas ac dog_peak max dog
  meas ac f_fast when fast_db=-3
  meas ac f_slow when slow_db=-3
  if peak_at <= 0 or dog_peak <= 0 or f_fast <= 0 or f_slow <= 0
    let const.failed = const.failed + 1
  end
  let const.error = abs(peak_at - 2.73k)
  if code = 8
    let const.nominal_centre = peak_at
  end

  * write the channel gain at the datasheet's codes
  if code = 0 or code = 8 or code = 15
    let channel_db = db(channel)
    set wr_singlescale
    set wr_vecnames
    wrdata band_code{$&code}.txt channel_db
  end
  if const.error < const.best_error
    let const.best_error = const.error
    let const.best_code = const.code
    let const.best_centre = peak_at
    let const.best_ratio = f_fast/f_slow
    let const.best_gain = dog_peak
  end
  setplot const
  let code = code + 1
end

* a code whose analysis or measures failed leaves the search without a figure
if failed > 0
  echo "band: error: the analysis or a measure failed at some cutoff codes"
  quit
end
let centre_khz = best_centre/1k
let code_chosen = best_code
let centre_nominal_khz = nominal_centre/1k
let cutoff_ratio = best_ratio
let dog_peak_gain = best_gain
print centre_khz code_chosen centre_nominal_khz cutoff_ratio dog_peak_gain
.endc
.end
