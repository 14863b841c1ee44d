* Bias block

.subckt bias iref cs3 cs2 cs1 cs0 cf3 cf2 cf1 cf0 th3 th2 th1 th0 ipre ilpfs ilpff idda icmp ith
+ vcm_pre vcm_out por vdd vss

* Mirror iref to the 1 uA outputs
* iref enters through a stacked diode, so the pin sits two Vgs up and biases
* the cascodes. The cascodes keep the large mirror drains off the DDA,
* comparator and vcm diodes, whose drain charge let vdd ripple into them.
XMrefcas iref iref nref vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode bias, density of the cascodes
XMref nref nref vss vss sg13_hv_nmos w=32u l=8u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u $ 1 uA, 256 um2 for 0.4 mV

* Filter the mirror gates
* The reference reaches the pin from vdd through its source's drain capacitance, so the mirrors
* see it through 510 kohm and 10 pF, a pole near 25 kHz. The gates draw no current, so the
* resistor drops nothing.
XRfilt1 nref nfilt1 vss rppd w=0.5u l=100u $ 51 kohm unit
XRfilt2 nfilt1 nfilt2 vss rppd w=0.5u l=100u $ 51 kohm unit
XRfilt3 nfilt2 nfilt3 vss rppd w=0.5u l=100u $ 51 kohm unit
XRfilt4 nfilt3 nfilt4 vss rppd w=0.5u l=100u $ 51 kohm unit
XRfilt5 nfilt4 nfilt5 vss rppd w=0.5u l=100u $ 51 kohm unit
XRfilt6 nfilt5 nfilt6 vss rppd w=0.5u l=100u $ 51 kohm unit
XRfilt7 nfilt6 nfilt7 vss rppd w=0.5u l=100u $ 51 kohm unit
XRfilt8 nfilt7 nfilt8 vss rppd w=0.5u l=100u $ 51 kohm unit
XRfilt9 nfilt8 nfilt9 vss rppd w=0.5u l=100u $ 51 kohm unit
XRfilt10 nfilt9 nrefm vss rppd w=0.5u l=100u $ 51 kohm unit
XCfilt nrefm vss cap_cmim w=83u l=83u $ 10.3 pF
XMpre ipre nrefm vss vss sg13_hv_nmos w=32u l=8u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u $ 1:1 with XMref
XMdda ddacas nrefm vss vss sg13_hv_nmos w=32u l=8u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u $ 1:1 with XMref
XMddacas idda iref ddacas vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ small drain on the DDA diode
XMcmp cmpcas nrefm vss vss sg13_hv_nmos w=32u l=8u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u $ 1:1 with XMref
XMcmpcas icmp iref cmpcas vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ small drain on the comparator diode

* Feed the PMOS diodes
* The two division legs are trimmed at tt to give 15.7 nA and 52 nA at code 8,
* because a 1 um device does not scale with W against XMref.
XMlegvcm vcmcas nrefm vss vss sg13_hv_nmos w=16u l=8u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 500 nA
XMlegvcmcas pvcm iref vcmcas vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small drain on pvcm
XMlegslow pslow nrefm vss vss sg13_hv_nmos w=1.15u l=8u ng=1 as=0.391p ad=0.391p ps=2.98u pd=2.98u $ 31 nA, first slow division
XMlegfast pfast nrefm vss vss sg13_hv_nmos w=1.8u l=8u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u $ 52 nA, sets the cutoff ratio
XMlegth pth nrefm vss vss sg13_hv_nmos w=2.71u l=8u ng=1 as=0.9214p ad=0.9214p ps=6.1u pd=6.1u $ 80 nA, four threshold units

* Set the common-mode references
* Keep these devices short. The ripple that vdd puts on vcm_out at 100 kHz
* comes from the drain charge of XMvcmout and from pvcm lagging vdd, and both
* grow with the gate area and the mirror ratio.
XMvcmdiode pvcm pvcm vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 500 nA
XMvcmpre vcm_pre pvcm vdd vdd sg13_hv_pmos w=4.08u l=2u ng=1 as=1.3872p ad=1.3872p ps=8.84u pd=8.84u $ 1 uA into 1.43 Mohm
XMvcmout vcm_out pvcm vdd vdd sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 3.9 uA into 357 kohm
XCvcmpre vcm_pre vss cap_cmim w=83u l=83u $ 10.3 pF
XCvcmout1 vcm_out vss cap_cmim w=83u l=83u $ two of 10.3 pF, pole near 22 kHz
XCvcmout2 vcm_out vss cap_cmim w=83u l=83u $ two of 10.3 pF, pole near 22 kHz
XCWvcmpre vcm_pre vss cparasitic c=10f
XCWvcmout vcm_out vss cparasitic c=10f

