detect: whole channel, ten 80 uV spikes with supply ripple and the channel's own noise
.include ../cells/spike_channel.spice
.include fixture.spice
.include dut.spice
.param nspk=10 t0=1m period=2m ripple=50m tsample=10u
.options method=gear reltol=1e-4

.control
set num_threads=1

* Find the operating point by a 10 ms pseudo-transient from power-up
* Newton and gmin stepping fail on this netlist at ss_cold, ff_hot and in mismatch samples. The preamplifier's
* pseudo-resistors settle over seconds, so its output can sit up to about 0.1 V off vcm_pre in this state.
optran 0 0 0 1u 10m 0

* size the injected noise from this corner's input-referred noise, 300 Hz to 5 kHz
noise v(xdut.dda_out) vtis dec 20 300 5k
setplot noise2
let noise_in_uvrms = inoise_total*1e6
print noise_in_uvrms
let sigma_v = sqrt(inoise_total^2/(5k - 300)/(2*10u))
alterparam nsig = $&sigma_v
reset

* record with ripple and noise
save v(spike) v(mark) v(xdut.dda_out) v(xdut.vcm_out) v(tis_noise) v(tis_spike)
tran 0.5u 20m 0 0.5u
let injected = v(tis_noise) - v(tis_spike)
meas tran injected_rms rms injected
let injected_uvrms = injected_rms*1e6
print injected_uvrms
let dda_mv = (v(xdut.dda_out) - v(xdut.vcm_out))*1e3
meas tran dda_noise_mvrms rms dda_mv from=0.2m to=0.95m

* waveform for the spike counter
set wr_singlescale
set wr_vecnames
wrdata spike_wave.txt v(spike) v(mark)
.endc
.end
