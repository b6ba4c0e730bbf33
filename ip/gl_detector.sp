* Guelift VDDL-valid detector

.subckt gl_detector VDDL VALID BOOST VDDH VSS

* Divider taps
* Forty-nine equal rhigh units from VDDH give the VALID taps at 16/49 and 17/49 and the BOOST tap at 31/49.
xru01 tap01 VSS VSS rhigh w=0.5u l=14.7u $ 48 kohm unit, 0.5 uA string at 1.2 V
xru02 tap02 tap01 VSS rhigh w=0.5u l=14.7u
xru03 tap03 tap02 VSS rhigh w=0.5u l=14.7u
xru04 tap04 tap03 VSS rhigh w=0.5u l=14.7u
xru05 tap05 tap04 VSS rhigh w=0.5u l=14.7u
xru06 tap06 tap05 VSS rhigh w=0.5u l=14.7u
xru07 tap07 tap06 VSS rhigh w=0.5u l=14.7u
xru08 tap08 tap07 VSS rhigh w=0.5u l=14.7u
xru09 tap09 tap08 VSS rhigh w=0.5u l=14.7u
xru10 tap10 tap09 VSS rhigh w=0.5u l=14.7u
xru11 tap11 tap10 VSS rhigh w=0.5u l=14.7u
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

* Bias reference
* Weak-inversion beta multiplier, about 55 nA a branch at tt.
* Decouple pbias to VDDH so that the PMOS bias follows VDDH steps. The reference then powers up at zero current and needs the start-up.
xmr1 nbias nbias VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit of the 4:1 ratio, weak inversion
xmr2a pbias nbias rsrc VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one of four units matched to xmr1
xmr2b pbias nbias rsrc VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one of four units matched to xmr1
xmr2c pbias nbias rsrc VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one of four units matched to xmr1
xmr2d pbias nbias rsrc VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one of four units matched to xmr1
xmr3 nbias pbias VDDH VDDH sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror unit, long for output resistance
xmr4 pbias pbias VDDH VDDH sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror unit, the reference for every PMOS source
xrr1 rsrc rr1 VSS rhigh w=0.5u l=73.5u $ four 240 kohm units, 0.96 Mohm sets 55 nA
xrr2 rr1 rr2 VSS rhigh w=0.5u l=73.5u
xrr3 rr2 rr3 VSS rhigh w=0.5u l=73.5u
xrr4 rr3 VSS VSS rhigh w=0.5u l=73.5u
xcpb pbias VDDH cap_cmim w=10u l=10u $ 150 fF, large against the pbias gate load

* Start-up
* The VDDH ramp couples kick high, and xms1 pulls pbias down until nbias rises and xms2 clears kick.
* xms3 lifts kick from a divider tap if the reference ever sits at zero current with VDDH steady.
xcsk kick VDDH cap_cmim w=4u l=4u $ 24 fF, lifts kick to most of the VDDH ramp
xms1 pbias kick VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls pbias down within a few hundred ns
xms2 kick nbias VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sinks tens of nA once running, far above xms3
xms3 kick tap35 VDDH VDDH sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ narrow and long, 2 nA at tt

* VALID threshold select
* One control drives both switches, so the charge they inject always moves refv towards the new tap.
xsvr refv validb tap17 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ rising tap, strong at 0.4 V
xsvf refv validb tap16 refv sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ falling tap, wide with its own well because Vsg is only 0.4 V
xcvr refv VSS cap_cmim w=8u l=8u $ 96 fF, holds refv against switch charge and pair kickback

