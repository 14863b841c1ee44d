supply: idle supply current of the whole channel
.include ../cells/spike_channel.spice
.include fixture.spice
.include dut.spice
.param nspk=0
.options method=gear reltol=1e-4

.control
set num_threads=1

* Find the operating point by a 10 ms pseudo-transient from power-up
* Newton and gmin stepping fail on this netlist at ss_cold, ff_hot and in mismatch samples. The preamplifier's
* pseudo-resistors settle over seconds, so its output can sit up to about 0.1 V off vcm_pre in this state.
optran 0 0 0 1u 10m 0
save i(vsup) v(spike)
tran 0.5u 1m 0 0.5u
meas tran supply_avg avg i(vsup) from=0 to=1m
let current_ua = -supply_avg*1e6
print current_ua
.endc
.end
