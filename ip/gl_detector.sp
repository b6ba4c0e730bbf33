* Guelift VDDL-valid detector

.subckt gl_detector VDDL VALID BOOST VDDH VSS PBIAS NBIAS VCASP

* Divide VDDH into 49 equal units
* VALID uses taps 16 and 17, BOOST tap 31, and the lanes' cascode tap 10 (VCASP).
xru01 tap01 VSS VSS rhigh w=0.5u l=14.7u
xru02 tap02 tap01 VSS rhigh w=0.5u l=14.7u
xru03 tap03 tap02 VSS rhigh w=0.5u l=14.7u
xru04 tap04 tap03 VSS rhigh w=0.5u l=14.7u
xru05 tap05 tap04 VSS rhigh w=0.5u l=14.7u
xru06 tap06 tap05 VSS rhigh w=0.5u l=14.7u
xru07 tap07 tap06 VSS rhigh w=0.5u l=14.7u
xru08 tap08 tap07 VSS rhigh w=0.5u l=14.7u
xru09 tap09 tap08 VSS rhigh w=0.5u l=14.7u
xru10 VCASP tap09 VSS rhigh w=0.5u l=14.7u
xru11 tap11 VCASP VSS rhigh w=0.5u l=14.7u
xru12 tap12 tap11 VSS rhigh w=0.5u l=14.7u
xru13 tap13 tap12 VSS rhigh w=0.5u l=14.7u
xru14 tap14 tap13 VSS rhigh w=0.5u l=14.7u
xru15 tap15 tap14 VSS rhigh w=0.5u l=14.7u
xru16 tap16 tap15 VSS rhigh w=0.5u l=14.7u
xru17 tap17 tap16 VSS rhigh w=0.5u l=14.7u
xru18 tap18 tap17 VSS rhigh w=0.5u l=14.7u
xru19 tap19 tap18 VSS rhigh w=0.5u l=14.7u
xru20 tap20 tap19 VSS rhigh w=0.5u l=14.7u
xru21 tap21 tap20 VSS rhigh w=0.5u l=14.7u
xru22 tap22 tap21 VSS rhigh w=0.5u l=14.7u
xru23 tap23 tap22 VSS rhigh w=0.5u l=14.7u
xru24 tap24 tap23 VSS rhigh w=0.5u l=14.7u
xru25 tap25 tap24 VSS rhigh w=0.5u l=14.7u
xru26 tap26 tap25 VSS rhigh w=0.5u l=14.7u
xru27 tap27 tap26 VSS rhigh w=0.5u l=14.7u
xru28 tap28 tap27 VSS rhigh w=0.5u l=14.7u
xru29 tap29 tap28 VSS rhigh w=0.5u l=14.7u
xru30 tap30 tap29 VSS rhigh w=0.5u l=14.7u
xru31 tap31 tap30 VSS rhigh w=0.5u l=14.7u
xru32 tap32 tap31 VSS rhigh w=0.5u l=14.7u
xru33 tap33 tap32 VSS rhigh w=0.5u l=14.7u
xru34 tap34 tap33 VSS rhigh w=0.5u l=14.7u
xru35 tap35 tap34 VSS rhigh w=0.5u l=14.7u
xru36 tap36 tap35 VSS rhigh w=0.5u l=14.7u
xru37 tap37 tap36 VSS rhigh w=0.5u l=14.7u
xru38 tap38 tap37 VSS rhigh w=0.5u l=14.7u
xru39 tap39 tap38 VSS rhigh w=0.5u l=14.7u
xru40 tap40 tap39 VSS rhigh w=0.5u l=14.7u
xru41 tap41 tap40 VSS rhigh w=0.5u l=14.7u
xru42 tap42 tap41 VSS rhigh w=0.5u l=14.7u
xru43 tap43 tap42 VSS rhigh w=0.5u l=14.7u
xru44 tap44 tap43 VSS rhigh w=0.5u l=14.7u
xru45 tap45 tap44 VSS rhigh w=0.5u l=14.7u
xru46 tap46 tap45 VSS rhigh w=0.5u l=14.7u
xru47 tap47 tap46 VSS rhigh w=0.5u l=14.7u
xru48 tap48 tap47 VSS rhigh w=0.5u l=14.7u
xru49 VDDH tap48 VSS rhigh w=0.5u l=14.7u

* Decouple the cascode tap
* Each tap has about 1 pF, so that eight lanes' edges (about 10 fC) move it by millivolts.
* The capacitance is split between VDDH and VSS in the tap's own ratio, so the tap follows VDDH at once and the string's RC does not delay start-up.
xccpt VCASP VDDH cap_cmim w=11.5u l=11.5u
xccpb VCASP VSS cap_cmim w=23u l=23u

