* Preamplifier

.subckt preamp_core inp inn out vcm por ibias vdd vss vn vg

* mirror the bias input
XMbias ibias ibias vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA from the pin, L=8u for mirror accuracy
XMtail tail ibias vdd vdd sg13_hv_pmos w=17.6u l=8u ng=1 as=5.984p ad=5.984p ps=35.88u pd=35.88u $ 8.5 uA tail for the pair gm
XMnref nbias ibias vdd vdd sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.5 uA into the sink reference
XMncref ncasc ibias vdd vdd sg13_hv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.25 uA for the NMOS cascode bias
XMnbias nbias nbias vss vss sg13_hv_nmos w=1.2u l=15u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ diode for the 5 uA folding sinks

* bias the NMOS cascodes
XMncup ncasc ncasc nstack vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wider than the lower diode, keeps the sinks 0.3 V above Vdsat
XMncdn nstack nstack vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ strong inversion, about one sink Vgs

* bias the PMOS cascodes
XMpcref pcasc nbias vss vss sg13_hv_nmos w=0.5u l=15u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.25 uA for the PMOS cascode bias
XMpcup pstack pstack vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ strong inversion, about one load Vsg
XMpcdn pcasc pcasc pstack vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide, so the loads keep 0.7 V of Vsd at 3.0 V

* sense the inputs
XMinn fold_out vg tail tail sg13_hv_pmos w=240u l=1.2u ng=1 as=81.6p ad=81.6p ps=480.68u pd=480.68u $ 288 um2 for flicker noise, gm/Id about 21
XMinp fold_ref vp tail tail sg13_hv_pmos w=240u l=1.2u ng=1 as=81.6p ad=81.6p ps=480.68u pd=480.68u $ same as XMinn

* fold into the NMOS cascodes
XMsinkr fold_ref nbias vss vss sg13_hv_nmos w=10u l=15u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 5 uA at gm/Id about 5, keeps their noise under the pair
XMsinko fold_out nbias vss vss sg13_hv_nmos w=10u l=15u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ same as XMsinkr
XMcasnr mirror ncasc fold_ref vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ low Vdsat for output swing
XMcasno out ncasc fold_out vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as XMcasnr

* mirror the folded current to the output
XMloadr load_ref mirror vdd vdd sg13_hv_pmos w=3u l=12u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 0.7 uA, long L for flicker noise
XMloado load_out mirror vdd vdd sg13_hv_pmos w=3u l=12u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ same as XMloadr
XMcaspr mirror pcasc load_ref vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ low Vdsat for output swing
XMcaspo out pcasc load_out vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as XMcaspr

* set the DC levels with pseudo-resistors
* Each is one long NMOS in weak inversion with its gate a replica Vgs above vcm, so its conductance is
* the replica current scaled by W/L, about 2e-11 S at every corner (low corner near 25 Hz with Cf).
XMprn vn prgate out vss sg13_hv_nmos w=0.3u l=42u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ W/L 1/3600 of the replica
XMprp vp prgate vcm vss sg13_hv_nmos w=0.3u l=42u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches XMprn so leakage offsets cancel at out

* bias the pseudo-resistor gates
XMprs1 prs1 ibias vdd vdd sg13_hv_pmos w=0.5u l=32u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ four in series, 1/64 of the 1 uA diode
XMprs2 prs2 ibias prs1 vdd sg13_hv_pmos w=0.5u l=32u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ four in series, 1/64 of the 1 uA diode
XMprs3 prs3 ibias prs2 vdd sg13_hv_pmos w=0.5u l=32u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ four in series, 1/64 of the 1 uA diode
XMprs4 prgate ibias prs3 vdd sg13_hv_pmos w=0.5u l=32u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ four in series, about 16 nA
XMprr prgate prgate vcm vss sg13_hv_nmos w=25u l=2u ng=1 m=32 as=8.5p ad=8.5p ps=50.68u pd=50.68u $ replica, 32 units of 25/2, W/L 400 in weak inversion
XCprgate prgate vss cap_cmim w=26u l=26u $ 1 pF, holds the gates against coupling from out

* short the pseudo-resistors while por is high
XMswn vn por out vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Ron well under 30 kohm keeps the follower stable
XMswp vp por vcm vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XMswn so injection and leakage cancel at out

