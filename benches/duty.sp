Guelift lane duty cycle

.include ../ip/gl_lane.sp

* supplies
VH vddh 0 {vdd}
VL vddl 0 {vddl}

* enables from kit buffers, BOOST as the detector would set it
VEN en_src 0 {vdd}
XEN en en_src vddh 0 sg13g2_buf_1
VBS boost_src 0 {vddl < 0.64*vdd ? vdd : 0}
XBS boost boost_src vddh 0 sg13g2_buf_1

* 50 MHz clock through a VDDL inverter
VSRC src 0 pulse({vddl} 0 10n 100p 100p 9.9n 20n)
XDRV in src vddl 0 sg13g2_inv_1

* lane under test, loaded with a buf_1 input and 20 fF of wire
XDUT in en boost out vddl vddh 0 gl_lane
XLD loaded out vddh 0 sg13g2_buf_1
XWO out 0 cparasitic c=20f

.control
tran 20p 170n
write waves.raw v(in) v(out) v(vddl) v(vddh)
.endc
.end
