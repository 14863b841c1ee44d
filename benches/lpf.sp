Low-pass sections, cutoff and tail current against the cutoff code
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/bias.spice
.include ../cells/lpf.spice

.param vdd=3.3
.param code=8

vsupply vdd 0 {vdd}
iref vdd iref 1u

* Cutoff code, the same for both sections
vbit3 bit3 0 {vdd*floor(code/8)}
vbit2 bit2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vbit1 bit1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vbit0 bit0 0 {vdd*(code-2*floor(code/2))}
rcs3 bit3 cs3 1k
rcs2 bit2 cs2 1k
rcs1 bit1 cs1 1k
rcs0 bit0 cs0 1k
rcf3 bit3 cf3 1k
rcf2 bit2 cf2 1k
rcf1 bit1 cf1 1k
rcf0 bit0 cf0 1k

* Nominal threshold code
vhi hi 0 {vdd}
rth3 hi th3 1k
rth2 th2 0 1k
rth1 th1 0 1k
rth0 th0 0 1k

xbias iref cs3 cs2 cs1 cs0 cf3 cf2 cf1 cf0 th3 th2 th1 th0 ipre ilpfs ilpff idda icmp ith
+ vcm_pre vcm_out por vdd 0 bias

* Loads of the other bias outputs
XMlpre ipre ipre vdd vdd sg13_hv_pmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMldda idda idda vdd vdd sg13_hv_pmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMlcmp icmp icmp vdd vdd sg13_hv_pmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vith ith 0 1.4

* Input on vcm_pre
vac in vcm_pre dc 0 ac 1

xslow in slow ilpfs vdd 0 lpf
xfast in fast ilpff vdd 0 lpf

* DDA input gates, channel held at the DDA tail voltage
vddatail ddatail 0 2.0
XMdslow ddatail slow ddatail ddatail sg13_hv_pmos w=40u l=25u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMdfast ddatail fast ddatail ddatail sg13_hv_pmos w=40u l=25u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u

.control
set num_threads=1
let fc_slow_code8 = 0
let fc_fast_code8 = 0
foreach c 0 8 15
  alterparam code=$c
  reset

  * Tail currents
  op
  let itail_slow = @n.xslow.xcore.xmtail.nsg13_hv_pmos[ids]*1e9
  let itail_fast = @n.xfast.xcore.xmtail.nsg13_hv_pmos[ids]*1e9
  echo "itail_slow_code{$c}_na = $&itail_slow"
  echo "itail_fast_code{$c}_na = $&itail_fast"

  * Cutoffs
  ac dec 100 10 1meg
  let rel_slow = vdb(slow) - vdb(slow)[0]
  let rel_fast = vdb(fast) - vdb(fast)[0]
  meas ac fc_slow when rel_slow=-3
  meas ac fc_fast when rel_fast=-3
  echo "fc_slow_code{$c}_hz = $&fc_slow"
  echo "fc_fast_code{$c}_hz = $&fc_fast"
  if $c = 8
    let ratio = fc_fast/fc_slow
    echo "ratio_code8 = $&ratio"
  end
end
.endc
.end