* detect overload on out
* A pair at 0.25 uA with W/L 1/8 passes 80% of its tail on the out side about 0.12 V above vcm,
* so spikes, ripple and hum stay inside the window at every corner.
XMwtail wtail nbias vss vss sg13_hv_nmos w=0.6u l=15u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 0.25 uA, half the sink reference
XMwa wa out wtail vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ strong inversion sets the window
XMwb wb vcm wtail vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as XMwa
XMwla wa wa vdd vdd sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode load
XMwlb wb wb vdd vdd sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeps the pair's drains alike
XMwca ovl wa vdd vdd sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copies the out side
XMwra ovl nbias vss vss sg13_hv_nmos w=0.48u l=15u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u $ 0.2 uA, trips at 80% of the tail

* clamp out at the window's edge
* Above the edge the copy's excess over 0.2 uA, at most 50 nA, flows into XMcdiode, and XMclamp sinks
* a five-hundredth of it from vp, which pulls out down as a current into vn would. The divider keeps
* the loop, an integrator on Cf, well inside the preamplifier's own bandwidth, and keeps XMcdiode's
* pole fast at the picoamperes that hold out at the edge. Below vn the pseudo-resistor conducts
* strongly, so the lower side needs no clamp.
* At rest ovl sits about 0.1 V above vss, where XMcdiode leaks nanoamperes at 70 C. XMclamp is made
* small so that its share of that, sunk from vp, stays near a picoampere: any DC current through the
* pseudo-resistors raises their conductance and the low corner (150 Hz at ff_hot with W/L 0.1).
* It has no dummy on vn, whose leakage would have to pass XMprn's weak side.
XMcdiode ovl ovl vss vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ takes the excess, W/L 10
XMclamp vp ovl vss vss sg13_hv_nmos w=0.3u l=15u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ W/L 0.02, a five-hundredth of the excess

* close the feedback
* Bottom plates (minus) face vn and vp. The kit puts a 55 mohm resistor in series with the top plate, and
* 100 of them on a pseudo-resistor node leave enough round-off current to move its DC level by 0.4 V.
XCfn out vn cap_cmim w=8.2u l=8.2u $ 102 fF unit, the smallest that meets 100 fF
XCfp vss vp cap_cmim w=8.2u l=8.2u $ same unit as XCfn

