trim: threshold node above vcm_out at threshold codes 0, 8 and 15
.include ../cells/spike_channel.spice
.include fixture.spice
.include dut.spice
.param ramp=0 nspk=0 tcode=15
.options method=gear reltol=1e-4

.control
set num_threads=1

* find the operating point at codes 15 and 8, well above the rest
op
let trip_code15_mv = (v(xdut.ith) - v(xdut.vcm_out))*1e3
let spike_code15_v = v(spike)
print trip_code15_mv spike_code15_v
alterparam tcode = 8
reset
op
let trip_code8_mv = (v(xdut.ith) - v(xdut.vcm_out))*1e3
print trip_code8_mv

* power up at code 0 and read the resting state
* Inside the hysteresis window an operating point has two solutions, so code 0 is judged by a power-up.
alterparam tcode = 0
alterparam ramp = 1
reset
save v(spike) v(vdd) v(xdut.ith) v(xdut.vcm_out)
tran 0.5u 8m 0 0.5u
meas tran trip_code0 avg v(xdut.ith) from=7m to=8m
meas tran vcm_code0 avg v(xdut.vcm_out) from=7m to=8m
meas tran spike_code0_v max v(spike) from=6m to=8m
let trip_code0_mv = (trip_code0 - vcm_code0)*1e3
let code0_high = spike_code0_v gt vecmax(v(vdd))/2
print trip_code0_mv spike_code0_v code0_high
.endc
.end