* VALID comparator
* Clamps limit the swing of vout1 and bleeds keep the starved side of the mirror biased, both to shorten the lag.
xmvt vsrc pbias VDDH VDDH sg13_lv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 150 nA tail at tt
xmvb1 vdiode pbias VDDH VDDH sg13_lv_pmos w=0.2u l=2u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ 12 nA bleed
xmvb2 vout1 pbias VDDH VDDH sg13_lv_pmos w=0.2u l=2u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ 12 nA bleed, matched to xmvb1
xmvi1 vout1 VDDL vsrc vsrc sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ VDDL half A, common centroid with xmvr1 and xmvr2
xmvi2 vout1 VDDL vsrc vsrc sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ VDDL half B
xmvr1 vdiode refv vsrc vsrc sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reference half A
xmvr2 vdiode refv vsrc vsrc sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reference half B
xmvn1 vdiode vdiode VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 4 um2 for matching, the mirror dominates the offset
xmvn2 vout1 vdiode VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to xmvn1
xmvc1 vdiode vdiode VSS VSS sg13_lv_nmos w=0.3u l=2.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 1/8 of the mirror, kept on both sides for symmetry
xmvc2 vout1 vout1 VSS VSS sg13_lv_nmos w=0.3u l=2.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clamps vout1 about 90 mV above balance
xmvn3 vcmp vout1 VSS VSS sg13_lv_nmos w=1.6u l=0.5u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ trips against xmvp3 near mirror balance, short for a light vout1
xmvp3 vcmp pbias VDDH VDDH sg13_lv_pmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 140 nA pull-up sets the rising edge of vcmp
* Bleed vcmp low from a low tap, so that VALID reads low while the bias is off.
xmvk vcmp tap06 VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 3 nA at tt and under 10% of xmvp3 at every corner

* VALID output
xivn1 validb vcmp VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ skewed low so vcmp trips early on its slow rise
xivp1 validb vcmp VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xivn2 VALID validb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives one kit input and 10 fF
xivp2 VALID validb VDDH VDDH sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* BOOST level shift
* NMOS followers at equal current density move both inputs down by one gate voltage, which gives the PMOS pair headroom at VDDH 1.08 V.
xmbf1a bin VDDL VDDH VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three units of xmbf2 so that bin tracks 1 V/us
xmbf1b bin VDDL VDDH VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmbf1c bin VDDL VDDH VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmbf2 bref tap31 VDDH VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit follower
xmbk1a bin nbias VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three units of xmbk2, 110 nA in all
xmbk1b bin nbias VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmbk1c bin nbias VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmbk2 bref nbias VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 38 nA unit sink

* BOOST comparator
xmbt bsrc pbias VDDH VDDH sg13_lv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 150 nA tail at tt
xmbb1 bdiode pbias VDDH VDDH sg13_lv_pmos w=0.2u l=2u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ 12 nA bleed
xmbb2 bout1 pbias VDDH VDDH sg13_lv_pmos w=0.2u l=2u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ 12 nA bleed, matched to xmbb1
xmbi bout1 bin bsrc bsrc sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small pair for a light bout1, the BOOST window allows its offset
xmbr bdiode bref bsrc bsrc sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to xmbi
xmbn1 bdiode bdiode VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xmvn1
xmbn2 bout1 bdiode VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to xmbn1
xmbc1 bdiode bdiode VSS VSS sg13_lv_nmos w=0.3u l=2.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xmvc1
xmbc2 bout1 bout1 VSS VSS sg13_lv_nmos w=0.3u l=2.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xmvc2
xmbn3 bcmp bout1 VSS VSS sg13_lv_nmos w=1.6u l=0.5u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ as xmvn3
xmbp3 bcmp pbias VDDH VDDH sg13_lv_pmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as xmvp3

* BOOST hysteresis
* While BOOST is high a small extra current into bout1 holds it, which moves the off trip up by a few mV.
* The current goes to VSS while BOOST is low, so its source never floats.
xmbh bhyst pbias VDDH VDDH sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 8 nA, about 6 mV of hysteresis
xmbs bout1 boostn bhyst VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch
xmbd VSS boost_int bhyst VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch

