Guelift isolation with VDDL off

.include ../ip/gl_bank.sp
.include ../ip/gl_sequencer_cosim.sp
.include sequencer.inc
.include loads.inc
.include presets.inc


* VDDH up, VDDL held at 0 V whatever the corner sets
VH vddh 0 {vdd}
VHB vddh_bench 0 {vdd}
VL vddl 0 0

* inputs through VDDL inverters, which have no supply
XD0 in0 0 vddl 0 sg13g2_inv_1
XD1 in1 0 vddl 0 sg13g2_inv_1
XD2 in2 0 vddl 0 sg13g2_inv_1
XD3 in3 0 vddl 0 sg13g2_inv_1
XD4 in4 0 vddl 0 sg13g2_inv_1
XD5 in5 0 vddl 0 sg13g2_inv_1
XD6 in6 0 vddl 0 sg13g2_inv_1
XD7 in7 0 vddl 0 sg13g2_inv_1

* bank under test
XDUT in0 in1 in2 in3 in4 in5 in6 in7 iso out0 out1 out2 out3 out4 out5 out6 out7 valid vddl vddh 0 gl_bank

.control
tran 0.5n 600n
write waves.raw v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(vddl) v(vddh) v(valid) v(iso)
.endc
.end
