recovery: power-up with a 176 pF reference electrode, then a 10 mV fall and rise of the recording electrode
.include ../cells/spike_channel.spice
.include fixture.spice
.include dut.spice
.param ramp=1 cref=176p nspk=9 t0=100m period=6m step=10m tfall=112.9m trise=130.9m
.options method=gear reltol=1e-4

* breakpoints every 1 us through the power-up, and every 2 us through each spike and 2.5 ms after each step, filled in below
vfine_rise fine_rise 0 pwl(0 0 1 0)
vfine_spike fine_spike 0 pwl(0 0 6m 0) r=0 td=99.9m
vfine_step fine_step 0 pwl(0 0 18m 0) r=0 td=112.9m
rfine_rise fine_rise 0 1meg
rfine_spike fine_spike 0 1meg
rfine_step fine_step 0 1meg

.control
set num_threads=1

* keep the step short where the comparator can switch, and let it grow in between
let fine = 1u
let count = floor(5m/fine)
let index = vector(2*count)
let points = floor(index/2)*fine*(1 - index + 2*floor(index/2))
alter @vfine_rise[pwl] = points
let fine = 2u
let count = floor(1.3m/fine)
let index = vector(2*count + 2)
let points = floor(index/2)*fine*(1 - index + 2*floor(index/2))
let points[2*count] = 6m
alter @vfine_spike[pwl] = points
let count = floor(2.5m/fine)
let index = vector(2*count + 2)
let points = floor(index/2)*fine*(1 - index + 2*floor(index/2))
let points[2*count] = 18m
alter @vfine_step[pwl] = points

save v(spike) v(mark) v(vdd) v(xdut.por) v(xdut.pre_out) v(xdut.vcm_pre) v(xdut.dda_out) v(xdut.vcm_out)
tran 20u 149m 0 20u

* end of the power-on pulse
let por_half = v(xdut.por) - v(vdd)/2
meas tran por_end when por_half=0 fall=last
let por_end_ms = por_end*1e3
print por_end_ms

* preamplifier and DDA outputs before the first spike and 5 ms after each step
let pre_mv = (v(xdut.pre_out) - v(xdut.vcm_pre))*1e3
let dda_mv = (v(xdut.dda_out) - v(xdut.vcm_out))*1e3
meas tran pre_start_mv avg pre_mv from=98m to=100m
meas tran dda_start_mv avg dda_mv from=98m to=100m
meas tran pre_peak_fall_mv max pre_mv from=112.9m to=117.9m
meas tran pre_fall_mv avg pre_mv from=117.4m to=117.9m
meas tran dda_fall_mv avg dda_mv from=117.4m to=117.9m
meas tran pre_peak_rise_mv min pre_mv from=130.9m to=135.9m
meas tran pre_rise_mv avg pre_mv from=135.4m to=135.9m
meas tran dda_rise_mv avg dda_mv from=135.4m to=135.9m

* waveforms for the spike counter and the datasheet
set wr_singlescale
set wr_vecnames
wrdata spike_wave.txt v(spike) v(mark)
wrdata recovery_wave.txt pre_mv dda_mv
.endc
.end
