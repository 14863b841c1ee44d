startup: vdd and iref rise from 0 V in 100 us, one 80 uV spike 8 ms later
.include ../cells/spike_channel.spice
.include fixture.spice
* The channel sits under an SoC's instance path with no nodesets, because a power-up from 0 V needs none:
* this is the start that an SoC team gets without `make nodesets`.
.include soc.spice
.param ramp=1 nspk=1 t0=8m period=2m
.options method=gear reltol=1e-4

* breakpoints every 2 us through the power-up and through the spike, filled in below
vfine_rise fine_rise 0 pwl(0 0 1 0)
vfine_spike fine_spike 0 pwl(0 0 1 0) td=7.9m
rfine_rise fine_rise 0 1meg
rfine_spike fine_spike 0 1meg

.control
set num_threads=1

* keep the step short where the comparator can switch, and let it grow in between
let fine = 2u
let count = floor(4m/fine)
let index = vector(2*count)
let points = floor(index/2)*fine*(1 - index + 2*floor(index/2))
alter @vfine_rise[pwl] = points
let count = floor(1.4m/fine)
let index = vector(2*count)
let points = floor(index/2)*fine*(1 - index + 2*floor(index/2))
alter @vfine_spike[pwl] = points

save v(spike) v(mark) v(vdd) v(xsoc.xchannel.por) v(xsoc.xchannel.dda_out) v(xsoc.xchannel.vcm_out)
tran 20u 10m 0 20u

* end of the power-on pulse
let por_half = v(xsoc.xchannel.por) - v(vdd)/2
meas tran por_end when por_half=0 fall=last
let por_end_ms = por_end*1e3
print por_end_ms

* spike peak at the DDA output
let dda_mv = (v(xsoc.xchannel.dda_out) - v(xsoc.xchannel.vcm_out))*1e3
meas tran dda_peak_mv max dda_mv from=8m to=9m

* waveform for the spike counter
set wr_singlescale
set wr_vecnames
wrdata spike_wave.txt v(spike) v(mark)
.endc
.end
