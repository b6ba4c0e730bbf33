* Guelift bank

.subckt gl_bank IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 ISO OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7
+ VALID VDDL VDDH VSS

* VDDL detector
XDET VDDL VALID BOOST VDDH VSS pbias nbias vcasp gl_detector

* lane bias
XBIAS pbl vx vgp VDDH VSS nbias BOOST VALID pre gl_bias

* enable, EN = VALID AND NOT ISO, buffered to eight lanes
XENG en_gate ISO VALID VDDH VSS sg13g2_nor2b_1
XENB EN en_gate VDDH VSS sg13g2_buf_2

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
XWVALID VALID VSS cparasitic c=5f
XWGATE en_gate VSS cparasitic c=2f
XWPRE pre VSS cparasitic c=25f
.ends gl_bank
