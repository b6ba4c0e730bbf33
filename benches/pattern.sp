Guelift bank pattern

.include ../ip/gl_bank.sp
.include patterns.inc

* supplies, with the bench drivers on their own VDDH
VH vddh 0 {vdd}
VHB vddh_bench 0 {vdd}
VL vddl 0 {vddl}

* isolation held for the first 20 ns, then released
VISO iso_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
XISO iso iso_src vddh_bench 0 sg13g2_buf_1

* inputs through VDDL inverters
XD0 in0 pattern0 vddl 0 sg13g2_inv_1
XD1 in1 pattern1 vddl 0 sg13g2_inv_1
XD2 in2 pattern2 vddl 0 sg13g2_inv_1
XD3 in3 pattern3 vddl 0 sg13g2_inv_1
XD4 in4 pattern4 vddl 0 sg13g2_inv_1
XD5 in5 pattern5 vddl 0 sg13g2_inv_1
XD6 in6 pattern6 vddl 0 sg13g2_inv_1
XD7 in7 pattern7 vddl 0 sg13g2_inv_1

* bank under test
XDUT in0 in1 in2 in3 in4 in5 in6 in7 iso out0 out1 out2 out3 out4 out5 out6 out7 valid vddl vddh 0 gl_bank

* output loads, a buf_1 input and 20 fF of wire each
XLD0 load0 out0 vddh_bench 0 sg13g2_buf_1
XLD1 load1 out1 vddh_bench 0 sg13g2_buf_1
XLD2 load2 out2 vddh_bench 0 sg13g2_buf_1
XLD3 load3 out3 vddh_bench 0 sg13g2_buf_1
XLD4 load4 out4 vddh_bench 0 sg13g2_buf_1
XLD5 load5 out5 vddh_bench 0 sg13g2_buf_1
XLD6 load6 out6 vddh_bench 0 sg13g2_buf_1
XLD7 load7 out7 vddh_bench 0 sg13g2_buf_1
XWO0 out0 0 cparasitic c=20f
XWO1 out1 0 cparasitic c=20f
XWO2 out2 0 cparasitic c=20f
XWO3 out3 0 cparasitic c=20f
XWO4 out4 0 cparasitic c=20f
XWO5 out5 0 cparasitic c=20f
XWO6 out6 0 cparasitic c=20f
XWO7 out7 0 cparasitic c=20f

.control
tran 50p 285n
write waves.raw v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(vddl) v(vddh) v(valid) v(iso)
.endc
.end
