trim: threshold node above vcm_out at threshold codes 0, 8 and 15
.include ../cells/spike_channel.spice
.include fixture.spice
.include dut.spice
.options method=gear reltol=1e-4

.control
set num_threads=1

* Find the operating point by a 10 ms pseudo-transient from power-up
* Newton and gmin stepping fail on this netlist at ss_cold, ff_hot and in mismatch samples. The preamplifier's
* pseudo-resistors settle over seconds, so its output can sit up to about 0.1 V off vcm_pre in this state.
optran 0 0 0 1u 10m 0
alterparam tcode = 0
reset
op
let trip_code0_mv = (v(xdut.ith) - v(xdut.vcm_out))*1e3
let spike_code0_v = v(spike)
print trip_code0_mv
print spike_code0_v
alterparam tcode = 8
reset
op
let trip_code8_mv = (v(xdut.ith) - v(xdut.vcm_out))*1e3
print trip_code8_mv
alterparam tcode = 15
reset
op
let trip_code15_mv = (v(xdut.ith) - v(xdut.vcm_out))*1e3
let spike_code15_v = v(spike)
print trip_code15_mv
print spike_code15_v
.endc
.end
