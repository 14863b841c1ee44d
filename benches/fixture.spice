* Channel testbench fixture

* kit models at typical, for a run by hand
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* defaults for a run by hand
.param vdd=3.3 ripple=0 ramp=0 cycle=0 dip=0 acvdd=0 actis=1
.param ccode=8 tcode=8 tcode_next=8 tnext=10 tback=20
.param amp=80u t0=1m period=2m nspk=5 nsig=0 tsample=10u
.param cref=160p rref=100meg step=0 tfall=10 trise=20

* supply: 1 ohm source with 100 pF of decoupling, optional 100 kHz square ripple with 5 ns edges, optional 100 us ramp from 0 V
* A clean supply gets no edges at all, to spare the simulator 4000 breakpoints.
* The restart bench also cuts the supply at 0.9 ms and powers up again at 1 ms (cycle), and dips it to 1.8 V for 100 us from 10.02 ms, with 20 us and 50 us edges (dip).
vsup vdd_src 0 dc {vdd} ac {acvdd} pulse({vdd - ripple/2} {vdd + ripple/2} 0 5n 5n 4.995u {ripple > 0 ? 10u : 1})
vramp vdd_ramp vdd_src pwl(0 {-ramp*vdd} 100u 0 0.9m 0 0.91m {-cycle*vdd} 1m {-cycle*vdd} 1.1m 0
+ 10m 0 10.02m {-dip*(vdd - 1.8)} 10.12m {-dip*(vdd - 1.8)} 10.17m 0)
rsup vdd_ramp vdd 1
csup vdd 0 100p

* reference current from vdd, with a real source's output resistance and capacitance
iref vdd iref dc 1u pwl(0 {(1 - ramp)*1u} 100u 1u 0.9m 1u 0.91m {(1 - cycle)*1u} 1m {(1 - cycle)*1u} 1.1m 1u)
rref vdd iref 100meg
cref vdd iref 20f
cpin iref 0 0.1p

* tissue: biphasic spike train, seeded noise, and the small-signal source
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}
.func lobe(p) {p < 0 ? 0 : p < 0.25m ? -sin(pi*p/0.25m) : p < 0.85m ? 0.4*sin(pi*(p - 0.25m)/0.6m) : 0}
.func phase(t) {t - t0 - period*floor((t - t0)/period)}
.func active(t) {t >= t0 && t < t0 + (nspk - 0.5)*period}
* The amplitude is a source, so that a search can change it with alter and keep the operating point.
vamp amp_ctl 0 dc {amp}
bspike tis_spike 0 v = v(amp_ctl)*(active(time) ? lobe(phase(time)) : 0)
vnoise tis_noise tis_spike dc 0 trrandom(2 {nsig > 0 ? tsample : 1} 0 {nsig} 0)
vtis tis tis_noise dc 0 ac {actis}

* marker: high for the detection window after each spike start
bmark mark 0 v = active(time) && phase(time) < 0.6m ? 1 : 0

* recording electrode with its 50 mV offset, and the reference electrode
* The recovery benches give the reference electrode other values (cref, rref), and move the recording
* electrode by step at tfall and back at trise, with 5 ns edges; by default both times lie past every run.
voff tis el_rec pwl(0 0.05 {tfall} 0.05 {tfall + 5n} {0.05 + step} {trise} {0.05 + step} {trise + 5n} 0.05)
cel_rec el_rec inp 160p
rel_rec el_rec inp 100meg noisy=0
cel_ref 0 inn {cref}
rel_ref 0 inn {rref} noisy=0

* static code pins through 1 kohm
vcs3 cs3_d 0 {vdd*bit(ccode, 8)}
vcs2 cs2_d 0 {vdd*bit(ccode, 4)}
vcs1 cs1_d 0 {vdd*bit(ccode, 2)}
vcs0 cs0_d 0 {vdd*bit(ccode, 1)}
* The code step bench moves the threshold pins to tcode_next at tnext and back to tcode at tback.
* By default both times lie past every run, so the pins stay static. The edges take 20 ns, because with
* 5 ns or 10 ns edges the transient stops with 'timestep too small' on vdd as a threshold switch turns on.
vth3 th3_d 0 dc {vdd*bit(tcode, 8)} pwl(0 {vdd*bit(tcode, 8)} {tnext} {vdd*bit(tcode, 8)} {tnext + 20n} {vdd*bit(tcode_next, 8)}
+ {tback} {vdd*bit(tcode_next, 8)} {tback + 20n} {vdd*bit(tcode, 8)})
vth2 th2_d 0 dc {vdd*bit(tcode, 4)} pwl(0 {vdd*bit(tcode, 4)} {tnext} {vdd*bit(tcode, 4)} {tnext + 20n} {vdd*bit(tcode_next, 4)}
+ {tback} {vdd*bit(tcode_next, 4)} {tback + 20n} {vdd*bit(tcode, 4)})
vth1 th1_d 0 dc {vdd*bit(tcode, 2)} pwl(0 {vdd*bit(tcode, 2)} {tnext} {vdd*bit(tcode, 2)} {tnext + 20n} {vdd*bit(tcode_next, 2)}
+ {tback} {vdd*bit(tcode_next, 2)} {tback + 20n} {vdd*bit(tcode, 2)})
vth0 th0_d 0 dc {vdd*bit(tcode, 1)} pwl(0 {vdd*bit(tcode, 1)} {tnext} {vdd*bit(tcode, 1)} {tnext + 20n} {vdd*bit(tcode_next, 1)}
+ {tback} {vdd*bit(tcode_next, 1)} {tback + 20n} {vdd*bit(tcode, 1)})
rcs3 cs3_d cs3 1k
rcs2 cs2_d cs2 1k
rcs1 cs1_d cs1 1k
rcs0 cs0_d cs0 1k
rcf3 cs3_d cf3 1k
rcf2 cs2_d cf2 1k
rcf1 cs1_d cf1 1k
rcf0 cs0_d cf0 1k
rth3 th3_d th3 1k
rth2 th2_d th2 1k
rth1 th1_d th1 1k
rth0 th0_d th0 1k
