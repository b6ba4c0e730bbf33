Guelift isolation with VDDL off

.include ../ip/gl_bank.sp
.include ../ip/gl_bias.sp
.include sequencer_verilator.inc
.include live_phase.inc
.include sequencer.inc
.include loads.inc

* solver
* Tighten the truncation error, because a latch flipping within one long step stopped runs at tt
* with "timestep too small", whatever the step cap. Keep the project's relative tolerance of 1e-4, as iso_ramp
* and wake do: at 1e-3, with and without KLU, the sf_cold run stopped with a timestep too small as VALID rose (CI run
* of commit fb19b85).
.option trtol=1

* solver choice
.option klu

.csparam stop_time={live_start + 2800n}

* supply VDDL
* VDDL rises to 1.2 V for the live phase and is removed by 1200 ns after live_start, then held at 0 V.
VL vddl 0 pwl(0 0 {live_start + 50n} 0 {live_start + 150n} {live_vddl} {off_start} {live_vddl}
+ {off_end} 0)

* inputs high in the live phase, through VDDL inverters
* Every latch starts in the output-high state. Once VDDL is off the inputs are at 0 V whatever is asked.
VU unit 0 pwl(0 0 {case_start} 0 {case_start + 0.1n} 1)
BDRIVE drive 0 v=v(vddl)*v(unit)
XD0 in0 drive vddl 0 sg13g2_inv_4
XD1 in1 drive vddl 0 sg13g2_inv_4
XD2 in2 drive vddl 0 sg13g2_inv_4
XD3 in3 drive vddl 0 sg13g2_inv_4
XD4 in4 drive vddl 0 sg13g2_inv_4
XD5 in5 drive vddl 0 sg13g2_inv_4
XD6 in6 drive vddl 0 sg13g2_inv_4
XD7 in7 drive vddl 0 sg13g2_inv_4

* bank under test
XDUT in0 in1 in2 in3 in4 in5 in6 in7 iso out0 out1 out2 out3 out4 out5 out6 out7 valid vddl vddh 0 gl_bank

.control
* Cap the step at 50 ns, because the clock's events set no step of their own, as in iso_ramp
tran 10n $&stop_time 0 50n
write waves.raw v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(vddl) v(vddh) v(valid) v(iso)
.endc
.end
