preamp_noise: input-referred noise of the amplifier, 300 Hz to 5 kHz, electrode noise excluded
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
noise v(xdut.pre_out) vtis dec 50 300 5k
setplot noise2
let noise_uvrms = inoise_total*1e6
print noise_uvrms

* channel noise at the DDA output, referred to the tissue, for comparison
setplot const
noise v(xdut.dda_out, xdut.vcm_out) vtis dec 50 300 5k
setplot noise4
let channel_noise_uvrms = inoise_total*1e6
print channel_noise_uvrms
.endc
.end
