model window: the preamplifier's clamp sink against pre_out, and its feedback capacitor
.options method=gear reltol=1e-4

* supply, bias current and vcm_pre from ideal sources
vsup vdd 0 {vdd}
ibias ipre 0 dc 1u
vcm vcm 0 dc {vcm_level}

* preamplifier with its pseudo-resistors shorted, so that vp sits on vcm and the clamp's sink
* from vp returns through the vcm source; pre_out forced from a copy of vcm, so that the
* amplifier's output current does not load the vcm source
ecopy copy 0 vcm 0 1
vforce out copy dc 0
xpre 0 0 out vcm vdd ipre vdd 0 preamp

.control
set num_threads=1

* sweep pre_out above vcm_pre and record the current into the vcm pin
dc vforce 0 0.5 1m
let sink_a = -i(vcm)
set wr_singlescale
set wr_vecnames
wrdata window.txt sink_a

* measure the copy of the feedback capacitor that the bench adds on vprobe, at 1 kHz
ac lin 1 1k 1k
let feedback_ff = -imag(i(vprobe))/(2*pi*1k)*1e15
print feedback_ff
.endc
.end
