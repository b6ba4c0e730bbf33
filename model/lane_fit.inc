* Guelift lane for the model fit

* The deck that includes this file sets the three sources that change from one VDDL point to the next:
* VL on vddl, VSRC on src (the inv_4's input, a 10 ns pulse train) and VBOOST on boost_src (VDDH or 0 V).
* Everything else is the delay bench's lane: the detector and the bias as in the bank, an inv_4 from VDDL on IN,
* and a buf_1 input and 20 fF of wire on OUT.

* Supplies
VH vddh 0 {vdd}
VHB vddh_bench 0 {vdd}

* Bias from the detector's reference, as in the bank
* The detector's own BOOST output is left unloaded, and the bench reads its state; the lane's BOOST is set by the
* deck, because with the detector's BOOST on the lane the operating point fails at ss_cold.
XDET vddl valid boost_detector vddh 0 pbias nbias vcasp gl_detector
XBIAS pbl vx vgp vddh 0 nbias boost valid pre gl_bias

* Enable high, BOOST from its source
VEN en_src 0 {vdd}
XEN en en_src vddh_bench 0 sg13g2_buf_1
XBST boost boost_src vddh_bench 0 sg13g2_buf_1

* Input driver
XDRV in src vddl 0 sg13g2_inv_4

* Lane under test
XDUT in en valid boost out vddl vddh 0 pbl vx vgp vcasp pre gl_lane

* Output load, a buf_1 input and 20 fF of wire
XLD load out vddh_bench 0 sg13g2_buf_1
XWO out 0 cparasitic c=20f
