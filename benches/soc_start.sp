soc_start: operating point of the channel under the SoC's instance path, from nodesets written for it
.include ../cells/spike_channel.spice
.include fixture.spice
.include soc.spice
* written by `make nodesets` for instance xsoc.xchannel, with iref mapped to the SoC's net iref
.include nodesets/soc.spice
.options method=gear reltol=1e-4

.control
set num_threads=1

* Newton's method from the instance's nodesets, with no fallback
* ngspice 45 falls back on a transient operating point by default. An optran step of 0 switches that
* off, so a failed operating point ends the run with an error before any figure.
set strict_errorhandling
optran 1 1 1 0 10m 0
op

* the electrode settles on its DC level only at the true operating point
let electrode_uv = abs(v(inp) - v(el_rec))*1e6
let dda_rest_mv = (v(xsoc.xchannel.dda_out) - v(xsoc.xchannel.vcm_out))*1e3
let trip_mv = (v(xsoc.xchannel.ith) - v(xsoc.xchannel.vcm_out))*1e3
let pre_out_mv = (v(xsoc.xchannel.pre_out) - v(xsoc.xchannel.vcm_pre))*1e3
if electrode_uv > 1
  echo "soc_start: error: the electrode is off its DC level, so the operating point is not settled"
  quit 1
end
print electrode_uv dda_rest_mv trip_mv pre_out_mv
.endc
.end
