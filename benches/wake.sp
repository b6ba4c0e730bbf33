Guelift wake-up

.include ../ip/gl_bank.sp
.include ../ip/gl_sequencer_cosim.sp
.include sequencer.inc
.include loads.inc

.param ramp_time={ramp_ns}
.param ramp_start=100n
.param ramp_end={ramp_start + ramp_time*1n}
.param toggle_start={ramp_start + ramp_time*1n*0.3/vddl}
.param toggle_count={ceil((ramp_time*1n*0.2/vddl + 600n)/80n)}

* VDDH up, VDDL ramped from 0 V after the sequencer's reset
VH vddh 0 {vdd}
VHB vddh_bench 0 {vdd}
VL vddl 0 pwl(0 0 {ramp_start} 0 {ramp_end} {vddl})

* steady inputs, lanes 0 and 1 high, lanes 2 and 3 low
XD0 in0 0 vddl 0 sg13g2_inv_1
XD1 in1 0 vddl 0 sg13g2_inv_1
XD2 in2 vddl vddl 0 sg13g2_inv_1
XD3 in3 vddl vddl 0 sg13g2_inv_1

* toggling inputs from VDDL 0.3 V, below any VALID threshold, until 600 ns after VDDL crosses 0.5 V
* Count the pulses, so that no edge outside the window costs simulation time.
VT4 toggle4 0 pulse(0 {vddl} {toggle_start} 100p 100p 39.9n 80n {toggle_count})
VT5 toggle5 0 pulse({vddl} 0 {toggle_start} 100p 100p 39.9n 80n {toggle_count})
VT6 toggle6 0 pulse(0 {vddl} {toggle_start + 40n} 100p 100p 79.9n 120n {ceil(toggle_count*2/3)})
VT7 toggle7 0 pulse({vddl} 0 {toggle_start + 40n} 100p 100p 39.9n 120n {ceil(toggle_count*2/3)})
XD4 in4 toggle4 vddl 0 sg13g2_inv_1
XD5 in5 toggle5 vddl 0 sg13g2_inv_1
XD6 in6 toggle6 vddl 0 sg13g2_inv_1
XD7 in7 toggle7 vddl 0 sg13g2_inv_1

* latches preset opposite to the steady inputs
.ic v(xdut.xl0.x)=0 v(xdut.xl0.xb)={vdd} v(xdut.xl1.x)=0 v(xdut.xl1.xb)={vdd}
.ic v(xdut.xl2.x)={vdd} v(xdut.xl2.xb)=0 v(xdut.xl3.x)={vdd} v(xdut.xl3.xb)=0

* bank under test
XDUT in0 in1 in2 in3 in4 in5 in6 in7 iso out0 out1 out2 out3 out4 out5 out6 out7 valid vddl vddh 0 gl_bank

.csparam stop_time={ramp_end + 800n}

.control
tran 5n $&stop_time
write waves.raw v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(vddl) v(vddh) v(valid) v(iso)
.endc
.end
