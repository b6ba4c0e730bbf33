Guelift lane duty cycle

.include ../ip/gl_lane.sp
.include ../ip/gl_bias.sp

* solver choice
* KLU, as the delay bench, whose operating point is the same.
.option klu

* solver
* Tighten the truncation error, because a step across a lane edge stopped the run at ss_cold with "timestep too small".
.option trtol=1

* supplies from 0 V
* Raise both supplies from 0 V and let the detector and the bias lines start for 8 us, because at ss_cold
* the operating point with the supplies up failed with NaN at the detector's BOOST comparator.
.param settle=8u
.csparam stop_time={settle + 170n}
VH vddh 0 pwl(0 0 200n {vdd})
VL vddl 0 pwl(0 0 200n {vddl})

* detector and lane bias, as in the bank
XDET vddl valid boost vddh 0 pbias nbias vcasp gl_detector
XBIAS pbl vx vgp vddh 0 nbias boost valid pre gl_bias

* enable from a kit buffer
VEN en_src 0 pwl(0 0 200n {vdd})
XEN en en_src vddh 0 sg13g2_buf_1

* 50 MHz clock through an inv_4 from VDDL
VSRC src 0 pulse({vddl} 0 {settle + 10n} 100p 100p 9.9n 20n)
XDRV in src vddl 0 sg13g2_inv_4

* lane under test, loaded with a buf_1 input and 20 fF of wire
XDUT in en valid boost out vddl vddh 0 pbl vx vgp vcasp pre gl_lane
XLD loaded out vddh 0 sg13g2_buf_1
XWO out 0 cparasitic c=20f

.control
* Cap the step at 0.5 ns, because the edges set their own steps
tran 50p $&stop_time 0 0.5n
write waves.raw v(in) v(out) v(vddl) v(vddh)
.endc
.end