* Filter the BOOST tap
* The cascode tap carries the lanes' edges into the string, so the BOOST comparator reads tap31 through about 1 us of RC, split as above.
xrf01 bf01 tap31 VSS rhigh w=0.5u l=14.7u
xrf02 bf02 bf01 VSS rhigh w=0.5u l=14.7u
xrf03 bf03 bf02 VSS rhigh w=0.5u l=14.7u
xrf04 bf04 bf03 VSS rhigh w=0.5u l=14.7u
xrf05 bf05 bf04 VSS rhigh w=0.5u l=14.7u
xrf06 bf06 bf05 VSS rhigh w=0.5u l=14.7u
xrf07 bf07 bf06 VSS rhigh w=0.5u l=14.7u
xrf08 bf08 bf07 VSS rhigh w=0.5u l=14.7u
xrf09 bf09 bf08 VSS rhigh w=0.5u l=14.7u
xrf10 bf10 bf09 VSS rhigh w=0.5u l=14.7u
xrf11 bf11 bf10 VSS rhigh w=0.5u l=14.7u
xrf12 bf12 bf11 VSS rhigh w=0.5u l=14.7u
xrf13 bf13 bf12 VSS rhigh w=0.5u l=14.7u
xrf14 bf14 bf13 VSS rhigh w=0.5u l=14.7u
xrf15 bf15 bf14 VSS rhigh w=0.5u l=14.7u
xrf16 bfilt bf15 VSS rhigh w=0.5u l=14.7u
xcbft bfilt VDDH cap_cmim w=20.7u l=20.7u
xcbfb bfilt VSS cap_cmim w=15.7u l=15.7u

* Generate the bias
* A weak-inversion beta multiplier gives about 55 nA a branch at tt.
* Decouple PBIAS to VDDH so that the PMOS bias follows VDDH steps. The reference then powers up at zero current and needs the start-up.
xmr1 NBIAS NBIAS VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr2a PBIAS NBIAS rsrc VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr2b PBIAS NBIAS rsrc VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr2c PBIAS NBIAS rsrc VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr2d PBIAS NBIAS rsrc VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr3 NBIAS PBIAS VDDH VDDH sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr4 PBIAS PBIAS VDDH VDDH sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrr1 rsrc rr1 VSS rhigh w=0.5u l=73.5u $ 0.96 Mohm in four pieces sets 55 nA
xrr2 rr1 rr2 VSS rhigh w=0.5u l=73.5u
xrr3 rr2 rr3 VSS rhigh w=0.5u l=73.5u
xrr4 rr3 VSS VSS rhigh w=0.5u l=73.5u
xcpb PBIAS VDDH cap_cmim w=10u l=10u

* Start the reference
* The VDDH ramp couples kick high, and xms1 pulls PBIAS down until NBIAS rises and xms2 clears kick.
* xms3 lifts kick from a divider tap if the reference ever sits at zero current with VDDH steady.
* xms2 rests kick on tap02, 2/49 of VDDH, because the few nA of the reference cannot hold a node within
* 1 mV of VSS against the VDDL and VALID edges that couple into it, and a dip below VSS stresses xms3 and xmvs.
* xms5 opens xms1's path only while VALID is low, so that kick's rest cannot pull on PBIAS through xms1's leakage.
xcsk kick VDDH cap_cmim w=4u l=4u
xms1 PBIAS kick startup_src VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms5 startup_src validb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2 kick NBIAS tap02 VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four units, so xms3 stays far below it with the source lifted
xms3 kick tap35 VDDH VDDH sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 2 nA at tt, far below xms2

* Select the VALID threshold
* One control drives both switches, so the charge they inject always moves refv towards the new tap.
xsvr refv validb tap17 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsvf refv validb tap16 refv sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ own well, because Vsg is only 0.4 V
xcvr refv VSS cap_cmim w=8u l=8u