* couple the inverting input
XCinn1 inp vn cap_cmim w=8.2u l=8.2u $ 100 units of Cf set 40 dB
XCinn2 inp vn cap_cmim w=8.2u l=8.2u
XCinn3 inp vn cap_cmim w=8.2u l=8.2u
XCinn4 inp vn cap_cmim w=8.2u l=8.2u
XCinn5 inp vn cap_cmim w=8.2u l=8.2u
XCinn6 inp vn cap_cmim w=8.2u l=8.2u
XCinn7 inp vn cap_cmim w=8.2u l=8.2u
XCinn8 inp vn cap_cmim w=8.2u l=8.2u
XCinn9 inp vn cap_cmim w=8.2u l=8.2u
XCinn10 inp vn cap_cmim w=8.2u l=8.2u
XCinn11 inp vn cap_cmim w=8.2u l=8.2u
XCinn12 inp vn cap_cmim w=8.2u l=8.2u
XCinn13 inp vn cap_cmim w=8.2u l=8.2u
XCinn14 inp vn cap_cmim w=8.2u l=8.2u
XCinn15 inp vn cap_cmim w=8.2u l=8.2u
XCinn16 inp vn cap_cmim w=8.2u l=8.2u
XCinn17 inp vn cap_cmim w=8.2u l=8.2u
XCinn18 inp vn cap_cmim w=8.2u l=8.2u
XCinn19 inp vn cap_cmim w=8.2u l=8.2u
XCinn20 inp vn cap_cmim w=8.2u l=8.2u
XCinn21 inp vn cap_cmim w=8.2u l=8.2u
XCinn22 inp vn cap_cmim w=8.2u l=8.2u
XCinn23 inp vn cap_cmim w=8.2u l=8.2u
XCinn24 inp vn cap_cmim w=8.2u l=8.2u
XCinn25 inp vn cap_cmim w=8.2u l=8.2u
XCinn26 inp vn cap_cmim w=8.2u l=8.2u
XCinn27 inp vn cap_cmim w=8.2u l=8.2u
XCinn28 inp vn cap_cmim w=8.2u l=8.2u
XCinn29 inp vn cap_cmim w=8.2u l=8.2u
XCinn30 inp vn cap_cmim w=8.2u l=8.2u
XCinn31 inp vn cap_cmim w=8.2u l=8.2u
XCinn32 inp vn cap_cmim w=8.2u l=8.2u
XCinn33 inp vn cap_cmim w=8.2u l=8.2u
XCinn34 inp vn cap_cmim w=8.2u l=8.2u
XCinn35 inp vn cap_cmim w=8.2u l=8.2u
XCinn36 inp vn cap_cmim w=8.2u l=8.2u
XCinn37 inp vn cap_cmim w=8.2u l=8.2u
XCinn38 inp vn cap_cmim w=8.2u l=8.2u
XCinn39 inp vn cap_cmim w=8.2u l=8.2u
XCinn40 inp vn cap_cmim w=8.2u l=8.2u
XCinn41 inp vn cap_cmim w=8.2u l=8.2u
XCinn42 inp vn cap_cmim w=8.2u l=8.2u
XCinn43 inp vn cap_cmim w=8.2u l=8.2u
XCinn44 inp vn cap_cmim w=8.2u l=8.2u
XCinn45 inp vn cap_cmim w=8.2u l=8.2u
XCinn46 inp vn cap_cmim w=8.2u l=8.2u
XCinn47 inp vn cap_cmim w=8.2u l=8.2u
XCinn48 inp vn cap_cmim w=8.2u l=8.2u
XCinn49 inp vn cap_cmim w=8.2u l=8.2u
XCinn50 inp vn cap_cmim w=8.2u l=8.2u
XCinn51 inp vn cap_cmim w=8.2u l=8.2u
XCinn52 inp vn cap_cmim w=8.2u l=8.2u
XCinn53 inp vn cap_cmim w=8.2u l=8.2u
XCinn54 inp vn cap_cmim w=8.2u l=8.2u
XCinn55 inp vn cap_cmim w=8.2u l=8.2u
XCinn56 inp vn cap_cmim w=8.2u l=8.2u
XCinn57 inp vn cap_cmim w=8.2u l=8.2u
XCinn58 inp vn cap_cmim w=8.2u l=8.2u
XCinn59 inp vn cap_cmim w=8.2u l=8.2u
XCinn60 inp vn cap_cmim w=8.2u l=8.2u
XCinn61 inp vn cap_cmim w=8.2u l=8.2u
XCinn62 inp vn cap_cmim w=8.2u l=8.2u
XCinn63 inp vn cap_cmim w=8.2u l=8.2u
XCinn64 inp vn cap_cmim w=8.2u l=8.2u
XCinn65 inp vn cap_cmim w=8.2u l=8.2u
XCinn66 inp vn cap_cmim w=8.2u l=8.2u
XCinn67 inp vn cap_cmim w=8.2u l=8.2u
XCinn68 inp vn cap_cmim w=8.2u l=8.2u
XCinn69 inp vn cap_cmim w=8.2u l=8.2u
XCinn70 inp vn cap_cmim w=8.2u l=8.2u
XCinn71 inp vn cap_cmim w=8.2u l=8.2u
XCinn72 inp vn cap_cmim w=8.2u l=8.2u
XCinn73 inp vn cap_cmim w=8.2u l=8.2u
XCinn74 inp vn cap_cmim w=8.2u l=8.2u
XCinn75 inp vn cap_cmim w=8.2u l=8.2u
XCinn76 inp vn cap_cmim w=8.2u l=8.2u
XCinn77 inp vn cap_cmim w=8.2u l=8.2u
XCinn78 inp vn cap_cmim w=8.2u l=8.2u
XCinn79 inp vn cap_cmim w=8.2u l=8.2u
XCinn80 inp vn cap_cmim w=8.2u l=8.2u
XCinn81 inp vn cap_cmim w=8.2u l=8.2u
XCinn82 inp vn cap_cmim w=8.2u l=8.2u
XCinn83 inp vn cap_cmim w=8.2u l=8.2u
XCinn84 inp vn cap_cmim w=8.2u l=8.2u
XCinn85 inp vn cap_cmim w=8.2u l=8.2u
XCinn86 inp vn cap_cmim w=8.2u l=8.2u
XCinn87 inp vn cap_cmim w=8.2u l=8.2u
XCinn88 inp vn cap_cmim w=8.2u l=8.2u
XCinn89 inp vn cap_cmim w=8.2u l=8.2u
XCinn90 inp vn cap_cmim w=8.2u l=8.2u
XCinn91 inp vn cap_cmim w=8.2u l=8.2u
XCinn92 inp vn cap_cmim w=8.2u l=8.2u
XCinn93 inp vn cap_cmim w=8.2u l=8.2u
XCinn94 inp vn cap_cmim w=8.2u l=8.2u
XCinn95 inp vn cap_cmim w=8.2u l=8.2u
XCinn96 inp vn cap_cmim w=8.2u l=8.2u
XCinn97 inp vn cap_cmim w=8.2u l=8.2u
XCinn98 inp vn cap_cmim w=8.2u l=8.2u
XCinn99 inp vn cap_cmim w=8.2u l=8.2u
XCinn100 inp vn cap_cmim w=8.2u l=8.2u

