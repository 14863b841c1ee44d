threshold: smallest detected spike of one mismatch sample at threshold code 15
.include ../cells/spike_channel.spice
.include fixture.spice
.include dut.spice
.param tcode=15 nspk=1 t0=0.6m period=2m amp=100u
.options method=gear reltol=1e-4

.control
set num_threads=1

* Find the operating point by a 10 ms pseudo-transient from power-up
* Newton and gmin stepping fail on this netlist at ss_cold, ff_hot and in mismatch samples. The preamplifier's
* pseudo-resistors settle over seconds, so its output can sit up to about 0.1 V off vcm_pre in this state.
optran 0 0 0 1u 10m 0
save v(spike) v(vdd) v(xdut.dda_out) v(xdut.vcm_out) v(xdut.fast) v(xdut.slow)

* DDA gain of this sample near the band centre
ac lin 1 2.7k 2.7k
let dda_gain = mag(v(xdut.dda_out) - v(xdut.vcm_out))/mag(v(xdut.fast) - v(xdut.slow))
print dda_gain

* bisect the spike amplitude between 50 uV and 178 uV
* The amplitude source is altered without a reset, so each run starts from the last state.
setplot const
let low = 50u
let high = 178u
let hits = 0
let misses = 0
let resting = 0
let step = 0
while step < 7
  let middle = (low + high)/2
  alter vamp dc = $&middle
  tran 0.5u 1.3m 0 0.5u
  let half = vecmax(v(vdd))/2
  meas tran rest_max max v(spike) from=0 to=0.6m
  meas tran hit_max max v(spike) from=0.6m to=1.2m
  if rest_max > half
    let const.resting = const.resting + 1
  end
  if hit_max > half
    let const.high = const.middle
    let const.hits = const.hits + 1
  else
    let const.low = const.middle
    let const.misses = const.misses + 1
  end
  setplot const
  let step = step + 1
end

* a sample that rests high, or whose threshold is outside the search, gives no figure
print resting
if resting > 0
  echo "threshold: the spike output was high before the spike, so this sample has no threshold"
else
  if hits = 0
    echo "threshold: no spike up to 178 uV was detected"
  else
    if misses = 0
      echo "threshold: every spike down to 50 uV was detected"
    else
      let input_uv = high*1e6
      print input_uv
    end
  end
end
.endc
.end
