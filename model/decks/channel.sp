model channel: noise, code search and block transfers
.options method=gear reltol=1e-4

.control
set num_threads=1

* find the operating point and check that it is settled
op
let electrode_uv = abs(v(inp) - v(el_rec))*1e6
print electrode_uv
if electrode_uv > 1
  echo "model: error: the electrode is off its DC level, so the operating point is not settled"
  quit
end
let supply_v = v(vdd)
print supply_v
let vcm_pre_v = v(xdut.vcm_pre)
let vcm_out_v = v(xdut.vcm_out)
let dda_offset_v = v(xdut.dda_out) - v(xdut.vcm_out)
print vcm_pre_v vcm_out_v dda_offset_v

* choose the common cutoff code nearest 2.73 kHz
setplot const
save v(inp) v(inn) v(xdut.pre_out) v(xdut.fast) v(xdut.slow) v(xdut.dda_out) v(xdut.vcm_out)
let best_code = -1
let best_error = 1e9
let code = 0
while code < 16
  alterparam ccode = $&code
  reset
  let peak_at = -1
  ac dec 100 100 50k
  let channel = mag(v(xdut.dda_out) - v(xdut.vcm_out))
  meas ac peak_at max_at channel
  if peak_at <= 0
    echo "model: error: no band peak at cutoff code $&const.code"
    quit
  end
  if abs(peak_at - 2.73k) < const.best_error
    let const.best_error = abs(peak_at - 2.73k)
    let const.best_code = const.code
  end
  setplot const
  let code = code + 1
end
let code_chosen = best_code
print code_chosen

* record every block's nodes at the chosen code
alterparam ccode = $&best_code
reset

* the whole noise at the comparator's input at that code, 10 Hz to 100 kHz, that the model's
* white source must give
noise v(xdut.dda_out, xdut.vcm_out) vtis dec 20 10 100k
echo "model: whole noise in plot $curplot"
let noise_out_mvrms = onoise_total*1e3
print noise_out_mvrms
setplot const
ac dec 100 10 100k
set wr_singlescale
set wr_vecnames
set wr_complex
wrdata transfers.txt v(inp) v(inn) v(xdut.pre_out) v(xdut.slow) v(xdut.fast) v(xdut.dda_out) v(xdut.vcm_out)

.endc
.end
