Preamplifier layout bench

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/preamp.spice

.param vdd=3.3
* Use Sparse, because KLU gives wrong .noise results.
.options sparse

* apply supplies and bias
Vsupply vdd 0 {vdd} ac 0
Vcm vcm 0 1.4
Vpor por 0 0
Ibias ibias 0 1u

* drive inp through the recording electrode and its 50 mV offset
Vtissue tissue 0 0 ac 1
Voffset tissue electrode 50m
Celectrode electrode inp 160p
Relectrode electrode inp 100meg noisy=0

* tie inn to tissue through the reference electrode
Creference 0 inn 160p
Rreference 0 inn 100meg noisy=0

* the drawn preamplifier, loop closed inside
Xdut inp inn out vcm por ibias vdd 0 preamp

* load the output with both low-pass sections
* Each load is one 1000 um2 PMOS input gate, biased by a replica at the fast section's current.
Ireplica 0 replica 24n
XMreplica 0 vcm replica replica sg13_hv_pmos w=40u l=25u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
Egate_bias gate_bias 0 replica 0 1
XMslow gate_bias out gate_bias gate_bias sg13_hv_pmos w=40u l=25u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMfast gate_bias out gate_bias gate_bias sg13_hv_pmos w=40u l=25u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u

.control
set num_threads=1
save v(out) v(inp) v(inn) v(vdd) vsupply#branch

* find the operating point
echo "preamp_layout: operating point"
op
let idd_ua = -i(vsupply) * 1e6
echo "idd_ua = $&idd_ua"
echo "out_dc_v = $&v(out)"
set vdd_level = "$&v(vdd)"

* measure the gain from the input pins
echo "preamp_layout: gain"
ac dec 20 100u 100meg
let gain_db = db(v(out) / (v(inp) - v(inn)))
meas ac gain_min_db min gain_db from=300 to=5k
meas ac gain_max_db max gain_db from=300 to=5k
meas ac gain_1k_db find gain_db at=1k
let gain_3db = gain_1k_db - 3
meas ac f_low_hz when gain_db=$&gain_3db rise=1
meas ac f_high_hz when gain_db=$&gain_3db fall=1

* check the closed loop for peaking above the band, a sign of low phase margin
meas ac gain_top_db max gain_db from=5k to=10meg
let peaking_db = gain_top_db - gain_1k_db
echo "peaking_db = $&peaking_db"
set gain_1k = "$&gain_1k_db"

* refer the supply gain at 1 kHz to the input
echo "preamp_layout: supply rejection"
alter vtissue acmag=0
alter vsupply acmag=1
ac lin 1 1k 1k
let psrr_db = $gain_1k - db(v(out))
echo "psrr_db = $&psrr_db"

* integrate the noise referred to the tissue source
* A save list stops .noise from storing anything, so it is cleared first.
echo "preamp_layout: noise"
alter vsupply acmag=0
alter vtissue acmag=1
delete all
noise v(out) vtissue dec 20 300 5k
let noise_uvrms = inoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms"

* repeat the peaking check with por high, where the OTA is a unity follower of vcm
echo "preamp_layout: follower"
save v(out) v(vcm)
alter vtissue acmag=0
alter vcm acmag=1
alter vpor dc=$vdd_level
ac dec 20 1k 100meg
let follower_db = db(v(out) / v(vcm))
meas ac follower_peaking_db max follower_db from=1k to=100meg
.endc

.end