* Load vcm_pre with 28 units
XRrpre1 vcm_pre rpre1 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrpre2 rpre1 rpre2 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrpre3 rpre2 rpre3 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrpre4 rpre3 rpre4 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrpre5 rpre4 rpre5 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrpre6 rpre5 rpre6 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrpre7 rpre6 rpre7 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrpre8 rpre7 rpre8 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrpre9 rpre8 rpre9 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrpre10 rpre9 rpre10 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrpre11 rpre10 rpre11 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrpre12 rpre11 rpre12 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrpre13 rpre12 rpre13 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrpre14 rpre13 rpre14 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrpre15 rpre14 rpre15 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrpre16 rpre15 rpre16 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrpre17 rpre16 rpre17 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrpre18 rpre17 rpre18 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrpre19 rpre18 rpre19 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrpre20 rpre19 rpre20 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrpre21 rpre20 rpre21 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrpre22 rpre21 rpre22 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrpre23 rpre22 rpre23 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrpre24 rpre23 rpre24 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrpre25 rpre24 rpre25 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrpre26 rpre25 rpre26 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrpre27 rpre26 rpre27 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrpre28 rpre27 vss vss rppd w=0.5u l=100u $ 51 kohm unit

* Load vcm_out with 7 units
* Keep vcm_out under 400 kohm, because the threshold and DDA divider currents return through it.
XRrout1 vcm_out rout1 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrout2 rout1 rout2 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrout3 rout2 rout3 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrout4 rout3 rout4 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrout5 rout4 rout5 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrout6 rout5 rout6 vss rppd w=0.5u l=100u $ 51 kohm unit
XRrout7 rout6 vss vss rppd w=0.5u l=100u $ 51 kohm unit

* Divide 31 nA to the slow unit
XMslowdiode pslow pslow vdd vdd sg13_hv_pmos w=4u l=20u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four 4/20 units of 7.8 nA
XMslowcopy nslow pslow vdd vdd sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit of four
XMslowref nslow nslow vss vss sg13_hv_nmos w=4u l=20u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ eight 4/20 units of 0.98 nA

* Scale the slow current, 8 units always on
XMslowon ilpfs nslow vss vss sg13_hv_nmos w=4u l=20u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ eight 4/20 units of 80 um2, 2% each in weak inversion

* Switch 8 units on cs3
XMslowb3 slow3 nslow vss vss sg13_hv_nmos w=4u l=20u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ eight 4/20 units of 80 um2, 2% each in weak inversion
XMslowsw3 slow3 csb3 ilpfs vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS, fully on with ilpfs near vdd

* Switch 4 units on cs2
XMslowb2 slow2 nslow vss vss sg13_hv_nmos w=4u l=20u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four 4/20 units of 80 um2, 2% each in weak inversion
XMslowsw2 slow2 csb2 ilpfs vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS, fully on with ilpfs near vdd

* Switch 2 units on cs1
XMslowb1 slow1 nslow vss vss sg13_hv_nmos w=4u l=20u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two 4/20 units of 80 um2, 2% each in weak inversion
XMslowsw1 slow1 csb1 ilpfs vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS, fully on with ilpfs near vdd

* Switch 1 unit on cs0
XMslowb0u0 slow0 nslow vss vss sg13_hv_nmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 80 um2 unit, 2% in weak inversion
XMslowsw0 slow0 csb0 ilpfs vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS, fully on with ilpfs near vdd
XCWilpfs ilpfs vss cparasitic c=5f

* Divide 48 nA to the fast unit
XMfastdiode pfast pfast vdd vdd sg13_hv_pmos w=4u l=20u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two 4/20 units of 24 nA
XMfastcopy nfast pfast vdd vdd sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit of two
XMfastref nfast nfast vss vss sg13_hv_nmos w=4u l=20u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ eight 4/20 units of 3.0 nA

* Scale the fast current, 8 units always on
XMfaston ilpff nfast vss vss sg13_hv_nmos w=4u l=20u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ eight 4/20 units of 80 um2, 2% each in weak inversion

* Switch 8 units on cf3
XMfastb3 fast3 nfast vss vss sg13_hv_nmos w=4u l=20u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ eight 4/20 units of 80 um2, 2% each in weak inversion
XMfastsw3 fast3 cfb3 ilpff vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS, fully on with ilpff near vdd

* Switch 4 units on cf2
XMfastb2 fast2 nfast vss vss sg13_hv_nmos w=4u l=20u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four 4/20 units of 80 um2, 2% each in weak inversion
XMfastsw2 fast2 cfb2 ilpff vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS, fully on with ilpff near vdd

* Switch 2 units on cf1
XMfastb1 fast1 nfast vss vss sg13_hv_nmos w=4u l=20u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two 4/20 units of 80 um2, 2% each in weak inversion
XMfastsw1 fast1 cfb1 ilpff vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS, fully on with ilpff near vdd

* Switch 1 unit on cf0
XMfastb0u0 fast0 nfast vss vss sg13_hv_nmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 80 um2 unit, 2% in weak inversion
XMfastsw0 fast0 cfb0 ilpff vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS, fully on with ilpff near vdd
XCWilpff ilpff vss cparasitic c=5f

