Guelift bank pattern

.include ../ip/gl_bank.sp
.include ../ip/gl_bias.sp
.include patterns.inc
.include loads.inc

* solver
* Tighten the truncation error, because a latch flipping within one long step stopped runs at tt
* with "timestep too small", whatever the step cap.
.option trtol=1

.param pattern_delay=0

* supplies, with the bench drivers on their own VDDH
VH vddh 0 {vdd}
VHB vddh_bench 0 {vdd}
* Start VDDL under VDDH and raise it while isolated, because the operating point with VDDL 1.2 V over
* VDDH 1.08 V fails at ss_cold.
.param vddl_start={vddl > 0.9*vdd ? 0.9*vdd : vddl}
VL vddl 0 pwl(0 {vddl_start} 5n {vddl_start} 15n {vddl})

* isolation held for the first 20 ns, then released
VISO iso_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
XISO iso iso_src vddh_bench 0 sg13g2_buf_1

* inputs through VDDL inverters
XD0 in0 pattern0 vddl 0 sg13g2_inv_4
XD1 in1 pattern1 vddl 0 sg13g2_inv_4
XD2 in2 pattern2 vddl 0 sg13g2_inv_4
XD3 in3 pattern3 vddl 0 sg13g2_inv_4
XD4 in4 pattern4 vddl 0 sg13g2_inv_4
XD5 in5 pattern5 vddl 0 sg13g2_inv_4
XD6 in6 pattern6 vddl 0 sg13g2_inv_4
XD7 in7 pattern7 vddl 0 sg13g2_inv_4

* bank under test
XDUT in0 in1 in2 in3 in4 in5 in6 in7 iso out0 out1 out2 out3 out4 out5 out6 out7 valid vddl vddh 0 gl_bank

.control
tran 5n $&pattern_stop
write waves.raw v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(vddl) v(vddh) v(valid) v(iso)
.endc
.end
