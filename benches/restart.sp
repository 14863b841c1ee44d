restart: power-up, a second power-up 1 ms later, a dip to 1.8 V at 10 ms, one spike after each
.include ../cells/spike_channel.spice
.include fixture.spice
.include dut.spice
.param ramp=1 cycle=1 dip=1 nspk=2 t0=8m period=10m
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(spike) v(mark) v(vdd) v(xdut.por)
tran 0.5u 20m 0 0.5u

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