* BOOST output
xibn1 boost_int bcmp VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ skewed low as xivn1
xibp1 boost_int bcmp VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xibn2 boostn boost_int VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xibp2 boostn boost_int VDDH VDDH sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xibn3 BOOST boostn VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives eight kit inputs and 30 fF
xibp3 BOOST boostn VDDH VDDH sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Wire estimates
xcw01 VDDL VSS cparasitic c=5f
xcw02 pbias VSS cparasitic c=5f
xcw03 nbias VSS cparasitic c=3f
xcw04 rsrc VSS cparasitic c=1f
xcw05 kick VSS cparasitic c=1f
xcw06 refv VSS cparasitic c=2f
xcw07 tap06 VSS cparasitic c=2f
xcw08 tap16 VSS cparasitic c=1f
xcw09 tap17 VSS cparasitic c=1f
xcw10 tap31 VSS cparasitic c=2f
xcw11 tap35 VSS cparasitic c=2f
xcw12 vsrc VSS cparasitic c=1f
xcw13 vdiode VSS cparasitic c=1f
xcw14 vout1 VSS cparasitic c=1f
xcw15 vcmp VSS cparasitic c=1f
xcw16 validb VSS cparasitic c=1f
xcw17 VALID VSS cparasitic c=2f
xcw18 bin VSS cparasitic c=2f
xcw19 bref VSS cparasitic c=2f
xcw20 bsrc VSS cparasitic c=1f
xcw21 bdiode VSS cparasitic c=1f
xcw22 bout1 VSS cparasitic c=1f
xcw23 bcmp VSS cparasitic c=1f
xcw24 bhyst VSS cparasitic c=0.5f
xcw25 boost_int VSS cparasitic c=1f
xcw26 boostn VSS cparasitic c=1f
xcw27 BOOST VSS cparasitic c=3f

* Resistor string straps
xcs01 tap01 VSS cparasitic c=0.2f
xcs02 tap02 VSS cparasitic c=0.2f
xcs03 tap03 VSS cparasitic c=0.2f
xcs04 tap04 VSS cparasitic c=0.2f
xcs05 tap05 VSS cparasitic c=0.2f
xcs06 tap07 VSS cparasitic c=0.2f
xcs07 tap08 VSS cparasitic c=0.2f
xcs08 tap09 VSS cparasitic c=0.2f
xcs09 tap10 VSS cparasitic c=0.2f
xcs10 tap11 VSS cparasitic c=0.2f
xcs11 tap12 VSS cparasitic c=0.2f
xcs12 tap13 VSS cparasitic c=0.2f
xcs13 tap14 VSS cparasitic c=0.2f
xcs14 tap15 VSS cparasitic c=0.2f
xcs15 tap18 VSS cparasitic c=0.2f
xcs16 tap19 VSS cparasitic c=0.2f
xcs17 tap20 VSS cparasitic c=0.2f
xcs18 tap21 VSS cparasitic c=0.2f
xcs19 tap22 VSS cparasitic c=0.2f
xcs20 tap23 VSS cparasitic c=0.2f
xcs21 tap24 VSS cparasitic c=0.2f
xcs22 tap25 VSS cparasitic c=0.2f
xcs23 tap26 VSS cparasitic c=0.2f
xcs24 tap27 VSS cparasitic c=0.2f
xcs25 tap28 VSS cparasitic c=0.2f
xcs26 tap29 VSS cparasitic c=0.2f
xcs27 tap30 VSS cparasitic c=0.2f
xcs28 tap32 VSS cparasitic c=0.2f
xcs29 tap33 VSS cparasitic c=0.2f
xcs30 tap34 VSS cparasitic c=0.2f
xcs31 tap36 VSS cparasitic c=0.2f
xcs32 tap37 VSS cparasitic c=0.2f
xcs33 tap38 VSS cparasitic c=0.2f
xcs34 tap39 VSS cparasitic c=0.2f
xcs35 tap40 VSS cparasitic c=0.2f
xcs36 tap41 VSS cparasitic c=0.2f
xcs37 tap42 VSS cparasitic c=0.2f
xcs38 tap43 VSS cparasitic c=0.2f
xcs39 tap44 VSS cparasitic c=0.2f
xcs40 tap45 VSS cparasitic c=0.2f
xcs41 tap46 VSS cparasitic c=0.2f
xcs42 tap47 VSS cparasitic c=0.2f
xcs43 tap48 VSS cparasitic c=0.2f
xcs44 rr1 VSS cparasitic c=0.5f
xcs45 rr2 VSS cparasitic c=0.5f
xcs46 rr3 VSS cparasitic c=0.5f

.ends gl_detector