* couple the non-inverting input
XCinp1 inn vp cap_cmim w=8.2u l=8.2u $ same as the inverting side
XCinp2 inn vp cap_cmim w=8.2u l=8.2u
XCinp3 inn vp cap_cmim w=8.2u l=8.2u
XCinp4 inn vp cap_cmim w=8.2u l=8.2u
XCinp5 inn vp cap_cmim w=8.2u l=8.2u
XCinp6 inn vp cap_cmim w=8.2u l=8.2u
XCinp7 inn vp cap_cmim w=8.2u l=8.2u
XCinp8 inn vp cap_cmim w=8.2u l=8.2u
XCinp9 inn vp cap_cmim w=8.2u l=8.2u
XCinp10 inn vp cap_cmim w=8.2u l=8.2u
XCinp11 inn vp cap_cmim w=8.2u l=8.2u
XCinp12 inn vp cap_cmim w=8.2u l=8.2u
XCinp13 inn vp cap_cmim w=8.2u l=8.2u
XCinp14 inn vp cap_cmim w=8.2u l=8.2u
XCinp15 inn vp cap_cmim w=8.2u l=8.2u
XCinp16 inn vp cap_cmim w=8.2u l=8.2u
XCinp17 inn vp cap_cmim w=8.2u l=8.2u
XCinp18 inn vp cap_cmim w=8.2u l=8.2u
XCinp19 inn vp cap_cmim w=8.2u l=8.2u
XCinp20 inn vp cap_cmim w=8.2u l=8.2u
XCinp21 inn vp cap_cmim w=8.2u l=8.2u
XCinp22 inn vp cap_cmim w=8.2u l=8.2u
XCinp23 inn vp cap_cmim w=8.2u l=8.2u
XCinp24 inn vp cap_cmim w=8.2u l=8.2u
XCinp25 inn vp cap_cmim w=8.2u l=8.2u
XCinp26 inn vp cap_cmim w=8.2u l=8.2u
XCinp27 inn vp cap_cmim w=8.2u l=8.2u
XCinp28 inn vp cap_cmim w=8.2u l=8.2u
XCinp29 inn vp cap_cmim w=8.2u l=8.2u
XCinp30 inn vp cap_cmim w=8.2u l=8.2u
XCinp31 inn vp cap_cmim w=8.2u l=8.2u
XCinp32 inn vp cap_cmim w=8.2u l=8.2u
XCinp33 inn vp cap_cmim w=8.2u l=8.2u
XCinp34 inn vp cap_cmim w=8.2u l=8.2u
XCinp35 inn vp cap_cmim w=8.2u l=8.2u
XCinp36 inn vp cap_cmim w=8.2u l=8.2u
XCinp37 inn vp cap_cmim w=8.2u l=8.2u
XCinp38 inn vp cap_cmim w=8.2u l=8.2u
XCinp39 inn vp cap_cmim w=8.2u l=8.2u
XCinp40 inn vp cap_cmim w=8.2u l=8.2u
XCinp41 inn vp cap_cmim w=8.2u l=8.2u
XCinp42 inn vp cap_cmim w=8.2u l=8.2u
XCinp43 inn vp cap_cmim w=8.2u l=8.2u
XCinp44 inn vp cap_cmim w=8.2u l=8.2u
XCinp45 inn vp cap_cmim w=8.2u l=8.2u
XCinp46 inn vp cap_cmim w=8.2u l=8.2u
XCinp47 inn vp cap_cmim w=8.2u l=8.2u
XCinp48 inn vp cap_cmim w=8.2u l=8.2u
XCinp49 inn vp cap_cmim w=8.2u l=8.2u
XCinp50 inn vp cap_cmim w=8.2u l=8.2u
XCinp51 inn vp cap_cmim w=8.2u l=8.2u
XCinp52 inn vp cap_cmim w=8.2u l=8.2u
XCinp53 inn vp cap_cmim w=8.2u l=8.2u
XCinp54 inn vp cap_cmim w=8.2u l=8.2u
XCinp55 inn vp cap_cmim w=8.2u l=8.2u
XCinp56 inn vp cap_cmim w=8.2u l=8.2u
XCinp57 inn vp cap_cmim w=8.2u l=8.2u
XCinp58 inn vp cap_cmim w=8.2u l=8.2u
XCinp59 inn vp cap_cmim w=8.2u l=8.2u
XCinp60 inn vp cap_cmim w=8.2u l=8.2u
XCinp61 inn vp cap_cmim w=8.2u l=8.2u
XCinp62 inn vp cap_cmim w=8.2u l=8.2u
XCinp63 inn vp cap_cmim w=8.2u l=8.2u
XCinp64 inn vp cap_cmim w=8.2u l=8.2u
XCinp65 inn vp cap_cmim w=8.2u l=8.2u
XCinp66 inn vp cap_cmim w=8.2u l=8.2u
XCinp67 inn vp cap_cmim w=8.2u l=8.2u
XCinp68 inn vp cap_cmim w=8.2u l=8.2u
XCinp69 inn vp cap_cmim w=8.2u l=8.2u
XCinp70 inn vp cap_cmim w=8.2u l=8.2u
XCinp71 inn vp cap_cmim w=8.2u l=8.2u
XCinp72 inn vp cap_cmim w=8.2u l=8.2u
XCinp73 inn vp cap_cmim w=8.2u l=8.2u
XCinp74 inn vp cap_cmim w=8.2u l=8.2u
XCinp75 inn vp cap_cmim w=8.2u l=8.2u
XCinp76 inn vp cap_cmim w=8.2u l=8.2u
XCinp77 inn vp cap_cmim w=8.2u l=8.2u
XCinp78 inn vp cap_cmim w=8.2u l=8.2u
XCinp79 inn vp cap_cmim w=8.2u l=8.2u
XCinp80 inn vp cap_cmim w=8.2u l=8.2u
XCinp81 inn vp cap_cmim w=8.2u l=8.2u
XCinp82 inn vp cap_cmim w=8.2u l=8.2u
XCinp83 inn vp cap_cmim w=8.2u l=8.2u
XCinp84 inn vp cap_cmim w=8.2u l=8.2u
XCinp85 inn vp cap_cmim w=8.2u l=8.2u
XCinp86 inn vp cap_cmim w=8.2u l=8.2u
XCinp87 inn vp cap_cmim w=8.2u l=8.2u
XCinp88 inn vp cap_cmim w=8.2u l=8.2u
XCinp89 inn vp cap_cmim w=8.2u l=8.2u
XCinp90 inn vp cap_cmim w=8.2u l=8.2u
XCinp91 inn vp cap_cmim w=8.2u l=8.2u
XCinp92 inn vp cap_cmim w=8.2u l=8.2u
XCinp93 inn vp cap_cmim w=8.2u l=8.2u
XCinp94 inn vp cap_cmim w=8.2u l=8.2u
XCinp95 inn vp cap_cmim w=8.2u l=8.2u
XCinp96 inn vp cap_cmim w=8.2u l=8.2u
XCinp97 inn vp cap_cmim w=8.2u l=8.2u
XCinp98 inn vp cap_cmim w=8.2u l=8.2u
XCinp99 inn vp cap_cmim w=8.2u l=8.2u
XCinp100 inn vp cap_cmim w=8.2u l=8.2u

.ends preamp_core

* close the loop at vn
.subckt preamp inp inn out vcm por ibias vdd vss
xcore inp inn out vcm por ibias vdd vss vn vn preamp_core
.ends preamp
