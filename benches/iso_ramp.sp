Guelift isolation through a VDDL ramp

.include ../ip/gl_bank.sp
.include ../ip/gl_bias.sp
.include sequencer_verilator.inc
.include live_phase.inc
.include sequencer.inc
.include loads.inc

* solver
* Tighten the truncation error, because a latch flipping within one long step stopped runs at tt
* with "timestep too small", whatever the step cap. Keep the project's relative tolerance of 1e-4: with 1e-3 the
* 10 us ramp to 1.2 V stopped with a timestep too small as VALID rose, at ss_cold under KLU and at sf_cold without
* it (CI run of commit 510b6ad), as the wake runs did.
.option trtol=1

* solver choice
* Ask for the default sparse solver by name, because signoff/guelift_project.toml sets KLU for its own decks. Under
* KLU at 1e-4, one of eight mismatch runs with the 10 us ramp stopped with a timestep too small as VALID rose
* (sf_cold, VDDL 1.2 V, sample 1).
.option sparse

.param ramp_time={ramp_ns}
.param ramp_start={live_start + 2300n}
.param ramp_end={ramp_start + ramp_time*1n}
.csparam stop_time={ramp_end + 800n}

* supply VDDL
* VDDL rises to 1.2 V for the live phase, is removed, and ramps from 0 V at 2300 ns after live_start.
VL vddl 0 pwl(0 0 {live_start + 50n} 0 {live_start + 150n} {live_vddl} {off_start} {live_vddl}
+ {off_end} 0 {ramp_start} 0 {ramp_end} {vddl})

* inputs as a fraction of VDDL, through VDDL inverters
* Even lanes are low in the live phase and high in the ramp, odd lanes the opposite, so every latch
* starts the ramp in the state opposite to its input. The inverters invert, so their inputs take the complement.
VU_EVEN unit_even 0 pwl(0 1 {case_start} 1 {case_start + 0.1n} 0)
VU_ODD unit_odd 0 pwl(0 0 {case_start} 0 {case_start + 0.1n} 1)
BEVEN drive_even 0 v=v(vddl)*v(unit_even)
BODD drive_odd 0 v=v(vddl)*v(unit_odd)
XD0 in0 drive_even vddl 0 sg13g2_inv_4
XD1 in1 drive_odd vddl 0 sg13g2_inv_4
XD2 in2 drive_even vddl 0 sg13g2_inv_4
XD3 in3 drive_odd vddl 0 sg13g2_inv_4
XD4 in4 drive_even vddl 0 sg13g2_inv_4
XD5 in5 drive_odd vddl 0 sg13g2_inv_4
XD6 in6 drive_even vddl 0 sg13g2_inv_4
XD7 in7 drive_odd vddl 0 sg13g2_inv_4

* bank under test
XDUT in0 in1 in2 in3 in4 in5 in6 in7 iso out0 out1 out2 out3 out4 out5 out6 out7 valid vddl vddh 0 gl_bank

.control
* Cap the step at 50 ns, because the clock's events set no step of their own, and under a 200 ns cap the
* 10 us ramp to 1.2 V at ss_cold stopped with a timestep too small at the BOOST trip
tran 10n $&stop_time 0 50n
write waves.raw v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(vddl) v(vddh) v(valid) v(iso)
.endc
.end
