supply: idle supply current of the whole channel
.include ../cells/spike_channel.spice
.include fixture.spice
.include dut.spice
.param nspk=0
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save i(vsup) v(spike)
tran 1u 1m 0 1u
meas tran supply_avg avg i(vsup) from=0 to=1m
let current_ua = -supply_avg*1e6
print current_ua
.endc
.end
