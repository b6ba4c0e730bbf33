Guelift wake-up

.include ../ip/gl_bank.sp
.include ../ip/gl_bias.sp
.include sequencer_verilator.inc
.include live_phase.inc
.include sequencer.inc
.include loads.inc

* solver
* Tighten the truncation error, because a latch flipping within one long step stopped runs at tt
* with "timestep too small", whatever the step cap. Keep the project's relative tolerance of 1e-4: with 1e-3, with
* or without KLU, the 10 us ramps at ss_cold stopped with a timestep too small as VALID rose, in four of six runs at
* ss_cold, sf_cold and tt.
.option trtol=1

* solver choice
* KLU at 1e-4 ran every case at ss_cold and sf_cold with the same figures as the default solver, in about four
* fifths of its time.
.option klu

.param ramp_time={ramp_ns}
.param ramp_start={live_start + 2300n}
.param ramp_end={ramp_start + ramp_time*1n}
.param crossing={ramp_start + ramp_time*1n*0.5/vddl}
.param toggle_first={ramp_start + ramp_time*1n*0.35/vddl}
.param toggle_skip={max(0, floor((crossing - 200n - toggle_first)/240n))}
.param toggle_start={toggle_first + toggle_skip*240n}
.param toggle_count={ceil((ramp_time*1n*0.15/vddl + 600n)/80n) - 3*toggle_skip}
* End 200 ns after the last toggle, or 300 ns after the ramp if that is later.
.csparam stop_time={max(ramp_end + 300n, toggle_start + toggle_count*80n + 200n)}

* supply VDDL
* VDDL rises to 1.2 V for the live phase, is removed, and ramps from 0 V at 2300 ns after live_start.
VL vddl 0 pwl(0 0 {live_start + 50n} 0 {live_start + 150n} {live_vddl} {off_start} {live_vddl}
+ {off_end} 0 {ramp_start} 0 {ramp_end} {vddl})

* steady inputs as a fraction of VDDL, lanes 0 and 1 high and lanes 2 and 3 low through the wake-up
* The live phase gives each the opposite level. The inverters invert, so their inputs take the complement.
VU_HIGH unit_high 0 pwl(0 1 {case_start} 1 {case_start + 0.1n} 0)
VU_LOW unit_low 0 pwl(0 0 {case_start} 0 {case_start + 0.1n} 1)

* toggling inputs from VDDL 0.35 V until 600 ns after VDDL crosses 0.5 V
* The pulses reach the inputs only once VALID is high. Drop whole 240 ns periods of all four sources from
* the start, up to 200 ns before the crossing, because each input edge costs the bank about 200 time points
* and the wake figure does not judge the lanes under 0.5 V. The edges that remain fall where they did.
* Count the pulses, so that no edge outside the window costs simulation time.
VU4 unit4 0 pulse(0 1 {toggle_start} 100p 100p 39.9n 80n {toggle_count})
VU5 unit5 0 pulse(1 0 {toggle_start} 100p 100p 39.9n 80n {toggle_count})
VU6 unit6 0 pulse(0 1 {toggle_start + 40n} 100p 100p 79.9n 120n {ceil(toggle_count*2/3)})
VU7 unit7 0 pulse(1 0 {toggle_start + 40n} 100p 100p 39.9n 120n {ceil(toggle_count*2/3)})

* drivers, VDDL inverters
BHIGH drive_high 0 v=v(vddl)*v(unit_high)
BLOW drive_low 0 v=v(vddl)*v(unit_low)
B4 drive4 0 v=v(vddl)*v(unit4)*v(valid)/v(vddh)
B5 drive5 0 v=v(vddl)*v(unit5)*v(valid)/v(vddh)
B6 drive6 0 v=v(vddl)*v(unit6)*v(valid)/v(vddh)
B7 drive7 0 v=v(vddl)*v(unit7)*v(valid)/v(vddh)
XD0 in0 drive_high vddl 0 sg13g2_inv_4
XD1 in1 drive_high vddl 0 sg13g2_inv_4
XD2 in2 drive_low vddl 0 sg13g2_inv_4
XD3 in3 drive_low vddl 0 sg13g2_inv_4
XD4 in4 drive4 vddl 0 sg13g2_inv_4
XD5 in5 drive5 vddl 0 sg13g2_inv_4
XD6 in6 drive6 vddl 0 sg13g2_inv_4
XD7 in7 drive7 vddl 0 sg13g2_inv_4

* bank under test
XDUT in0 in1 in2 in3 in4 in5 in6 in7 iso out0 out1 out2 out3 out4 out5 out6 out7 valid vddl vddh 0 gl_bank

.control
* Cap the step at 50 ns, because the clock's events set no step of their own
tran 10n $&stop_time 0 50n
write waves.raw v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(vddl) v(vddh) v(valid) v(iso)
.endc
.end
