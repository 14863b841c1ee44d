restart: power-up, a second power-up 1 ms later, a dip to 1.8 V at 10 ms, one spike after each
.include ../cells/spike_channel.spice
.include fixture.spice
.include dut.spice
.param ramp=1 cycle=1 dip=1 nspk=2 t0=8m period=10m
.options method=gear reltol=1e-4

* breakpoints every 2 us through both power-ups, each spike and the dip, filled in below
vfine_rise fine_rise 0 pwl(0 0 1 0)
vfine_spike fine_spike 0 pwl(0 0 10m 0) r=0 td=7.9m
vfine_dip fine_dip 0 pwl(0 0 1 0) td=10m
rfine_rise fine_rise 0 1meg
rfine_spike fine_spike 0 1meg
rfine_dip fine_dip 0 1meg

.control
set num_threads=1

* keep the step short where the comparator can switch, and let it grow in between
let fine = 2u
let count = floor(4m/fine)
let index = vector(2*count)
let points = floor(index/2)*fine*(1 - index + 2*floor(index/2))
alter @vfine_rise[pwl] = points
let count = floor(1.4m/fine)
let index = vector(2*count + 2)
let points = floor(index/2)*fine*(1 - index + 2*floor(index/2))
let points[2*count] = 10m
alter @vfine_spike[pwl] = points
let count = floor(4m/fine)
let index = vector(2*count)
let points = floor(index/2)*fine*(1 - index + 2*floor(index/2))
alter @vfine_dip[pwl] = points

save v(spike) v(mark) v(vdd) v(xdut.por)
tran 20u 20m 0 20u

* power-on pulses: after the second power-up and after the dip
let por_half = v(xdut.por) - v(vdd)/2
meas tran por_cycle_end when por_half=0 fall=1 td=1.1m
meas tran por_dip_rise when por_half=0 rise=1 td=10m
meas tran por_dip_end when por_half=0 fall=1 td=10.2m
let por_cycle_end_ms = por_cycle_end*1e3
let por_dip_ms = (por_dip_end - por_dip_rise)*1e3
print por_cycle_end_ms por_dip_ms

* waveform for the spike counter
set wr_singlescale
set wr_vecnames
wrdata spike_wave.txt v(spike) v(mark)
.endc
.end
