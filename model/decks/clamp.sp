model clamp: the channel's preamplifier output after a 10 mV fall of the recording electrode
.param step=10m tfall=0.1m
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

* record the fall and pre_out above vcm_pre 0.5 ms after it
save v(xdut.pre_out) v(xdut.vcm_pre)
tran 0.5u 0.6m 0 0.5u
let pre_mv = (v(xdut.pre_out) - v(xdut.vcm_pre))*1e3
meas tran clamp_transistor_mv find pre_mv at=0.6m
.endc
.end
