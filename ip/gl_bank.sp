* Guelift bank

.subckt gl_bank IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 ISO OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7
+ VALID VDDL VDDH VSS

* VDDL detector
XDET VDDL VALID boost_detector VDDH VSS pbias nbias vcasp gl_detector

* Delay BOOST's rise to the offset switches
* At the hot corners BOOST rises up to 20 ns before VALID falls when VDDL collapses, and the offset then came on
* for those ns: the GA preset lifted each GA one offset above an input that floats at 0.14 V with VDDL gone, and
* every output rose for 8 ns, 100 ns after the collapse. About 40 ns at ff_hot and 110 ns at ss_cold keeps the
* offset off until VALID has fallen; BOOST's fall, which cuts the offset above the trip, passes at once.
XMb1 boost_slow boost_detector VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMb5 boost_slow boost_detector boost_sink VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMb2 boost_sink VDDH VSS VSS sg13_lv_nmos w=0.15u l=14u as=0.05p ad=0.05p ps=1u pd=1u      $ slow fall, the delay; below the switch and on VDDH, so its channel never forms under boost_slow
XCb boost_slow VSS cap_cmim w=8u l=8u
XMb3 BOOST boost_slow VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ as the detector's own BOOST driver
XMb4 BOOST boost_slow VDDH VDDH sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb6 boost_slow BOOST VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=1u pd=1u          $ snaps the slow ramp once BOOST starts to rise; XMb1 overpowers it

* lane bias
XBIAS pbl vx vgp VDDH VSS nbias BOOST VALID pre gl_bias

* enable, EN = VALID AND NOT ISO, buffered to eight lanes
* The NAND is of transistors, so that its stack node is held in every state: a standard NOR2B left its PMOS
* stack node above VDDH through the power-up, and a standard NAND leaves its stack node below VSS when its
* lower input falls while the upper one is low.
XISN iso_n ISO VDDH VSS sg13g2_inv_1
XMg1 en_gate VALID VDDH VDDH sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
XMg2 en_gate iso_n VDDH VDDH sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
XMg3 en_gate iso_n en_stack VSS sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
XMg4 en_stack VALID VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
XMg5 en_stack VALID VDDH VDDH sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u $ holds the stack node while VALID is low
XENB EN en_gate VDDH VSS sg13g2_inv_2

* lanes
XL0 IN0 EN VALID BOOST OUT0 VDDL VDDH VSS pbl vx vgp vcasp pre gl_lane
XL1 IN1 EN VALID BOOST OUT1 VDDL VDDH VSS pbl vx vgp vcasp pre gl_lane
XL2 IN2 EN VALID BOOST OUT2 VDDL VDDH VSS pbl vx vgp vcasp pre gl_lane
XL3 IN3 EN VALID BOOST OUT3 VDDL VDDH VSS pbl vx vgp vcasp pre gl_lane
XL4 IN4 EN VALID BOOST OUT4 VDDL VDDH VSS pbl vx vgp vcasp pre gl_lane
XL5 IN5 EN VALID BOOST OUT5 VDDL VDDH VSS pbl vx vgp vcasp pre gl_lane
XL6 IN6 EN VALID BOOST OUT6 VDDL VDDH VSS pbl vx vgp vcasp pre gl_lane
XL7 IN7 EN VALID BOOST OUT7 VDDL VDDH VSS pbl vx vgp vcasp pre gl_lane

* wire estimates along the lane row
XWEN EN VSS cparasitic c=25f
XWBOOST BOOST VSS cparasitic c=25f
XWDET boost_detector VSS cparasitic c=2f
XWVALID VALID VSS cparasitic c=5f
XWGATE en_gate VSS cparasitic c=2f
XWPRE pre VSS cparasitic c=25f
.ends gl_bank
