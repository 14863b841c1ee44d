Preamplifier block bench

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

* break the loop between vn and vg
Xdut inp inn out vcm por ibias vdd 0 vn vg preamp_core
Vbreak vg vn 0 ac 0

* load the output with both low-pass sections
* Each load is one 1000 um2 PMOS input gate. Its source, drain and well sit at the level of a
* replica run at the fast section's 24 nA per device, so the load (2.1 pF each) follows the corner.
Ireplica 0 replica 24n
XMreplica 0 vcm replica replica sg13_hv_pmos w=40u l=25u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
Egate_bias gate_bias 0 replica 0 1
XMslow gate_bias out gate_bias gate_bias sg13_hv_pmos w=40u l=25u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMfast gate_bias out gate_bias gate_bias sg13_hv_pmos w=40u l=25u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u

.control
set num_threads=1
save v(out) v(inp) v(inn) v(vdd) vsupply#branch

* find the operating point and supply current
echo "preamp: operating point"
op
let idd_ua = -i(vsupply) * 1e6
set vdd_level = "$&v(vdd)"
echo "idd_ua = $&idd_ua"
echo "out_dc_v = $&v(out)"

* measure the gain from the input pins
echo "preamp: gain"
ac dec 20 100u 100meg
let gain_db = db(v(out) / (v(inp) - v(inn)))
meas ac gain_min_db min gain_db from=300 to=5k
meas ac gain_max_db max gain_db from=300 to=5k
meas ac gain_1k_db find gain_db at=1k
let gain_3db = gain_1k_db - 3
meas ac f_low_hz when gain_db=$&gain_3db rise=1
meas ac f_high_hz when gain_db=$&gain_3db fall=1
set gain_1k = "$&gain_1k_db"

* refer the supply gain at 1 kHz to the input
echo "preamp: supply rejection"
alter vtissue acmag=0
alter vsupply acmag=1
ac lin 1 1k 1k
let psrr_db = $gain_1k - db(v(out))
echo "psrr_db = $&psrr_db"

* integrate the noise referred to the tissue source
* A save list stops .noise from storing anything, so it is cleared first.
echo "preamp: noise"
alter vsupply acmag=0
alter vtissue acmag=1
delete all
noise v(out) vtissue dec 20 300 5k 1000
let noise_uvrms = inoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms"

* share of the two pseudo-resistors, referred to the input like the total
let pseudo_out = sqrt(noise2.onoise_n.xdut.xmprn.nsg13_hv_nmos^2 + noise2.onoise_n.xdut.xmprp.nsg13_hv_nmos^2)
let pseudo_uvrms = noise_uvrms*pseudo_out/onoise_total
echo "pseudo_resistor_uvrms = $&pseudo_uvrms"
save v(vn) v(vg)

* take the loop gain T = -v(vn)/v(vg) with por low
echo "preamp: loop gain"
alter vtissue acmag=0
alter vbreak acmag=1
ac dec 20 1 100meg
let loop_db = db(-v(vn) / v(vg))
let loop_deg = 180 / pi * cph(-v(vn) / v(vg))
meas ac f_unity_hz when loop_db=0 fall=1
meas ac loop_unity_deg find loop_deg at=f_unity_hz
* Wrap the margin into -180 to 180 deg, because cph unwraps from 1 Hz and ends a whole turn away here
let pm_deg = 180 + loop_unity_deg
let pm_deg = pm_deg - 360*floor((pm_deg + 180)/360)
echo "pm_deg = $&pm_deg"

* repeat with por high, where the loop is a follower and T at 1 Hz is the OTA gain
alter vpor dc=$vdd_level
ac dec 20 1 100meg
let loop_db = db(-v(vn) / v(vg))
let loop_deg = 180 / pi * cph(-v(vn) / v(vg))
meas ac ota_gain_db find loop_db at=1
meas ac f_unity_por_hz when loop_db=0 fall=1
meas ac loop_unity_por_deg find loop_deg at=f_unity_por_hz
let pm_por_deg = 180 + loop_unity_por_deg
let pm_por_deg = pm_por_deg - 360*floor((pm_por_deg + 180)/360)
echo "pm_por_deg = $&pm_por_deg"
.endc

.end