* Compare VDDL with refv
* Clamps limit the swing of vout1, and bleeds into the cascodes keep the starved side and its cascode biased, both to shorten the lag.
* A 10 ns fall of VDDL pulled vout1 0.19 V below VSS through the pair's gates. Cascodes on tap06 keep the pair's
* charge off the mirror. Each has a well of its own on its source: on vsrc, which that fall moves by 0.5 V, the well
* coupled into vout1, and on VDDH the body effect left too little headroom at VDDL 0 V.
xmvt vsrc PBIAS VDDH VDDH sg13_lv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmvb1 vr_drain PBIAS VDDH VDDH sg13_lv_pmos w=0.2u l=2u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xmvb2 vi_drain PBIAS VDDH VDDH sg13_lv_pmos w=0.2u l=2u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xmvi1 vi_drain VDDL vsrc vsrc sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvi2 vi_drain VDDL vsrc vsrc sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvr1 vr_drain refv vsrc vsrc sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvr2 vr_drain refv vsrc vsrc sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvq1 vout1 tap06 vi_drain vi_drain sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvq2 vdiode tap06 vr_drain vr_drain sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvn1 vdiode vdiode VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 4 um2, because the mirror sets the offset
xmvn2 vout1 vdiode VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmvc1 vdiode vdiode VSS VSS sg13_lv_nmos w=0.3u l=2.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ kept on both sides for symmetry
xmvc2 vout1 vout1 VSS VSS sg13_lv_nmos w=0.3u l=2.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmvn3 vshield vout1 VSS VSS sg13_lv_nmos w=1.6u l=0.5u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ trips near mirror balance
xmvs3 vcmp VDDH vshield VSS sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ shields vcmp, which only a current source holds at VDDH, from vout1's edges
xmvp3 vcmp PBIAS VDDH VDDH sg13_lv_pmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* Hold VALID low while unbiased
* The start-up pull on PBIAS turns xmvp3 fully on before the mirror has current, so kick also holds vcmp low until the reference runs.
xmvk vcmp tap06 VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ under 10% of xmvp3 at every corner
xmvs vcmp kick VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Drive VALID
xivn1 validb vcmp VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ skewed so that the slow vcmp rise trips early
xivp1 validb vcmp VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xivn2 VALID validb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xivp2 VALID validb VDDH VDDH sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Shift both BOOST inputs down
* NMOS followers at equal current density move both inputs down by one gate voltage, which gives the PMOS pair headroom at VDDH 1.08 V.
xmbf1a bin VDDL VDDH VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three units, so that bin tracks 1 V/us
xmbf1b bin VDDL VDDH VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbf1c bin VDDL VDDH VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbf2 bref bfilt VDDH VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbk1a bin NBIAS VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbk1b bin NBIAS VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbk1c bin NBIAS VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbk2 bref NBIAS VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Compare bin with bref
xmbt bsrc PBIAS VDDH VDDH sg13_lv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmbb1 br_drain PBIAS VDDH VDDH sg13_lv_pmos w=0.2u l=2u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xmbb2 bi_drain PBIAS VDDH VDDH sg13_lv_pmos w=0.2u l=2u as=0.068p ad=0.068p ps=1.08u pd=1.08u
* The pair is small to keep bout1 light, which the BOOST window allows, and is split in halves for a common-centroid drawing.
* Cascodes keep the pair's charge off bout1, as for vout1.
xmbi1 bi_drain bin bsrc bsrc sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbi2 bi_drain bin bsrc bsrc sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbr1 br_drain bref bsrc bsrc sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbr2 br_drain bref bsrc bsrc sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbq1 bout1 tap06 bi_drain bi_drain sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbq2 bdiode tap06 br_drain br_drain sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbn1 bdiode bdiode VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbn2 bout1 bdiode VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbc1 bdiode bdiode VSS VSS sg13_lv_nmos w=0.3u l=2.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbc2 bout1 bout1 VSS VSS sg13_lv_nmos w=0.3u l=2.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbn3 bshield bout1 VSS VSS sg13_lv_nmos w=1.6u l=0.5u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xmbs3 bcmp VDDH bshield VSS sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ shields bcmp from bout1's edges
xmbp3 bcmp PBIAS VDDH VDDH sg13_lv_pmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* Add the BOOST hysteresis
* While BOOST is high a small extra current into bout1 holds it, which moves the off trip up by a few mV.
* The current goes to VSS while BOOST is low, so its source never floats.
xmbh bhyst PBIAS VDDH VDDH sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 8 nA, about 6 mV of hysteresis
xmbs bout1 boostn bhyst VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbd VSS boost_int bhyst VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Hold BOOST low while unbiased
* The gate takes tap30, because from tap33 upwards the bleed loses to leakage at ss_cold with the bias off.
xmbk bcmp tap30 VDDH VDDH sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Drive BOOST
xibn1 boost_int bcmp VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xibp1 boost_int bcmp VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xibn2 boostn boost_int VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xibp2 boostn boost_int VDDH VDDH sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xibn3 BOOST boostn VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ eight lane inputs and 30 fF
xibp3 BOOST boostn VDDH VDDH sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends gl_detector
