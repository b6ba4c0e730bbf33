Guelift isolation through a VDDL ramp

.include ../ip/gl_bank.sp
.include ../ip/gl_sequencer_cosim.sp
.include sequencer.inc
.include loads.inc
.include presets.inc

.param ramp_time={ramp_ns}
.param ramp_start=100n
.param ramp_end={ramp_start + ramp_time*1n}

* VDDH up, VDDL ramped from 0 V after the sequencer's reset
VH vddh 0 {vdd}
VHB vddh_bench 0 {vdd}
VL vddl 0 pwl(0 0 {ramp_start} 0 {ramp_end} {vddl})

* inputs held low through VDDL inverters
XD0 in0 vddl vddl 0 sg13g2_inv_1
XD1 in1 vddl vddl 0 sg13g2_inv_1
XD2 in2 vddl vddl 0 sg13g2_inv_1
XD3 in3 vddl vddl 0 sg13g2_inv_1
XD4 in4 vddl vddl 0 sg13g2_inv_1
XD5 in5 vddl vddl 0 sg13g2_inv_1
XD6 in6 vddl vddl 0 sg13g2_inv_1
XD7 in7 vddl vddl 0 sg13g2_inv_1

* bank under test
XDUT in0 in1 in2 in3 in4 in5 in6 in7 iso out0 out1 out2 out3 out4 out5 out6 out7 valid vddl vddh 0 gl_bank

.csparam stop_time={ramp_end + 800n}

.control
tran 5n $&stop_time
write waves.raw v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(vddl) v(vddh) v(valid) v(iso)
.endc
.end
