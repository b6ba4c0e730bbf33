Guelift VDDL collapse

.include ../ip/gl_bank.sp
.include ../ip/gl_bias.sp
.include loads.inc

* solver
* Tighten the truncation error, because a latch flipping within one long step stopped runs at tt
* with "timestep too small", whatever the step cap.
.option trtol=1

* supplies, with the bench drivers on their own VDDH
* VDDL collapses from 1.2 V to 0 in 10 ns at 300 ns.
VH vddh 0 {vdd}
VHB vddh_bench 0 {vdd}
VL vddl 0 pwl(0 1.2 300n 1.2 310n 0)

* isolation held for the first 20 ns, then released for good
* No sequencer raises ISO again, so the outputs fall by the detector's path alone.
VISO iso_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
XISO iso iso_src vddh_bench 0 sg13g2_buf_1

* inputs high through VDDL inverters, which collapse with VDDL
XD0 in0 0 vddl 0 sg13g2_inv_4
XD1 in1 0 vddl 0 sg13g2_inv_4
XD2 in2 0 vddl 0 sg13g2_inv_4
XD3 in3 0 vddl 0 sg13g2_inv_4
XD4 in4 0 vddl 0 sg13g2_inv_4
XD5 in5 0 vddl 0 sg13g2_inv_4
XD6 in6 0 vddl 0 sg13g2_inv_4
XD7 in7 0 vddl 0 sg13g2_inv_4

* bank under test
XDUT in0 in1 in2 in3 in4 in5 in6 in7 iso out0 out1 out2 out3 out4 out5 out6 out7 valid vddl vddh 0 gl_bank

.control
* Cap the step at 20 ns, because the collapse and the outputs' falls set their own steps
tran 2n 800n 0 20n
write waves.raw v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(vddl) v(vddh) v(valid) v(iso)
.endc
.end
