Guelift bank static current

.include ../ip/gl_bank.sp
.include ../ip/gl_bias.sp

* solver choice
* KLU is 1.8 times faster on the delay bench with the same figures.
.option klu

.csparam vddh_level={vdd}

* supplies, with the bench drivers on their own VDDH
VH vddh 0 {vdd}
VHB vddh_bench 0 {vdd}
VL vddl 0 {vddl}

* isolation held for the first 20 ns, then released
VISO iso_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
XISO iso iso_src vddh_bench 0 sg13g2_buf_1

* steady inputs, alternately high and low
XD0 in0 0 vddl 0 sg13g2_inv_4
XD1 in1 vddl vddl 0 sg13g2_inv_4
XD2 in2 0 vddl 0 sg13g2_inv_4
XD3 in3 vddl vddl 0 sg13g2_inv_4
XD4 in4 0 vddl 0 sg13g2_inv_4
XD5 in5 vddl vddl 0 sg13g2_inv_4
XD6 in6 0 vddl 0 sg13g2_inv_4
XD7 in7 vddl vddl 0 sg13g2_inv_4

* bank under test
XDUT in0 in1 in2 in3 in4 in5 in6 in7 iso out0 out1 out2 out3 out4 out5 out6 out7 valid vddl vddh 0 gl_bank

* output loads
XLD0 load0 out0 vddh_bench 0 sg13g2_buf_1
XLD1 load1 out1 vddh_bench 0 sg13g2_buf_1
XLD2 load2 out2 vddh_bench 0 sg13g2_buf_1
XLD3 load3 out3 vddh_bench 0 sg13g2_buf_1
XLD4 load4 out4 vddh_bench 0 sg13g2_buf_1
XLD5 load5 out5 vddh_bench 0 sg13g2_buf_1
XLD6 load6 out6 vddh_bench 0 sg13g2_buf_1
XLD7 load7 out7 vddh_bench 0 sg13g2_buf_1

.control
* Cap the step at 20 ns, because nothing switches after the release and the average needs no finer one
tran 1n 3u 0 20n

* average the bank's VDDH current once the detector and lanes have settled
meas tran i_bank avg i(VH) from=2u to=3u
meas tran valid_level find v(valid) at=3u
meas tran out0_level find v(out0) at=3u
meas tran out1_level find v(out1) at=3u

* print the figure
let idd_ua = -i_bank*1e6
let settled = (valid_level gt 0.9*$&vddh_level) * (out0_level gt 0.9*$&vddh_level) * (out1_level lt 0.1*$&vddh_level)
if settled gt 0.5
  echo "idd_ua = $&idd_ua"
else
  echo "error: VALID or the outputs did not settle"
end
.endc
.end
