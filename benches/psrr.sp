psrr: input-referred supply rejection at 1 kHz, and vdd to the comparator input at 100 kHz
.include ../cells/spike_channel.spice
.include fixture.spice
.include dut.spice
.param actis=0 acvdd=0
.options method=gear reltol=1e-4

.control
set num_threads=1

* find the operating point and check that it is settled
op
let electrode_uv = abs(v(inp) - v(el_rec))*1e6
print electrode_uv
if electrode_uv > 1
  echo "psrr: error: the electrode is off its DC level, so the operating point is not settled"
  quit
end
save v(xdut.pre_out) v(xdut.dda_out) v(xdut.ith)
setplot const
let signal_pre_1k = 0
let signal_cmp_1k = 0
let supply_pre_1k = 0
let supply_cmp_1k = 0
let supply_cmp_100 = 0

* signal gains from the tissue
alterparam actis=1
alterparam acvdd=0
reset
ac dec 20 100 200k
let pre = mag(v(xdut.pre_out))
let cmp = mag(v(xdut.dda_out) - v(xdut.ith))
meas ac signal_pre find pre at=1k
meas ac signal_cmp find cmp at=1k
let const.signal_pre_1k = signal_pre
let const.signal_cmp_1k = signal_cmp
set signal_plot = $curplot

* supply gains
alterparam actis=0
alterparam acvdd=1
reset
ac dec 20 100 200k
let pre = mag(v(xdut.pre_out))
let cmp = mag(v(xdut.dda_out) - v(xdut.ith))
meas ac supply_pre find pre at=1k
meas ac supply_cmp find cmp at=1k
meas ac supply_cmp_100k find cmp at=100k
let const.supply_pre_1k = supply_pre
let const.supply_cmp_1k = supply_cmp
let const.supply_cmp_100 = supply_cmp_100k

* write both rejections over the sweep
let pre_rejection_db = db({$signal_plot}.pre/pre)
let channel_rejection_db = db({$signal_plot}.cmp/cmp)
set wr_singlescale
set wr_vecnames
wrdata psrr_sweep.txt pre_rejection_db channel_rejection_db

* rejection, each output referred to the tissue by its own gain
* A gain of zero means that an analysis or a measure failed, so no figure is printed.
setplot const
if signal_pre_1k <= 0 or signal_cmp_1k <= 0 or supply_pre_1k <= 0 or supply_cmp_1k <= 0 or supply_cmp_100 <= 0
  echo "psrr: error: a gain is zero, so an analysis or a measure failed"
  quit
end
let psrr_pre_db = 20*log10(signal_pre_1k/supply_pre_1k)
let psrr_channel_db = 20*log10(signal_cmp_1k/supply_cmp_1k)
let psrr_db = psrr_pre_db
if psrr_channel_db < psrr_db
  let psrr_db = psrr_channel_db
end
let psr_cmp_100k_db = -20*log10(supply_cmp_100)
print psrr_pre_db
print psrr_channel_db
print psrr_db
print psr_cmp_100k_db
.endc
.end
