model blocks: threshold node, comparator trips and delay, power-on pulse
.param ramp=0 tcode=0 below=-5m above=12m ramp_time=3.4m stepped=-5m
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

* supply and reference current, as the channel's fixture gives them
vsup vdd_src 0 pwl(0 {(1 - ramp)*vdd} 100u {vdd})
rsup vdd_src vdd 1
csup vdd 0 100p
iref vdd iref dc 1u pwl(0 {(1 - ramp)*1u} 100u 1u)
rref vdd iref 100meg
cref vdd iref 20f
cpin iref 0 0.1p

* static code pins through 1 kohm, cutoff code 8
vcs3 cs3_d 0 {vdd}
rcs3 cs3_d cs3 1k
rcs2 cs2 0 1k
rcs1 cs1 0 1k
rcs0 cs0 0 1k
rcf3 cs3_d cf3 1k
rcf2 cf2 0 1k
rcf1 cf1 0 1k
rcf0 cf0 0 1k
vth3 th3_d 0 {vdd*bit(tcode, 8)}
vth2 th2_d 0 {vdd*bit(tcode, 4)}
vth1 th1_d 0 {vdd*bit(tcode, 2)}
vth0 th0_d 0 {vdd*bit(tcode, 1)}
rth3 th3_d th3 1k
rth2 th2_d th2 1k
rth1 th1_d th1 1k
rth0 th0_d th0 1k

xbias iref cs3 cs2 cs1 cs0 cf3 cf2 cf1 cf0 th3 th2 th1 th0 ipre ilpfs ilpff idda icmp ith
+ vcm_pre vcm_out por vdd 0 bias

* loads of the other bias outputs, the blocks' own diodes
XMlpre ipre ipre vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlslow ilpfs ilpfs vdd vdd sg13_hv_pmos w=10u l=40u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMlfast ilpff ilpff vdd vdd sg13_hv_pmos w=10u l=40u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMldda idda idda vdd vdd sg13_hv_pmos w=16u l=10u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XCWpor por 0 cparasitic c=20f
XCWvcmp vcm_pre 0 cparasitic c=30f

* comparator, its input driven from vcm_out through the DDA's place
vin in_ramp vcm_out pwl(0 {below} 0.2m {below} {0.2m + ramp_time} {above} {0.2m + 2*ramp_time} {below})
vstep in_src in_ramp pwl(0 0 20u 0 20.005u {stepped - below})
rin in_src in 1k
xcmp in ith vcm_out spike icmp vdd 0 comparator
XCWin in 0 cparasitic c=20f
XCWith ith 0 cparasitic c=10f

* digital load on the spike pin
xload_n spike_b spike 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_p spike_b spike vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_w spike 0 cparasitic c=20f

.options method=gear reltol=1e-4

.control
set num_threads=1

* read the threshold node at every code, the input held under both trips
let code = 0
while code < 16
  alterparam tcode = $&code
  reset
  op
  let node_mv = (v(ith) - v(vcm_out))*1e3
  let spike_v = v(spike)
  echo "threshold code=$&code node_mv=$&node_mv spike_v=$&spike_v"
  let code = code + 1
end

* ramp the input up and down at threshold code 8
* The ramp is 5 mV/ms, so the comparator's delay moves a trip by under 0.05 mV.
alterparam tcode = 8
reset
save v(in) v(vcm_out) v(spike) v(vdd) v(ith) v(por) v(xbias.vddlow)
tran 2u 7.2m 0 5u
let half = vecmax(v(vdd))/2
let input = v(in) - v(vcm_out)
meas tran time_up when v(spike)=$&half rise=1
meas tran time_down when v(spike)=$&half fall=1
meas tran trip_up find input at=$&time_up
meas tran trip_down find input at=$&time_down
meas tran node_low find v(ith) at=0.1m
let trip_up_mv = trip_up*1e3
let trip_down_mv = trip_down*1e3
let hysteresis_mv = trip_up_mv - trip_down_mv
let node_low_mv = (node_low - v(vcm_out)[0])*1e3
print trip_up_mv trip_down_mv hysteresis_mv

* step the input to 2 mV over the upper trip for the delay
let step_level = trip_up + 2m
alterparam stepped = $&step_level
alterparam above = -5m
reset
tran 5n 60u 0 20n
let half = vecmax(v(vdd))/2
meas tran time_out when v(spike)=$&half rise=1
let cmp_delay_us = (time_out - 20u)*1e6
print cmp_delay_us

* power up from 0 V and time the power-on pulse
alterparam ramp = 1
alterparam stepped = -5m
alterparam tcode = 8
reset
tran 0.5u 4m 0 0.5u
let half_supply = v(vdd)/2
let detector = v(xbias.vddlow) - half_supply
let pulse = v(por) - half_supply
meas tran released when detector=0 fall=last
meas tran vdd_on_v find v(vdd) at=$&released
meas tran por_end when pulse=0 fall=last
let por_ms = (por_end - released)*1e3
print vdd_on_v por_ms
.endc
.end
