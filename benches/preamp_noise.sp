preamp_noise: input-referred noise of the amplifier, 300 Hz to 5 kHz, electrode noise excluded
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
  echo "preamp_noise: error: the electrode is off its DC level, so the operating point is not settled"
  quit
end
noise v(xdut.pre_out) vtis dec 50 300 5k

* write the input-referred density
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt inoise_spectrum

setplot noise2
let noise_uvrms = inoise_total*1e6
print noise_uvrms

* channel noise at the DDA output, referred to the tissue, for comparison
setplot const
noise v(xdut.dda_out, xdut.vcm_out) vtis dec 50 300 5k
setplot noise4
let channel_noise_uvrms = inoise_total*1e6
print channel_noise_uvrms
.endc
.end
