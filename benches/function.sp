function: whole channel, five 80 uV spikes, clean supply
.include ../cells/spike_channel.spice
.include fixture.spice
.include dut.spice
.param nspk=5 t0=1m period=2m
.options method=gear reltol=1e-4

.control
set num_threads=1

* Find the operating point by a 10 ms pseudo-transient from power-up
* Newton and gmin stepping fail on this netlist at ss_cold, ff_hot and in mismatch samples. The preamplifier's
* pseudo-resistors settle over seconds, so its output can sit up to about 0.1 V off vcm_pre in this state.
optran 0 0 0 1u 10m 0
save v(spike) v(mark) v(xdut.dda_out) v(xdut.vcm_out)
tran 0.5u 10m 0 0.5u

* spike peak at the DDA output, above vcm_out
let dda_mv = (v(xdut.dda_out) - v(xdut.vcm_out))*1e3
meas tran dda_peak_mv max dda_mv from=1m to=2m
meas tran dda_rest_mv avg dda_mv from=0.2m to=0.9m

* waveform for the spike counter
set wr_singlescale
set wr_vecnames
wrdata spike_wave.txt v(spike) v(mark)
.endc
.end
