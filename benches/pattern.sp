Guelift bank pattern

.include ../ip/gl_bank.sp
.include ../ip/gl_bias.sp
.include patterns.inc
.include loads.inc

* solver choice
* KLU is 1.8 times faster on the delay bench with the same figures.
.option klu

* solver
* Tighten the truncation error, because a latch flipping within one long step stopped runs at tt
* with "timestep too small", whatever the step cap.
* Loosen the relative tolerance to the ngspice default of 1e-3, because the project's 1e-4 doubles the
* time points of every lane edge, and the figure is a level against a 10% limit.
.option trtol=1 reltol=1e-3

* supplies from 0 V, with the bench drivers on their own VDDH
* Raise VDDH from 0 V and let the detector and the bias lines start for 8 us before anything else, because the
* operating point with the supplies up failed at ss_cold with the drawn lanes. VDDL then rises in 100 ns under
* isolation, 1 us before the release, since the settled detector takes up to 300 ns to raise VALID at the cold
* corners, and the patterns start at the release.
.param settle=8u
.param pattern_delay={settle}
.csparam run_start={settle}
VH vddh 0 pwl(0 0 40n {vdd})
VHB vddh_bench 0 pwl(0 0 40n {vdd})
VL vddl 0 pwl(0 0 {settle - 1100n} 0 {settle - 1000n} {vddl})

* isolation held for the first 20 ns of the patterns, then released
VISO iso_src 0 pwl(0 {vdd} {settle + 20n} {vdd} {settle + 20.1n} 0)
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
* Cap the step at 50 ns: at 200 ns, the run at ss_cold, VDDH 1.32 V, VDDL 1.2 V, stopped with a timestep too small
* 0.5 us after VDDL rose, in the CI run of commit 6051b50; capped, it ran in 101 s
let run_stop = run_start + pattern_stop
tran 5n $&run_stop 0 50n
write waves.raw v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(vddl) v(vddh) v(valid) v(iso)
.endc
.end
