preamp_ac: preamplifier gain from its input pins, loaded by both sections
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
  echo "preamp_ac: error: the electrode is off its DC level, so the operating point is not settled"
  quit
end
save v(inp) v(inn) v(xdut.pre_out)
ac dec 40 1m 1meg
let gain_db = db(v(xdut.pre_out)/(v(inp) - v(inn)))
meas ac gain_min_db min gain_db from=300 to=5k
meas ac gain_max_db max gain_db from=300 to=5k

* -3 dB points around the 1 kHz gain
meas ac gain_1k_db find gain_db at=1k
let below = gain_db - gain_1k_db + 3
meas ac f_low_hz when below=0 rise=1
meas ac f_high_hz when below=0 fall=last

* write the gain curve
set wr_singlescale
set wr_vecnames
wrdata preamp_gain.txt gain_db
.endc
.end
