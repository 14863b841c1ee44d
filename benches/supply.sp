supply: idle supply current of the whole channel
.include ../cells/spike_channel.spice
.include fixture.spice
.include dut.spice
.param nspk=0
.options method=gear reltol=1e-4

.control
set num_threads=1

* find the operating point and check that it is settled
op
let electrode_uv = abs(v(inp) - v(el_rec))*1e6
print electrode_uv
if electrode_uv > 1
  echo "supply: error: the electrode is off its DC level, so the operating point is not settled"
  quit
end
save i(vsup) v(spike)
tran 0.5u 1m 0 0.5u
meas tran supply_avg avg i(vsup) from=0 to=1m
let current_ua = -supply_avg*1e6
print current_ua
.endc
.end