* Invert the cutoff codes
* The unit drains sit about one Vsg below vdd, where an NMOS switch on a 3.0 V code is barely on
* at ss_cold and leaves its node held by nanoamperes, so the switches are PMOS on inverted bits.
XMcsinvn3 csb3 cs3 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static logic
XMcsinvp3 csb3 cs3 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ static logic
XMcsinvn2 csb2 cs2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static logic
XMcsinvp2 csb2 cs2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ static logic
XMcsinvn1 csb1 cs1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static logic
XMcsinvp1 csb1 cs1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ static logic
XMcsinvn0 csb0 cs0 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static logic
XMcsinvp0 csb0 cs0 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ static logic
XMcfinvn3 cfb3 cf3 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static logic
XMcfinvp3 cfb3 cf3 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ static logic
XMcfinvn2 cfb2 cf2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static logic
XMcfinvp2 cfb2 cf2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ static logic
XMcfinvn1 cfb1 cf1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static logic
XMcfinvp1 cfb1 cf1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ static logic
XMcfinvn0 cfb0 cf0 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static logic
XMcfinvp0 cfb0 cf0 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ static logic

* Invert the threshold code
XMthinvn3 thb3 th3 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static logic
XMthinvp3 thb3 th3 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ static logic
XMthinvn2 thb2 th2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static logic
XMthinvp2 thb2 th2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ static logic
XMthinvn1 thb1 th1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static logic
XMthinvp1 thb1 th1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ static logic
XMthinvn0 thb0 th0 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static logic
XMthinvp0 thb0 th0 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ static logic

* Source 20 nA units into ith
XMthdiode pth pth vdd vdd sg13_hv_pmos w=4u l=20u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four 4/20 units of 20 nA, 80 um2 for 1.3% each

* Switch 8 units on th3
XMthb3 thd3 pth vdd vdd sg13_hv_pmos w=4u l=20u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ eight 4/20 units of 20 nA, 80 um2 for 1.3% each
XMthsw3 ith thb3 thd3 vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch, on while th is high

* Switch 4 units on th2
XMthb2 thd2 pth vdd vdd sg13_hv_pmos w=4u l=20u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four 4/20 units of 20 nA, 80 um2 for 1.3% each
XMthsw2 ith thb2 thd2 vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch, on while th is high

* Switch 2 units on th1
XMthb1 thd1 pth vdd vdd sg13_hv_pmos w=4u l=20u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two 4/20 units of 20 nA, 80 um2 for 1.3% each
XMthsw1 ith thb1 thd1 vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch, on while th is high

* Switch 1 unit on th0
XMthb0u0 thd0 pth vdd vdd sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 20 nA unit, 80 um2 for 1.3%
XMthsw0 ith thb0 thd0 vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch, on while th is high

* Keep one unit always on
* It lifts every trip by 0.8 mV, so at code 0 the comparator's offset
* cannot leave the output resting high.
XMthonu0 thdon pth vdd vdd sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 20 nA unit, 80 um2 for 1.3%
XMthswon ith vss thdon vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ always on, as the switched units
XCWith ith vss cparasitic c=5f

* Charge the power-on capacitor
XMporsrc1 porstack pslow vdd vdd sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two slow units in series, 3.9 nA
XMporsrc2 porramp pslow porstack vdd sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two slow units in series, 3.9 nA
XCpor porramp vss cap_cmim w=59u l=59u $ 5.2 pF, 2 ms to the inverter threshold

* Discharge the ramp while vdd is low
* Two PMOS drops and the inverter's threshold put the trip near 2.4 V
* (2.1 V at ff_hot, 2.7 V at ss_cold), so a dip re-arms the pulse. The second
* PMOS keeps its body on vdd, because a well of its own on det1 made the
* whole channel's pseudo-transient operating point fail at ss_cold.
XMdet1 det1 det1 vdd vdd sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ first drop
XMdet2 det2 det2 det1 vdd sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ second drop, body on vdd
XMdetsink det2 nrefm vss vss sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 57 nA
XMdetinvn vddlow det2 vss vss sg13_hv_nmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, sets the trip
XMdetinvp vddlow pvcm vdd vdd sg13_hv_pmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 46 nA load
XMdischarge porramp vddlow vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ empties 5.2 pF within 1 us

* Buffer the power-on pulse
XMporn1 porx porramp vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, limits current on the slow ramp
XMporp1 porx porramp vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long, limits current on the slow ramp
XMporn2 pory porx vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic
XMporp2 pory porx vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ logic
XMporn3 por pory porslow vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the preamp switches

* Let por fall over about 100 us
* A fast edge left the switches' channel charge on the preamp's feedback
* capacitor, a 10 mV step at its output (ff_hot) that relaxed over 4 ms and
* held the DDA output up to 0.7 mV high, enough to set the comparator at
* threshold code 0. Released slowly, the charge returns through the switch.
XMporslow porslow nrefm vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 31 nA, only while por falls
XCporslow por vss cap_cmim w=26u l=26u $ 1 pF, 3.3 V in 100 us
XMporp3 por pory vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the preamp switches
XCWpor por vss cparasitic c=10f

.ends bias
